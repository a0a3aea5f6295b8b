# ============================================================================
# test_area_estimate.py  -  unit tests of the area estimate
# ============================================================================

import importlib.util
import json
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "area_estimate.py"
spec = importlib.util.spec_from_file_location("area_estimate", SCRIPT)
area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area)

NETLIST = """\
.subckt dll_delay_stage in out vbn vbp vdd vss
XMP out in top vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.05
.ends dll_delay_stage
.subckt dll_delay_line in out vdd vss
XS1 in mid vbn vbp vdd vss dll_delay_stage
XS2 mid out vbn vbp vdd vss dll_delay_stage
.ends dll_delay_line
.subckt dll_tap_buffer in out vdd vss
XM1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.05 m=2
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=3
Xinv in vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends dll_tap_buffer
.subckt dll_core a b vdd vss
Xline a b vdd vss dll_delay_line
Xt1 a x vdd vss dll_tap_buffer
Xt2 b y vdd vss dll_tap_buffer
.ends dll_core
"""


def subckts():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "cells.spice"
        path.write_text(NETLIST)
        return area.read_subckts([path])


class AreaTest(unittest.TestCase):
    def test_footprint(self):
        # (1.4 + 0.6) * (0.05 + 0.95)
        self.assertAlmostEqual(area.footprint(1.4, 0.05), 2.0)
        self.assertAlmostEqual(area.mim_area(2, 3), 12.0)

    def test_block_area(self):
        transistors, mims, standard = area.block_area(subckts()["dll_tap_buffer"], {"sky130_fd_sc_hd__inv_1": 10.0})
        self.assertAlmostEqual(transistors, 8.0)
        self.assertAlmostEqual(mims, 12.0)
        self.assertAlmostEqual(standard, 13.0)

    def test_counts(self):
        counts = area.count_blocks(subckts(), "dll_core")
        self.assertEqual(counts["dll_tap_buffer"], 2)
        self.assertEqual(counts["dll_delay_stage"], 2)
        self.assertEqual(counts["dll_delay_line"], 1)

    def test_estimate(self):
        # The line's two stages have 4 um2 of footprint and 40 um2 drawn, so
        # every other footprint counts ten times.
        factor, rows = area.estimate(subckts(), {"sky130_fd_sc_hd__inv_1": 10.0}, 40.0)
        self.assertAlmostEqual(factor, 10.0)
        table = {name: value for name, _, value in rows}
        self.assertAlmostEqual(table["dll_tap_buffer"], 2 * (80.0 + 12.0 + 13.0))
        self.assertAlmostEqual(table["dll_delay_line (drawn)"], 40.0)
        self.assertNotIn("dll_delay_stage", table)

    def test_unknown_cell(self):
        with self.assertRaises(ValueError):
            area.block_area(subckts()["dll_tap_buffer"], {})

    def test_report_without_area(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "report.json"
            path.write_text(json.dumps({"figures": {}}))
            with self.assertRaises(KeyError):
                area.main(["area_estimate.py", str(path)])

    def test_garbled_report(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "report.json"
            path.write_text("{figures")
            with self.assertRaises(json.JSONDecodeError):
                area.main(["area_estimate.py", str(path)])


if __name__ == "__main__":
    unittest.main()
