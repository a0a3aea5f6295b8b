# ============================================================================
# scenarios.py  -  acquisition, harmonic lock and relock runs with dll_ctrl
# ============================================================================

import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ctrl_harness import drive_idle, reset, run_closed_loop  # noqa: E402
from dll_model import DllModel  # noqa: E402
from figures import BlockFigures  # noqa: E402

FREQUENCIES   = (800e6, 400e6)
START_PHASES  = tuple(index / 16 for index in range(8))
RELOCK_PHASES = (START_PHASES[0], START_PHASES[-1])

LOCK_WINDOW   = 0.02     # of the period
SETTLED_RUN   = 64       # cycles that must stay inside the window
ACQUIRE_RUN   = 400      # input cycles from reset release
STANDBY_TIME  = 10e-6    # seconds
RELOCK_RUN    = 160      # input cycles from the wake edge
HARMONIC_GAP  = 0.5      # a settled delay this far from one period, in periods


# ----------------------------------------------------------------------------
# Judging a run
# ----------------------------------------------------------------------------

def settle_index(errors, tolerance, settled_run=SETTLED_RUN):
    """Index from which every error stays within tolerance, or None.

    A NaN (no edge) is outside. The last settled_run errors must all be in.
    """
    index = len(errors)
    for position in range(len(errors) - 1, -1, -1):
        error = errors[position]
        if math.isnan(error) or abs(error) > tolerance:
            break
        index = position
    if len(errors) - index < settled_run:
        return None
    return index


def settled_delay(delays, period, settled_run=SETTLED_RUN, spread=LOCK_WINDOW):
    """Mean delay of the last settled_run cycles when they lie within spread
    periods of it, or None when the line has not settled anywhere."""
    tail = delays[-settled_run:]
    if len(tail) < settled_run or any(math.isnan(delay) for delay in tail):
        return None
    mean = sum(tail) / len(tail)
    if max(abs(delay - mean) for delay in tail) > spread * period:
        return None
    return mean


def is_harmonic(delays, period):
    """True when the line settled on a delay other than one period."""
    mean = settled_delay(delays, period)
    return mean is not None and abs(mean / period - 1.0) > HARMONIC_GAP


def state_path(records):
    """States in the order visited, each with its length in input cycles."""
    path = []
    for record in records:
        if path and path[-1][0] == record.state:
            path[-1][1] += 1
        else:
            path.append([record.state, 1])
    return path


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

async def start(dut, model):
    drive_idle(dut)
    await Timer(1, unit="ns")
    await reset(dut, model)
    return model.cycle


async def acquisition_run(dut, figures, frequency, phase):
    """From reset release: cycles to the lock window, harmonic flag, records."""
    model = DllModel(figures, frequency, start_phase=phase)
    release = await start(dut, model)
    records = await run_closed_loop(dut, model, ACQUIRE_RUN)
    period = 1.0 / frequency
    errors = [record.flags.error for record in records]
    delays = [record.flags.delay for record in records]
    index = settle_index(errors, LOCK_WINDOW * period)
    result = {
        "frequency": frequency, "phase": phase,
        "cycles": records[index].cycle - release if index is not None else None,
        "harmonic": is_harmonic(delays, period),
        "locked": records[-1].locked, "cal_fail": records[-1].cal_fail,
        "band": records[-1].controls.band, "final_delay": delays[-1], "final_vc": records[-1].flags.vc,
        "path": state_path(records),
    }
    return model, records, result


