#!/usr/bin/env python3
# ============================================================================
# run_cocotb.py  -  runs a cocotb module against rtl/ in Icarus
# ============================================================================

import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

MODEL_DIR = Path(__file__).resolve().parent
ROOT      = MODEL_DIR.parent
TOPLEVEL  = "dll_ctrl"
SEED      = 1

PATH_VARIABLES = ("DLL_FIGURES", "DLL_FIGURES_DIR", "DLL_RESULTS")

# Exit codes
PASSED = 0
FAILED = 1
BROKEN = 2


def read_results(path):
    """(name, status, message) for each test case in a cocotb results file.

    status is pass, fail or skip.
    """
    if not path.exists():
        raise RuntimeError(f"no results file at {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuntimeError(f"results file {path} is garbled: {error}") from None
    cases = []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise RuntimeError(f"results file {path} has a test case with no name")
        problems = [child for child in case if child.tag in ("failure", "error")]
        skipped = [child for child in case if child.tag == "skipped"]
        if problems:
            kind = problems[0].get("error_type") or problems[0].tag
            message = f"{kind}: {problems[0].get('error_msg') or problems[0].get('message') or ''}"
            cases.append((name, "fail", message))
        elif skipped:
            cases.append((name, "skip", ""))
        else:
            cases.append((name, "pass", ""))
    if not cases:
        raise RuntimeError(f"results file {path} holds no test case")
    return cases


def run(module, build_dir, testcases=None, seed=SEED, test_filter=None):
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    results = build_dir / "results.xml"
    if results.exists():
        results.unlink()

    # The simulator's Python takes its path from this process.
    if str(MODEL_DIR) not in sys.path:
        sys.path.insert(0, str(MODEL_DIR))

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=build_dir / "sim",
                     build_args=["-g2012"], timescale=("1ps", "1ps"), always=True)
        runner.test(test_module=module, hdl_toplevel=TOPLEVEL, build_dir=build_dir / "sim",
                    test_dir=build_dir, results_xml=str(results), seed=seed,
                    testcase=testcases, test_filter=test_filter, log_file=build_dir / "sim.log")
    except SystemExit as error:
        raise RuntimeError(f"simulator stopped with status {error.code}") from None
    return read_results(results)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Build rtl/ with Icarus and run one cocotb test module against dll_ctrl. "
                    "Exit status 0 when every case passes, 1 when a case fails, 2 when the "
                    "bench cannot be built or run.")
    parser.add_argument("module", help="test module in model/, such as test_logic")
    parser.add_argument("build_dir", help="run folder")
    parser.add_argument("--testcase", action="append", help="run this case only (repeatable)")
    parser.add_argument("--filter", help="run the cases whose names match this expression")
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)

    if not (MODEL_DIR / f"{arguments.module}.py").exists():
        print(f"error: no test module model/{arguments.module}.py", file=sys.stderr)
        return BROKEN
    # The simulator runs in the build folder, so paths are made absolute here.
    for name in PATH_VARIABLES:
        if name in os.environ:
            os.environ[name] = str(Path(os.environ[name]).resolve())
            print(f"{name} = {os.environ[name]}")

    try:
        cases = run(arguments.module, arguments.build_dir, arguments.testcase, arguments.seed,
                    arguments.filter)
    except Exception as error:  # a bench that cannot run is never a pass
        print(f"error: {error}", file=sys.stderr)
        return BROKEN

    # A case left out counts as failed unless the run asked for some cases only.
    failed = 0
    counted = 0
    for name, status, message in cases:
        if status == "skip" and (arguments.testcase or arguments.filter):
            continue
        counted += 1
        if status == "pass":
            print(f"case {name} pass")
        else:
            failed += 1
            print(f"case {name} FAIL: {message or 'not run'}")
    if counted == 0:
        print("error: no case was run", file=sys.stderr)
        return BROKEN
    print(f"{counted} cases, {failed} failed")
    return FAILED if failed else PASSED


if __name__ == "__main__":
    sys.exit(main())
