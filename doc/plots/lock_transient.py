#!/usr/bin/env python3
# ============================================================================
# lock_transient.py  -  plot the loop run with the logic acting
# ============================================================================

# Caption of doc/plots/lock_transient.png
# Extracted line, loop bench at tt_1v80_27c with dll_ctrl acting, run by
# signoff run signoff/dll.toml in the clean-clone CI run of commit e471bac.

"""Usage: lock_transient.py LOOP_CYCLES.TXT OUT.PNG [CAPTION]

LOOP_TRACE.TXT is read from the folder of LOOP_CYCLES.TXT, as the loop
bench writes both into its run folder.
"""

import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CYCLES_HEADER = ["cycle", "time_ns", "phase_error_ps", "delay_ps", "vc_v"]
TRACE_HEADER = ["cycle", "time_ns", "period_ps", "vc_v", "band", "precharge", "ramp_start", "busy", "locked"]
WINDOW_PS = 25.0


def read_table(path, header):
    with open(path) as handle:
        found = handle.readline().split()
        if found != header:
            raise SystemExit(f"{path}: unexpected header {found}")
        rows = []
        for number, line in enumerate(handle, start=2):
            if not line.strip():
                continue
            values = line.split()
            if len(values) != len(header):
                raise SystemExit(f"{path}, line {number}: expected {len(header)} values")
            try:
                rows.append([float(value) for value in values])
            except ValueError:
                raise SystemExit(f"{path}, line {number}: not a number") from None
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return {name: [row[index] for row in rows] for index, name in enumerate(header)}


def spans(cycles, flags):
    """Runs of cycles where a flag is set, as (first, last) pairs."""
    result = []
    start = None
    for cycle, flag in zip(cycles, flags):
        if flag and start is None:
            start = cycle
        elif not flag and start is not None:
            result.append((start, cycle))
            start = None
    if start is not None:
        result.append((start, cycles[-1]))
    return result


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    cycles_path = Path(sys.argv[1])
    cycles = read_table(cycles_path, CYCLES_HEADER)
    trace = read_table(cycles_path.with_name("loop_trace.txt"), TRACE_HEADER)
    caption = sys.argv[3] if len(sys.argv) == 4 else str(cycles_path.parent)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=100)

    # Vc and the logic's phases
    top.plot(trace["cycle"], trace["vc_v"], color="tab:blue", linewidth=1)
    shades = (("precharge", "tab:gray", "search, precharge"),
              ("busy", "tab:orange", "ramp"),
              ("locked", "tab:green", "lock flag"))
    for name, color, label in shades:
        for index, (first, last) in enumerate(spans(trace["cycle"], trace[name])):
            top.axvspan(first, last, color=color, alpha=0.15, label=label if index == 0 else None)
    bands = trace["band"]
    for index, cycle in enumerate(trace["cycle"]):
        if index == 0 or bands[index] != bands[index - 1]:
            top.annotate(f"band {int(bands[index])}", (cycle, max(trace["vc_v"])),
                         fontsize=7, va="top")
    top.set_ylabel("Vc (V)")
    top.legend(fontsize=7, loc="lower left")
    top.grid(True, alpha=0.3)

    # Period step
    periods = trace["period_ps"]
    for index in range(1, len(periods)):
        if abs(periods[index] - periods[0]) > 5 and abs(periods[index - 1] - periods[0]) <= 5:
            for axes in (top, bottom):
                axes.axvline(trace["cycle"][index], color="black", linestyle="--", linewidth=0.8)
            bottom.annotate(f"period {periods[index]:.0f} ps", (trace["cycle"][index], 60), fontsize=7)

    # Phase error
    bottom.plot(cycles["cycle"], cycles["phase_error_ps"], color="tab:red", linewidth=1)
    bottom.axhline(WINDOW_PS, color="gray", linestyle=":")
    bottom.axhline(-WINDOW_PS, color="gray", linestyle=":")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("input cycle from reset release")
    bottom.set_ylim(-300, 100)
    bottom.grid(True, alpha=0.3)

    figure.suptitle(textwrap.fill(caption, 100), fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
