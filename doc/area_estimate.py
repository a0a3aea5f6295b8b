#!/usr/bin/env python3
# ============================================================================
# area_estimate.py  -  area estimate of the IP from its netlists
# ============================================================================
"""Usage: python3 doc/area_estimate.py SIGNOFF_REPORT

SIGNOFF_REPORT is build/signoff/dll_delay_line/report.json, which holds the
drawn line's area (dll_delay_line.area_um2)."""

import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
DRAWN = {"dll_delay_line", "dll_delay_stage"}

# A transistor's diffusion, contacts and gate contact; the wiring and
# spacing factor comes from the drawn line.
def footprint(w, l):
    return (w + 0.6) * (l + 0.95)

# A MIM with its bottom plate and the spacing to its neighbours
def mim_area(w, l):
    return (w + 1.0) * (l + 1.0)

# Standard cells take this much more than their LEF size in routing.
CELL_ROUTING = 1.3


def parameters(text):
    return {key.lower(): float(value) for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)", text)}


def read_subckts(paths):
    """Body lines of every .subckt in the files, continuation lines joined."""
    subckts = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split("*", 1)[0] if raw.lstrip().startswith("*") else raw
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip():
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                subckts[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name is not None:
                subckts[name].append(words)
    return subckts


def cell_sizes(lef_path):
    sizes = {}
    name = None
    for line in Path(lef_path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            name = words[1]
        elif name and len(words) >= 4 and words[0] == "SIZE":
            sizes[name] = float(words[1]) * float(words[3])
    return sizes


def instance_model(words):
    """Model or subcircuit name of an X line: the last word without '='."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1]


def block_area(words_list, cells):
    """Transistor footprint, MIM and standard-cell areas of one block's own lines."""
    transistors = mims = standard = 0.0
    for words in words_list:
        if not words[0].upper().startswith("X"):
            continue
        model = instance_model(words)
        values = parameters(" ".join(words))
        if model.startswith("sky130_fd_pr__cap_mim"):
            mims += mim_area(values["w"], values["l"])
        elif model.startswith("sky130_fd_pr__") and "fet" in model:
            transistors += footprint(values["w"], values["l"]) * values.get("m", 1.0)
        elif model.startswith("sky130_fd_sc_hd__"):
            if model not in cells:
                raise ValueError(f"standard cell {model} is not in the LEF")
            standard += cells[model] * CELL_ROUTING
    return transistors, mims, standard


def count_blocks(subckts, top):
    """How many times each subcircuit is placed under top, top included."""
    counts = {top: 1}

    def walk(name, times):
        for words in subckts.get(name, []):
            if words[0].upper().startswith("X"):
                child = instance_model(words)
                if child in subckts:
                    counts[child] = counts.get(child, 0) + times
                    walk(child, times)

    walk(top, 1)
    return counts


def estimate(subckts, cells, line_area, top="dll_core"):
    line_transistors, _, _ = block_area(subckts["dll_delay_line"], cells)
    for words in subckts["dll_delay_line"]:
        if words[0].upper().startswith("X") and instance_model(words) == "dll_delay_stage":
            line_transistors += block_area(subckts["dll_delay_stage"], cells)[0]
    factor = line_area / line_transistors
    rows = []
    for name, count in sorted(count_blocks(subckts, top).items()):
        if name in DRAWN:
            continue
        transistors, mims, standard = block_area(subckts[name], cells)
        area = factor * transistors + mims + standard
        rows.append((name, count, area * count))
    rows.append(("dll_delay_line (drawn)", 1, line_area))
    return factor, rows


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    report = json.loads(Path(argv[1]).read_text())
    line_area = report["figures"]["dll_delay_line.area_um2"]
    subckts = read_subckts(sorted((ROOT / "spice").glob("*.spice")))
    factor, rows = estimate(subckts, cell_sizes(LEF), line_area)
    print(f"wiring and spacing factor from the drawn line: {factor:.2f}")
    for name, count, area in rows:
        print(f"{name:28s} {count:3d}  {area:8.0f} um2")
    print(f"{'total (estimate)':28s}      {sum(row[2] for row in rows):8.0f} um2")


if __name__ == "__main__":
    main(sys.argv)
