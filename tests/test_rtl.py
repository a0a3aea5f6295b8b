# ============================================================================
# test_rtl.py  -  result reading of the cocotb runner
# ============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "model"))

import run_cocotb  # noqa: E402

SAMPLE = HERE / "cases" / "cocotb_results.xml"


class Results(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, text):
        path = self.folder / "results.xml"
        path.write_text(text)
        return path

    def test_known_statuses(self):
        cases = run_cocotb.read_results(SAMPLE)
        self.assertEqual([(name, status) for name, status, _ in cases], [
            ("reset_outputs_known", "pass"),
            ("startup/corner=tt/mhz=400", "fail"),
            ("startup/corner=tt/mhz=800", "pass"),
            ("register_map", "skip"),
        ])
        self.assertEqual(cases[1][2], "AssertionError: bands tested [1, 0], expected [1, 2, 3]")

    def test_failure_last(self):
        text = SAMPLE.read_text().replace(
            '<testcase name="register_map" classname="test_logic" time="0.0" '
            'sim_time_ns="0.0" ratio_time="0.0">\n      <skipped />',
            '<testcase name="register_map" classname="test_logic" time="0.0" '
            'sim_time_ns="0.0" ratio_time="0.0">\n      <error message="simulator stopped" />')
        cases = run_cocotb.read_results(self.write(text))
        self.assertEqual([status for _, status, _ in cases], ["pass", "fail", "pass", "fail"])
        self.assertIn("simulator stopped", cases[3][2])

    def test_missing_file(self):
        with self.assertRaisesRegex(RuntimeError, "no results file"):
            run_cocotb.read_results(self.folder / "absent.xml")

    def test_garbled_file(self):
        text = SAMPLE.read_text()
        with self.assertRaisesRegex(RuntimeError, "garbled"):
            run_cocotb.read_results(self.write(text[:len(text) // 2]))

    def test_no_cases(self):
        with self.assertRaisesRegex(RuntimeError, "no test case"):
            run_cocotb.read_results(self.write('<testsuites name="results"><testsuite name="all"/>'
                                               '</testsuites>'))

    def test_case_without_name(self):
        with self.assertRaisesRegex(RuntimeError, "no name"):
            run_cocotb.read_results(self.write('<testsuites><testsuite><testcase classname="x"/>'
                                               '</testsuite></testsuites>'))


class Command(unittest.TestCase):

    def test_unknown_module_is_broken(self):
        self.assertEqual(run_cocotb.main(["test_nothing_here", tempfile.gettempdir()]),
                         run_cocotb.BROKEN)


if __name__ == "__main__":
    unittest.main()
