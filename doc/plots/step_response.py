#!/usr/bin/env python3
# ============================================================================
# step_response.py  -  period step response, transistors and model
# ============================================================================

# Caption of doc/plots/step_response.png
# Extracted line, loop bench at tt_1v80_27c with dll_ctrl acting, run by
# signoff run signoff/dll.toml in the clean-clone CI run of commit e471bac.

"""Usage: step_response.py STEP_RESPONSE.TXT OUT.PNG [CAPTION]"""

import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

HEADER = ["cycle", "transistor_ps", "model_ps"]


def read_step(path):
    with open(path) as handle:
        found = handle.readline().split()
        if found != HEADER:
            raise SystemExit(f"{path}: unexpected header {found}")
        rows = []
        for number, line in enumerate(handle, start=2):
            if not line.strip():
                continue
            values = line.split()
            if len(values) != len(HEADER):
                raise SystemExit(f"{path}, line {number}: expected {len(HEADER)} values")
            try:
                rows.append([float(value) for value in values])
            except ValueError:
                raise SystemExit(f"{path}, line {number}: not a number") from None
    if len(rows) < 2:
        raise SystemExit(f"{path}: too few cycles")
    return [list(column) for column in zip(*rows)]


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    cycle, transistor, model = read_step(sys.argv[1])
    caption = sys.argv[3] if len(sys.argv) == 4 else sys.argv[1]

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.plot(cycle, transistor, color="tab:red", marker=".", markersize=3, linewidth=1,
              label="transistors, extracted line")
    axes.plot(cycle, model, color="tab:blue", linestyle="--", linewidth=1, label="phase model")
    axes.axhline(0, color="gray", linewidth=0.8)
    axes.set_xlabel("input cycle from the first one at the new period")
    axes.set_ylabel("phase error less final value (ps)")
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.suptitle(textwrap.fill(caption, 100), fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
