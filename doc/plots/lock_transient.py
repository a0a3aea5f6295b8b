#!/usr/bin/env python3
# ============================================================================
# lock_transient.py  -  plot Vc and phase error per cycle
# ============================================================================
"""Usage: lock_transient.py LOOP_CYCLES.TXT OUT.PNG [CAPTION]"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_cycles(path):
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["cycle", "time_ns", "phase_error_ps", "vc_v"]:
            raise SystemExit(f"{path}: unexpected header {header}")
        rows = [[float(value) for value in line.split()] for line in handle if line.strip()]
    if not rows:
        raise SystemExit(f"{path}: no cycles")
    return [list(column) for column in zip(*rows)]


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    cycle, _, error, vc = read_cycles(sys.argv[1])
    caption = sys.argv[3] if len(sys.argv) == 4 else sys.argv[1]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(cycle, vc, color="tab:blue")
    top.set_ylabel("Vc (V)")
    top.grid(True, alpha=0.3)
    bottom.plot(cycle, error, color="tab:red")
    bottom.axhline(25, color="gray", linestyle=":")
    bottom.axhline(-25, color="gray", linestyle=":")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("input cycle from ramp start")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