async def relock_run(dut, figures, frequency, phase):
    """Acquire, hold standby for STANDBY_TIME, wake, and count the relock."""
    model, records, acquired = await acquisition_run(dut, figures, frequency, phase)
    period = 1.0 / frequency
    result = {"frequency": frequency, "phase": phase, "cycles": None, "droop": None}
    if acquired["cycles"] is None:
        result["error"] = "the loop did not acquire before standby"
        return result

    dut.standby.value = 1
    standby = await run_closed_loop(dut, model, round(STANDBY_TIME / period) + 16)
    held = [record for record in standby if record.controls.hold]
    if not held:
        result["error"] = "hold never rose in standby"
        return result
    result["droop"] = held[-1].flags.vc - held[0].flags.vc

    dut.standby.value = 0
    woken = await run_closed_loop(dut, model, RELOCK_RUN)
    wake = next((record for record in woken if record.state == "WAKE"), None)
    if wake is None:
        result["error"] = "dll_ctrl never entered WAKE"
        return result
    after = [record for record in woken if record.cycle >= wake.cycle]
    index = settle_index([record.flags.error for record in after], LOCK_WINDOW * period)
    if index is not None:
        result["cycles"] = after[index].cycle - wake.cycle
    result["locked"] = woken[-1].locked
    return result


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def worst(values, limit):
    """Largest value, a run that never settled counting as limit."""
    return max(limit if value is None else value for value in values)


@cocotb.test()
async def model_bench(dut):
    """Acquisition at every start phase and frequency, then relock after standby."""
    figures = BlockFigures.load(os.environ["DLL_FIGURES"])
    results = {"acquisition": [], "relock": []}

    for frequency in FREQUENCIES:
        for phase in START_PHASES:
            _, _, result = await acquisition_run(dut, figures, frequency, phase)
            dut._log.info(f"acquisition {frequency / 1e6:.0f} MHz, phase {phase:.4f}: {result}")
            results["acquisition"].append(result)
        for phase in RELOCK_PHASES:
            result = await relock_run(dut, figures, frequency, phase)
            dut._log.info(f"relock {frequency / 1e6:.0f} MHz, phase {phase:.4f}: {result}")
            results["relock"].append(result)

    for frequency in FREQUENCIES:
        runs = [run["cycles"] for run in results["acquisition"] if run["frequency"] == frequency]
        results[f"acquire_cycles_{frequency / 1e6:.0f}"] = worst(runs, ACQUIRE_RUN)
    results["harmonic_locks"] = sum(run["harmonic"] for run in results["acquisition"])
    results["relock_cycles"] = worst([run["cycles"] for run in results["relock"]], RELOCK_RUN)

    with open(os.environ["DLL_RESULTS"], "w") as handle:
        json.dump(results, handle, indent=1)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

FIGURES = ("acquire_cycles_800", "acquire_cycles_400", "harmonic_locks", "relock_cycles")


def report(path):
    """Lines of the model bench from a results file: each run, then the figures."""
    with open(path) as handle:
        try:
            results = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not a JSON file ({error})") from None
    missing = [name for name in FIGURES + ("acquisition", "relock") if name not in results]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if not results["acquisition"] or not results["relock"]:
        raise ValueError(f"{path}: no runs")
    lines = []
    for run in results["acquisition"]:
        cycles = "never settled" if run["cycles"] is None else f"{run['cycles']} cycles"
        lines.append(f"acquisition {run['frequency'] / 1e6:.0f} MHz, start phase {run['phase']:.4f}: "
                     f"{cycles}, band {run['band']}, delay {run['final_delay'] * 1e12:.1f} ps, "
                     f"harmonic {int(run['harmonic'])}, cal_fail {int(run['cal_fail'])}, "
                     f"states {' '.join(f'{state} {length}' for state, length in run.get('path', []))}")
    droops = []
    for run in results["relock"]:
        cycles = "never settled" if run["cycles"] is None else f"{run['cycles']} cycles"
        note = f", {run['error']}" if "error" in run else ""
        lines.append(f"relock {run['frequency'] / 1e6:.0f} MHz, start phase {run['phase']:.4f}: {cycles}{note}")
        if run.get("droop") is not None:
            droops.append(run["droop"])
    if droops:
        lines.append(f"standby_droop_mv = {1e3 * max(droops, key=abs):.6g}")
    for name in FIGURES:
        value = results[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {name} is not a number ({value!r})")
        lines.append(f"{name} = {value:.6g}")
    return lines


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "report":
        print("usage: scenarios.py report RESULTS.json", file=sys.stderr)
        sys.exit(2)
    try:
        print("\n".join(report(sys.argv[2])))
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
