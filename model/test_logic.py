# ============================================================================
# test_logic.py  -  dll_ctrl closed around the phase model
# ============================================================================

import json
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ctrl_harness import (ADDR_BAND, ADDR_CONTROL, ADDR_STATE, ADDR_STATUS,  # noqa: E402
                          CONTROL_RESTART, CONTROL_STANDBY, LOGIC_RATIO, OUTPUT_PORTS,
                          STATE_NAMES, drive_idle, read_register, reset, run_closed_loop,
                          unknown_outputs, write_register)
from dll_model import DllModel, searched_band  # noqa: E402
from figures import BlockFigures  # noqa: E402

ROOT        = Path(__file__).resolve().parent.parent
FIGURES_DIR = Path(os.environ.get("DLL_FIGURES_DIR", ROOT / "tests" / "cases"))
RESULTS_DIR = Path(os.environ.get("DLL_RESULTS", "."))
CORNERS     = {"tt": "tt_1v80_27c", "ss": "ss_1v71_125c", "ff": "ff_1v89_n40c"}

# Architecture figures that the cases hold the logic to
LOCK_WINDOW       = 0.02   # phase error, share of the period
ACQUIRE_LIMIT     = 150    # input cycles from reset release to the lock window
RELOCK_LIMIT      = 32     # input cycles from the wake edge to locked
PRECHARGE_CYCLES  = 6      # logic cycles
WAKE_CYCLES       = 4      # logic cycles
TRACK_CYCLES      = 12     # logic cycles
STANDBY_TIME      = 10e-6  # seconds

RESET_LEVELS = {"precharge": 1, "pfd_clear": 1, "monitor_clear": 1, "line_en": 0,
                "ramp_start": 0, "hold": 0, "band": 1, "locked": 0, "cal_fail": 0,
                "reg_rdata": 0}
FAIL_LEVELS  = {"precharge": 1, "pfd_clear": 1, "monitor_clear": 1, "line_en": 0,
                "ramp_start": 0, "hold": 0, "locked": 0, "cal_fail": 1}


# ----------------------------------------------------------------------------
# Figures and expectations
# ----------------------------------------------------------------------------

def load_figures(corner):
    return BlockFigures.load(FIGURES_DIR / f"figures_{CORNERS[corner]}.json")


def early_at_vtop(figures, band, period):
    return figures.delay(figures.vtop, band) <= (1 - figures.early_fraction) * period


def expected_tests(figures, period):
    """Bands that band search tests, in order."""
    if not early_at_vtop(figures, 1, period):
        return [1, 0]
    if not early_at_vtop(figures, 2, period):
        return [1, 2]
    return [1, 2, 3]


def holds(figures, band, period):
    return figures.vc_for_delay(period, band) is not None


def band_period(figures, band):
    """A period in the middle of the range where search keeps band."""
    low = figures.delay(figures.vtop, band) / (1 - figures.early_fraction)
    high = figures.delay(figures.vbot, band)
    if band < 3:
        high = min(high, figures.delay(figures.vtop, band + 1) / (1 - figures.early_fraction))
    if not low < high:
        raise AssertionError(f"band {band} has no period that search keeps at {figures.corner}")
    return math.sqrt(low * high)


def write_result(name, value):
    RESULTS_DIR.mkdir(parents=True, exist_ok=True)
    with open(RESULTS_DIR / f"{name}.json", "w") as handle:
        json.dump(value, handle)


# ----------------------------------------------------------------------------
# Loop under test
# ----------------------------------------------------------------------------

class Loop:
    """dll_ctrl and one model, with the records of every input cycle."""

    def __init__(self, dut, figures, frequency, start_phase=0.0):
        self.dut = dut
        self.figures = figures
        self.period = 1.0 / frequency
        self.model = DllModel(figures, frequency, start_phase=start_phase)
        self.records = []
        self.release = None

    def log(self, message):
        self.dut._log.info(f"cycle {self.model.cycle}: {message}")

    async def start(self, reset_cycles=2):
        drive_idle(self.dut)
        await Timer(1, unit="ns")
        self.records += await reset(self.dut, self.model, reset_cycles)
        self.release = self.model.cycle

    async def run(self, cycles, until=None):
        first = len(self.records)
        self.records += await run_closed_loop(self.dut, self.model, cycles, until)
        return self.records[first:]

    async def run_until(self, condition, limit, what):
        records = await self.run(limit, condition)
        if not records or not condition(records[-1]):
            raise AssertionError(f"{what} not reached within {limit} input cycles")
        self.log(what)
        return records[-1]

    def set_period(self, period):
        self.period = period
        self.model.set_period(period)

    # Record views

    def since(self, cycle):
        return [record for record in self.records if record.cycle >= cycle]

    def in_window(self, record):
        return abs(record.flags.error) <= LOCK_WINDOW * self.period

    def settle_cycle(self, records):
        """First cycle from which the error stays inside the lock window."""
        settled = None
        for record in records:
            if math.isnan(record.flags.error) or not self.in_window(record):
                settled = None
            elif settled is None:
                settled = record.cycle
        return settled


def state_path(records):
    """States in the order visited, each with its first cycle and length."""
    path = []
    for record in records:
        if path and path[-1][0] == record.state:
            path[-1][2] += 1
        else:
            path.append([record.state, record.cycle, 1])
    return path


def path_names(records):
    return [state for state, _, _ in state_path(records)]


def tested_bands(records):
    """Band of each band test: the cycles of SEARCH with ramp_start high."""
    bands = []
    armed = False
    for record in records:
        opening = record.state == "SEARCH" and record.controls.ramp_start
        if opening and not armed:
            bands.append(record.controls.band)
        armed = opening
    return bands


def check_levels(records, levels, what):
    for record in records:
        for name, level in levels.items():
            value = record.controls.band if name == "band" else getattr(record.controls, name, None)
            if value is None:
                value = getattr(record, name)
            if int(value) != level:
                raise AssertionError(f"{what}: {name} is {int(value)} at cycle {record.cycle}, "
                                     f"expected {level}")


# ----------------------------------------------------------------------------
# Shared checks
# ----------------------------------------------------------------------------

async def acquire(loop, limit=400):
    """Reset, run to locked and check the start-up path."""
    await loop.start()
    figures, period = loop.figures, loop.period
    record = await loop.run_until(lambda record: record.locked or record.cal_fail, limit,
                                  "locked or cal_fail")
    assert not record.cal_fail, f"cal_fail set, path {path_names(loop.since(loop.release))}"

    records = loop.since(loop.release)
    path = path_names(records)
    assert path == ["RESET", "SEARCH", "RAMP", "TRACK", "LOCKED"], f"start-up path {path}"

    # Band search in the order of the tests, Vc held at vtop
    expected = expected_tests(figures, period)
    tests = tested_bands(records)
    assert tests == expected, f"bands tested {tests}, expected {expected}"
    band = searched_band(figures, 1 / period)
    assert record.controls.band == band, f"band {record.controls.band} kept, expected {band}"
    search = [record for record in records if record.state == "SEARCH"]
    check_levels(search, {"precharge": 1, "pfd_clear": 1, "monitor_clear": 1, "hold": 0},
                 "search")
    check_closed_before_tests(search)

    # Ramp and hand-over
    ramp = [record for record in records if record.state == "RAMP"]
    check_levels(ramp, {"precharge": 0, "pfd_clear": 0, "ramp_start": 1, "line_en": 1,
                        "hold": 0}, "ramp")
    handed = next((record for record in ramp if record.flags.near), None)
    assert handed is not None, "near never set in RAMP"

    # Lock inside the window, within the acquisition limit
    assert loop.in_window(record), f"error {record.flags.error:.3e} s when locked rose"
    settled = loop.settle_cycle(records)
    assert settled is not None, "error never settled inside the lock window"
    acquisition = settled - loop.release
    loop.log(f"bands tested {tests}, band {band}, search "
             f"{sum(1 for record in search)} cycles, near after "
             f"{handed.cycle - ramp[0].cycle} cycles of RAMP, lock window at {acquisition}, "
             f"locked at {record.cycle - loop.release}")
    assert acquisition <= ACQUIRE_LIMIT, \
        f"lock window reached {acquisition} input cycles after reset release"
    return record


def check_closed_before_tests(search):
    """Every band test after the first starts from a line closed on its band for a logic cycle."""
    closed = 0
    band = None
    armed = False
    first = True
    for record in search:
        opening = record.controls.ramp_start
        if opening and not armed:
            if not first:
                assert closed >= LOGIC_RATIO and band == record.controls.band, \
                    f"band {record.controls.band} test at cycle {record.cycle} opens a line " \
                    f"closed for {closed} cycles on band {band}"
            first = False
        armed = opening
        if record.controls.line_en:
            closed = 0
        else:
            closed = closed + 1 if band == record.controls.band else 1
        band = record.controls.band


async def hold_lock(loop, cycles):
    """Locked and inside the window for cycles input cycles."""
    records = await loop.run(cycles)
    for record in records:
        assert record.locked, f"locked fell at cycle {record.cycle}"
        assert loop.in_window(record), \
            f"error {record.flags.error:.3e} s outside the lock window at cycle {record.cycle}"


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

@cocotb.test()
async def reset_outputs_known(dut):
    """Every output known and at its reset level under reset, inputs undriven."""
    unknown = set()

    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    unknown.update(unknown_outputs(dut))
    check_reset_levels(dut, "reset with the inputs undriven")

    # Clocked reset, then release with the loop closed
    figures = load_figures("tt")
    loop = Loop(dut, figures, 800e6)
    await loop.start()
    unknown.update(unknown_outputs(dut))
    check_reset_levels(dut, "clocked reset")
    for _ in range(40 * LOGIC_RATIO):
        await loop.run(1)
        unknown.update(unknown_outputs(dut))

    write_result("unknown_outputs", sorted(unknown))
    assert not unknown, f"unknown outputs: {sorted(unknown)}"


def check_reset_levels(dut, what):
    for name, level in RESET_LEVELS.items():
        value = getattr(dut, name).value
        assert value.is_resolvable and int(value) == level, f"{what}: {name} is {value}"


# ----------------------------------------------------------------------------
# Start-up and lock
# ----------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(corner=tuple(CORNERS), mhz=(400, 800))
async def startup(dut, corner, mhz):
    """Search, ramp, track and lock from reset at each corner."""
    loop = Loop(dut, load_figures(corner), mhz * 1e6)
    await acquire(loop)
    await hold_lock(loop, 200)
