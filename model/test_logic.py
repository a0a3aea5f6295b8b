# ============================================================================
# test_logic.py  -  dll_ctrl closed around the phase model
# ============================================================================

import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ctrl_harness import (ADDR_BAND, ADDR_CONTROL, ADDR_STATE, ADDR_STATUS,  # noqa: E402
                          CONTROL_RESTART, CONTROL_STANDBY, LOGIC_RATIO, STATE_NAMES,
                          drive_idle, read_register, reset, run_closed_loop, unknown_outputs,
                          write_register)
from dll_model import DllModel  # noqa: E402
from figures import BlockFigures  # noqa: E402

ROOT        = Path(__file__).resolve().parent.parent
FIGURES_DIR = Path(os.environ.get("DLL_FIGURES_DIR", ROOT / "tests" / "cases"))
RESULTS_DIR = Path(os.environ.get("DLL_RESULTS", "."))
CORNERS     = {"tt": "tt_1v80_27c", "ss": "ss_1v71_125c", "ff": "ff_1v89_n40c"}

# Figures that the cases hold the logic to
LOCK_WINDOW      = 0.02    # phase error, share of the period
ACQUIRE_LIMIT    = 150     # input cycles from reset release to the lock window
RELOCK_LIMIT     = 32      # input cycles from the wake edge to locked
PRECHARGE_CYCLES = 6       # logic cycles
WAKE_CYCLES      = 4       # logic cycles
STANDBY_TIME     = 10e-6   # seconds
PRECHARGE_ERROR  = 0.01    # V, Vc from vtop when PRECHARGE ends
DRIFT_RATE       = 1e-4    # period change a cycle, slow enough to track in the window
DETECTOR_WAKE    = 2       # logic cycles of detector enable before a band test or ramp

RESET_LEVELS = {"precharge": 1, "pfd_clear": 1, "monitor_clear": 1, "line_en": 0,
                "ramp_start": 0, "hold": 0, "band": 1, "locked": 0, "cal_fail": 0,
                "detector_enable": 1}
FAIL_LEVELS  = {"precharge": 1, "pfd_clear": 1, "monitor_clear": 1, "line_en": 0,
                "ramp_start": 0, "hold": 0, "locked": 0, "cal_fail": 1, "detector_enable": 0}
START_PATH   = ["RESET", "SEARCH", "RAMP", "TRACK", "LOCKED"]
DETECTOR_ON  = ("SEARCH", "RAMP")
DETECTOR_OFF = ("TRACK", "LOCKED", "STANDBY", "WAKE", "FAIL")


# ----------------------------------------------------------------------------
# Figures and expectations
# ----------------------------------------------------------------------------

def load_figures(corner):
    return BlockFigures.load(FIGURES_DIR / f"figures_{CORNERS[corner]}.json")


def early_at_vtop(figures, band, period):
    """The detector's early flag in a band test: the first edge through an empty line."""
    return figures.first_delay(figures.vtop, band) <= period - figures.early_threshold[band]


def expected_search(figures, period):
    """Bands that band search tests, in order, and the band it keeps (None for FAIL)."""
    if not early_at_vtop(figures, 1, period):
        return [1, 0], 0 if early_at_vtop(figures, 0, period) else None
    if not early_at_vtop(figures, 2, period):
        return [1, 2], 1
    return [1, 2, 3], 3 if early_at_vtop(figures, 3, period) else 2


def holds(figures, band, period):
    return figures.vc_for_delay(period, band) is not None


def band_period(figures, band):
    """A period in the middle of the range where search keeps band and the band holds it."""
    low = max(figures.first_delay(figures.vtop, band) + figures.early_threshold[band],
              figures.delay(figures.vtop, band))
    high = figures.delay(figures.vbot, band)
    if band < 3:
        high = min(high, figures.first_delay(figures.vtop, band + 1) + figures.early_threshold[band + 1])
    if not low < high:
        raise AssertionError(f"no period is kept and held by band {band} at {figures.corner}")
    return math.sqrt(low * high)


def steady_frequency(figures):
    """Input of the cases whose subject is not start-up: band 1's period, kept by any search."""
    return 1 / band_period(figures, 1)


INPUTS = ("band_1", "800_mhz")


def input_frequency(figures, clock):
    """Band 1's period, or 800 MHz, where the band search itself takes part."""
    return steady_frequency(figures) if clock == "band_1" else 800e6


def write_unknown_outputs(complete, outputs):
    """The reset case's result for bench/logic.tcl."""
    RESULTS_DIR.mkdir(parents=True, exist_ok=True)
    names = "".join(f" {name}" for name in outputs)
    (RESULTS_DIR / "unknown_outputs.txt").write_text(f"complete {int(complete)}\noutputs{names}\n")


# ----------------------------------------------------------------------------
# Loop under test
# ----------------------------------------------------------------------------

class Loop:
    """dll_ctrl and one model, with the record of every input cycle."""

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
        await self.reset(reset_cycles)

    async def reset(self, reset_cycles=2):
        self.records += await reset(self.dut, self.model, reset_cycles)
        self.release = self.model.cycle

    async def run(self, cycles, until=None):
        first = len(self.records)
        self.records += await run_closed_loop(self.dut, self.model, cycles, until)
        return self.records[first:]

    async def run_until(self, condition, limit, what):
        records = await self.run(limit, condition)
        if not records or not condition(records[-1]):
            raise AssertionError(f"{what} not reached within {limit} input cycles, "
                                 f"path {path_names(records)}")
        self.log(what)
        return records[-1]

    async def write(self, address, value):
        self.records += await write_register(self.dut, self.model, address, value)

    async def read(self, address):
        value, records = await read_register(self.dut, self.model, address)
        self.records += records
        return value

    def set_period(self, period):
        self.period = period
        self.model.set_period(period)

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
    """States in the order visited, each with its first cycle and its length in cycles."""
    path = []
    for record in records:
        if path and path[-1][0] == record.state:
            path[-1][2] += 1
        else:
            path.append([record.state, record.cycle, 1])
    return path


def path_names(records):
    return [state for state, _, _ in state_path(records)]


def visits(records, state):
    """Records of each visit to state, in order."""
    runs = []
    previous = None
    for record in records:
        if record.state == state:
            if previous != state:
                runs.append([])
            runs[-1].append(record)
        previous = record.state
    return runs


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


def level(record, name):
    if name == "band":
        return record.controls.band
    if hasattr(record.controls, name):
        return int(getattr(record.controls, name))
    return int(getattr(record, name))


def check_levels(records, levels, what):
    assert records, f"{what}: no cycles to check"
    for record in records:
        for name, expected in levels.items():
            value = level(record, name)
            assert value == expected, \
                f"{what}: {name} is {value} at cycle {record.cycle}, expected {expected}"


def check_precharge(loop, records, band, to_search):
    """One PRECHARGE visit: its length, its controls and Vc at vtop by its end."""
    assert len(records) == PRECHARGE_CYCLES * LOGIC_RATIO, \
        f"PRECHARGE lasted {len(records)} input cycles"
    check_levels(records, {"precharge": 1, "pfd_clear": 1, "monitor_clear": 1, "ramp_start": 0,
                           "hold": 0, "line_en": 0 if to_search else 1, "band": band},
                 "precharge")
    idle = (PRECHARGE_CYCLES - DETECTOR_WAKE) * LOGIC_RATIO
    check_levels(records[:idle], {"detector_enable": 0}, "precharge before the detector wakes")
    check_levels(records[idle:], {"detector_enable": 1}, "precharge as the detector wakes")
    error = records[-1].flags.vc - loop.figures.vtop
    assert abs(error) <= PRECHARGE_ERROR, f"Vc {1e3 * error:.1f} mV from vtop when PRECHARGE ends"


def check_detector_enable(records):
    """The detector enabled in SEARCH and RAMP and idle in the states that track, hold or
    fail, and enabled for DETECTOR_WAKE logic cycles before each band test and ramp."""
    enabled_for = 0
    starting = False
    for record in records:
        enabled = record.controls.detector_enable
        if record.state in DETECTOR_ON:
            assert enabled, f"detector idle in {record.state} at cycle {record.cycle}"
        if record.state in DETECTOR_OFF:
            assert not enabled, f"detector enabled in {record.state} at cycle {record.cycle}"
        if record.controls.ramp_start and not starting and record.state in DETECTOR_ON:
            assert enabled_for >= DETECTOR_WAKE * LOGIC_RATIO, \
                f"{record.state} at cycle {record.cycle} starts the detector {enabled_for} " \
                f"input cycles after its enable"
        starting = record.controls.ramp_start
        enabled_for = enabled_for + 1 if enabled else 0


def check_start_path(path, steps):
    """RESET (or the PRECHARGE of a restart) and SEARCH, then one RAMP (and TRACK) a band
    step ending in PRECHARGE, then lock."""
    middle = path[2:-3]
    segments = []
    for state in middle:
        if not segments or segments[-1][-1] == "PRECHARGE":
            segments.append([])
        segments[-1].append(state)
    good = (path[0] in ("RESET", "PRECHARGE") and path[1] == "SEARCH"
            and path[-3:] == START_PATH[2:]
            and len(segments) == steps
            and all(segment in (["RAMP", "PRECHARGE"], ["RAMP", "TRACK", "PRECHARGE"])
                    for segment in segments))
    assert good, f"start-up path {path} with {steps} band steps"


def check_closed_before_tests(search):
    """Every band test after the first opens a line closed on its band for a logic cycle."""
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


def toggling(loop, period, until):
    """on_cycle that alternates the period by 10 % each cycle until until(record) holds."""
    def step(record):
        if until(record):
            loop.set_period(period)
            return True
        loop.set_period(period * (1.1 if record.cycle % 2 else 0.9))
        return False
    return step


def drifting(loop, target, rate, until):
    """on_cycle that moves the period towards target by rate of a period a cycle."""
    def step(record):
        if until(record):
            return True
        if loop.period < target:
            loop.set_period(min(loop.period * (1 + rate), target))
        elif loop.period > target:
            loop.set_period(max(loop.period * (1 - rate), target))
        return False
    return step


# ----------------------------------------------------------------------------
# Shared sequences
# ----------------------------------------------------------------------------

async def acquire(loop, limit=600, acquisition_limit=None):
    """Run from reset release to locked and check the start-up path.

    When the band that search keeps cannot hold the period, vc_low or vc_high
    must step the band through PRECHARGE until one does.
    """
    figures, period = loop.figures, loop.period
    tests, kept = expected_search(figures, period)
    record = await loop.run_until(lambda record: record.locked or record.cal_fail, limit,
                                  "locked or cal_fail")
    records = loop.since(loop.release)
    path = path_names(records)
    assert tested_bands(records) == tests, f"bands tested {tested_bands(records)}, expected {tests}"
    assert kept is not None, \
        f"no band early by the detector's thresholds of {figures.early_threshold}, path {path}"
    assert not record.cal_fail, f"cal_fail set, path {path}"

    # Band search, Vc held at vtop
    search = [record for record in records if record.state == "SEARCH"]
    check_levels(search, {"precharge": 1, "pfd_clear": 1, "monitor_clear": 1, "hold": 0},
                 "search")
    check_closed_before_tests(search)
    ramps = visits(records, "RAMP")
    assert ramps[0][0].controls.band == kept, \
        f"band {ramps[0][0].controls.band} kept, expected {kept}"

    # Band steps towards a band that holds the period
    steps = []
    band = kept
    while not holds(figures, band, period):
        band += 1 if figures.delay(figures.vbot, band) < period else -1
        assert 0 <= band <= 3, f"no band holds {period:.4e} s"
        steps.append(band)
    check_start_path(path, len(steps))
    check_detector_enable(loop.records)
    searched = next(record.cycle for record in records if record.state == "SEARCH")
    for visit, band in zip(visits(loop.since(searched), "PRECHARGE"), steps):
        check_precharge(loop, visit, band, to_search=False)
    if steps:
        loop.log(f"band {kept} kept by search cannot hold the period, stepped to {steps}")

    # Ramp and hand-over
    for ramp in ramps:
        check_levels(ramp, {"precharge": 0, "pfd_clear": 0, "ramp_start": 1, "line_en": 1,
                            "hold": 0}, "ramp")
    handed = next((record for record in ramps[-1] if record.flags.near), None)
    assert handed is not None, "near never set in the last RAMP"

    # Lock inside the window
    assert loop.in_window(record), f"error {record.flags.error:.3e} s when locked rose"
    settled = loop.settle_cycle(records)
    assert settled is not None, "error never settled inside the lock window"
    acquisition = settled - loop.release
    loop.log(f"bands tested {tests}, band {record.controls.band}, search {len(search)} cycles, "
             f"near after {handed.cycle - ramps[-1][0].cycle + 1} cycles of RAMP, lock window at "
             f"{acquisition}, locked at {record.cycle - loop.release} input cycles from reset release")
    if acquisition_limit is not None:
        assert acquisition <= acquisition_limit, \
            f"lock window reached {acquisition} input cycles after reset release"
    return record


async def hold_lock(loop, cycles):
    """Locked, inside the window and with the detector idle for cycles input cycles."""
    for record in await loop.run(cycles):
        assert record.locked, f"locked fell at cycle {record.cycle}"
        assert not record.controls.detector_enable, f"detector enabled at cycle {record.cycle}"
        assert loop.in_window(record), \
            f"error {record.flags.error:.3e} s outside the lock window at cycle {record.cycle}"


async def enter_standby(loop, use_register=False):
    if use_register:
        await loop.write(ADDR_CONTROL, CONTROL_STANDBY)
    else:
        loop.dut.standby.value = 1
    return await loop.run_until(lambda record: record.state == "STANDBY", 2 * LOGIC_RATIO,
                                "STANDBY")


async def wake(loop, use_register=False, disturb=None):
    """Drop the standby request and run to the end of WAKE; returns the wake edge's record.

    disturb(record), when given, is called every cycle until WAKE ends.
    """
    # Through the register, the request falls on the edge that writes it.
    requested = loop.model.cycle
    if use_register:
        await loop.write(ADDR_CONTROL, 0)
        requested = loop.records[-1].cycle
    else:
        loop.dut.standby.value = 0

    def woken(record):
        if disturb is not None:
            disturb(record)
        return record.state not in ("STANDBY", "WAKE")

    await loop.run_until(woken, 8 * LOGIC_RATIO, "end of WAKE")
    edge = next(record for record in loop.since(requested) if record.state == "WAKE")
    assert edge.cycle - requested <= LOGIC_RATIO, \
        f"wake taken {edge.cycle - requested} input cycles after the request fell"
    check_levels([edge], {"pfd_clear": 0, "hold": 0, "precharge": 0}, "wake edge")
    return edge


async def standby_and_relock(loop, time, use_register=False):
    """Standby for time seconds, wake, and check the relock; returns the relock in cycles."""
    band = loop.records[-1].controls.band
    entered = await enter_standby(loop, use_register)
    vc_before = entered.flags.vc
    records = await loop.run(round(time / loop.period))
    check_levels(records, {"hold": 1, "pfd_clear": 1, "precharge": 0, "line_en": 1,
                           "ramp_start": 1, "monitor_clear": 1, "band": band, "locked": 0,
                           "detector_enable": 0},
                 "standby")
    droop = records[-1].flags.vc - vc_before

    woken = await wake(loop, use_register)
    record = loop.records[-1]
    assert record.state == "LOCKED", f"WAKE went to {record.state}"
    relock = record.cycle - woken.cycle
    loop.log(f"droop {1e3 * droop:.2f} mV, relock {relock} input cycles from the wake edge")
    assert relock <= RELOCK_LIMIT, f"locked {relock} input cycles after the wake edge"
    assert loop.in_window(record), f"error {record.flags.error:.3e} s at relock"
    check_detector_enable(loop.records)
    return relock


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

def check_reset_levels(dut, what):
    for name, expected in RESET_LEVELS.items():
        value = getattr(dut, name).value
        assert value.is_resolvable and int(value) == expected, f"{what}: {name} is {value}"


@cocotb.test()
@cocotb.parametrize(clock=INPUTS)
async def reset_outputs_known(dut, clock):
    """Every output known and at its reset level under reset, from inputs left undriven."""
    unknown = set()
    complete = False
    try:
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        unknown.update(unknown_outputs(dut))
        check_reset_levels(dut, "reset with the inputs undriven")

        figures = load_figures("tt")
        loop = Loop(dut, figures, input_frequency(figures, clock))
        await loop.start()
        unknown.update(unknown_outputs(dut))
        check_reset_levels(dut, "clocked reset")
        for _ in range(40 * LOGIC_RATIO):
            await loop.run(1)
            unknown.update(unknown_outputs(dut))
        complete = True
    finally:
        write_unknown_outputs(complete, sorted(unknown))
    assert not unknown, f"unknown outputs: {sorted(unknown)}"


@cocotb.test()
@cocotb.parametrize(state=("SEARCH", "PRECHARGE", "RAMP", "TRACK", "LOCKED", "STANDBY", "WAKE",
                           "FAIL"))
async def reset_in_state(dut, state):
    """Reset asserted three input cycles into a state, then a clean start-up."""
    figures = load_figures("tt")
    period = band_period(figures, 0)
    loop = Loop(dut, figures, 1 / period)
    if state == "FAIL":
        loop.set_period(0.85 * figures.delay(figures.vtop, 0))
    await loop.start()

    if state in ("PRECHARGE", "STANDBY", "WAKE"):
        await acquire(loop)
    if state == "PRECHARGE":
        await loop.write(ADDR_CONTROL, CONTROL_RESTART)
    if state in ("STANDBY", "WAKE"):
        await enter_standby(loop)
        await loop.run(2 * LOGIC_RATIO)
    if state == "WAKE":
        loop.dut.standby.value = 0
    await loop.run_until(lambda record: record.state == state, 400, state)
    await loop.run(3)

    # Asynchronous assertion, with no clock edge between
    dut.rst_n.value = 0
    dut.standby.value = 0
    await Timer(100, unit="ps")
    check_reset_levels(dut, f"reset in {state}")
    assert not unknown_outputs(dut), f"unknown outputs {unknown_outputs(dut)}"

    loop.set_period(period)
    await loop.reset()
    check_levels(loop.records[-2 * LOGIC_RATIO:], RESET_LEVELS, "under reset")
    await acquire(loop)
    await hold_lock(loop, 100)


# ----------------------------------------------------------------------------
# Start-up and lock
# ----------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(corner=tuple(CORNERS), mhz=(400, 800))
async def startup(dut, corner, mhz):
    """Search, ramp, track and lock from reset at each corner."""
    loop = Loop(dut, load_figures(corner), mhz * 1e6)
    await loop.start()
    await acquire(loop, acquisition_limit=ACQUIRE_LIMIT)
    await hold_lock(loop, 200)


@cocotb.test()
@cocotb.parametrize(band=(0, 1, 2, 3))
async def band_by_frequency(dut, band):
    """Each band kept at an input period inside its own range."""
    figures = load_figures("tt")
    loop = Loop(dut, figures, 1 / band_period(figures, band))
    await loop.start()
    record = await acquire(loop)
    assert record.controls.band == band, f"band {record.controls.band} kept, expected {band}"
    await hold_lock(loop, 200)


@cocotb.test()
async def input_too_fast(dut):
    """An input faster than band 0 ends in FAIL, which holds until restart."""
    figures = load_figures("tt")
    period = 0.85 * figures.delay(figures.vtop, 0)
    loop = Loop(dut, figures, 1 / period)
    await loop.start()
    await loop.run_until(lambda record: record.cal_fail, 200, "cal_fail")
    records = loop.since(loop.release)
    assert path_names(records) == ["RESET", "SEARCH", "FAIL"], f"path {path_names(records)}"
    assert tested_bands(records) == [1, 0], f"bands tested {tested_bands(records)}"

    held = await loop.run(200)
    assert all(record.state == "FAIL" for record in held), "FAIL left without restart"
    check_levels(held, {**FAIL_LEVELS, "band": 0}, "fail")
    status = await loop.read(ADDR_STATUS)
    assert status & 0x03 == 0x02, f"status register {status:#04x} in FAIL"

    # Restart on the same input fails again through PRECHARGE and SEARCH
    restarted = loop.model.cycle
    await loop.write(ADDR_CONTROL, CONTROL_RESTART)
    await loop.run_until(lambda record: not record.cal_fail, 2 * LOGIC_RATIO, "restart")
    await loop.run_until(lambda record: record.cal_fail, 200, "cal_fail after restart")
    records = loop.since(restarted)
    assert path_names(records) == ["FAIL", "PRECHARGE", "SEARCH", "FAIL"], \
        f"path {path_names(records)}"
    check_precharge(loop, visits(records, "PRECHARGE")[0], 1, to_search=True)
    assert tested_bands(records) == [1, 0], f"bands tested {tested_bands(records)}"

    # Restart after the input has come into range
    loop.set_period(band_period(figures, 0))
    await loop.write(ADDR_CONTROL, CONTROL_RESTART)
    await loop.run_until(lambda record: record.locked, 400, "locked after restart")
    await hold_lock(loop, 100)


@cocotb.test()
async def detector_enable_by_state(dut):
    """The detector enable through every state: high in SEARCH and RAMP and for two logic
    cycles before them, low in TRACK, LOCKED, STANDBY, WAKE and FAIL.

    The input starts too fast for band 0, so the search ends in FAIL, and a
    restart on an input that band 1 holds leads to lock, standby and wake. A
    second restart passes PRECHARGE on its way to SEARCH.
    """
    figures = load_figures("tt")
    period = band_period(figures, 1)
    loop = Loop(dut, figures, 1 / (0.85 * figures.delay(figures.vtop, 0)))
    await loop.start()
    await loop.run_until(lambda record: record.cal_fail, 200, "cal_fail")
    await loop.run(4 * LOGIC_RATIO)

    loop.set_period(period)
    await loop.write(ADDR_CONTROL, CONTROL_RESTART)
    await loop.run_until(lambda record: record.locked, 400, "locked after restart")
    await hold_lock(loop, 64)
    await standby_and_relock(loop, 1e-6)
    await hold_lock(loop, 64)
    await loop.write(ADDR_CONTROL, CONTROL_RESTART)
    await loop.run_until(lambda record: record.state == "PRECHARGE", 2 * LOGIC_RATIO, "restart")
    await loop.run_until(lambda record: record.locked, 400, "locked after the second restart")
    await hold_lock(loop, 64)

    check_detector_enable(loop.records)
    visited = {record.state for record in loop.records}
    assert visited == set(STATE_NAMES), f"states not visited: {set(STATE_NAMES) - visited}"


@cocotb.test()
async def input_too_slow(dut):
    """An input slower than band 3 is taken by band 3, whose Vc falls below vbot, then FAIL."""
    figures = load_figures("tt")
    loop = Loop(dut, figures, 1 / (1.3 * figures.delay(figures.vbot, 3)))
    await loop.start()
    await loop.run_until(lambda record: record.cal_fail, 800, "cal_fail")
    records = loop.since(loop.release)
    path = path_names(records)
    assert path[:3] == ["RESET", "SEARCH", "RAMP"] and path[-1] == "FAIL", f"path {path}"
    assert "LOCKED" not in path and "PRECHARGE" not in path, f"path {path}"
    assert tested_bands(records) == [1, 2, 3], f"bands tested {tested_bands(records)}"
    assert any(record.flags.vc_low for record in records[-2 * LOGIC_RATIO:]), \
        "FAIL without vc_low"

    held = await loop.run(200)
    assert all(record.state == "FAIL" for record in held), "FAIL left without restart"
    check_levels(held, {**FAIL_LEVELS, "band": 3}, "fail")


# ----------------------------------------------------------------------------
# Loss of lock and band change
# ----------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(clock=INPUTS)
async def loss_of_lock(dut, clock):
    """One miss is kept, two misses search the band again through PRECHARGE."""
    figures = load_figures("tt")
    period = 1 / input_frequency(figures, clock)
    loop = Loop(dut, figures, 1 / period)
    await loop.start()
    record = await acquire(loop)
    band = record.controls.band
    await hold_lock(loop, 100)

    # A single long period costs one dirty window
    glitch = loop.model.cycle
    loop.set_period(1.1 * period)
    await loop.run(1)
    loop.set_period(period)
    records = await loop.run(6 * LOGIC_RATIO)
    assert any(record.flags.miss for record in records), "the glitch raised no miss"
    assert all(record.locked for record in loop.since(glitch)), "one miss dropped lock"

    # A disturbed input drops lock at the second miss
    disturbed = loop.model.cycle
    await loop.run(16 * LOGIC_RATIO, toggling(loop, period, lambda record: not record.locked))
    fell = loop.records[-1]
    assert not fell.locked, "lock held through a disturbed input"
    misses = [record for record in loop.since(disturbed) if record.state == "LOCKED"
              and record.cycle % LOGIC_RATIO == 0 and record.controls.monitor_clear]
    assert len(misses) == 2, f"lock fell after {len(misses)} misses"

    await loop.run_until(lambda record: record.locked or record.cal_fail, 600, "relock")
    records = loop.since(fell.cycle)
    path = path_names(records)
    assert path == ["PRECHARGE", "SEARCH", "RAMP", "TRACK", "LOCKED"], f"reacquisition path {path}"
    check_precharge(loop, visits(records, "PRECHARGE")[0], 1, to_search=True)
    assert loop.records[-1].controls.band == band, f"band {loop.records[-1].controls.band} after"
    assert loop.in_window(loop.records[-1]), "relocked outside the window"
    await hold_lock(loop, 100)


def check_relock_path(loop, records):
    """A way back to lock where every RAMP follows PRECHARGE or SEARCH.

    A PRECHARGE towards RAMP carries the next slower band after vc_low. One
    towards SEARCH carries band 1 after vc_high or a miss.
    """
    path = path_names(records)
    for previous, state in zip(path, path[1:]):
        assert state != "RAMP" or previous in ("PRECHARGE", "SEARCH"), \
            f"RAMP after {previous}, path {path}"
        assert state != "SEARCH" or previous == "PRECHARGE", f"SEARCH after {previous}, path {path}"
    band = records[0].controls.band
    for visit in visits(records, "PRECHARGE"):
        entered = visit[0]
        before = [record for record in records
                  if entered.cycle - 2 * LOGIC_RATIO <= record.cycle < entered.cycle]
        to_search = not entered.controls.line_en
        if to_search:
            assert any(record.flags.vc_high or record.flags.miss for record in before), \
                f"search again without vc_high or a miss at cycle {entered.cycle}"
            check_precharge(loop, visit, 1, to_search=True)
        else:
            assert any(record.flags.vc_low for record in before), \
                f"band step without vc_low at cycle {entered.cycle}"
            check_precharge(loop, visit, band + 1, to_search=False)
        band = visit[-1].controls.band
    assert "FAIL" not in path, f"path {path}"
    return path


@cocotb.test()
@cocotb.parametrize(direction=("slower", "faster"))
async def band_change_while_locked(dut, direction):
    """A period drifting out of the band changes the band, with PRECHARGE before the RAMP.

    Slower, vc_low steps the band and ramps again. Faster, vc_high or the
    misses of a pump error that grows near vtop search the bands again.
    """
    figures = load_figures("tt")
    band = 1
    loop = Loop(dut, figures, 1 / band_period(figures, band))
    await loop.start()
    record = await acquire(loop)
    assert record.controls.band == band, f"start in band {record.controls.band}"
    await hold_lock(loop, 64)

    if direction == "slower":
        target, new_band = 1.05 * figures.delay(figures.vbot, band), band + 1
    else:
        target, new_band = 0.95 * figures.delay(figures.vtop, band), band - 1
    assert holds(figures, new_band, target), f"band {new_band} does not hold {target:.3e} s"

    drift = loop.model.cycle
    await loop.run(12000, drifting(loop, target, DRIFT_RATE, lambda record: record.cal_fail or (
        record.locked and record.controls.band == new_band)))
    records = loop.since(drift)
    path = check_relock_path(loop, records)
    assert records[-1].locked and records[-1].controls.band == new_band, \
        f"not locked in band {new_band}, path {path}"
    if direction == "slower":
        assert path == ["LOCKED", "PRECHARGE", "RAMP", "TRACK", "LOCKED"], f"path {path}"
    loop.log(f"path after the drift began: {path}")
    assert loop.in_window(records[-1]), "relocked outside the window"
    await hold_lock(loop, 100)


@cocotb.test()
@cocotb.parametrize(clock=("band_0", "800_mhz"))
async def period_doubled(dut, clock):
    """The input period doubles while locked; vc_low steps the bands to a lock."""
    figures = load_figures("tt")
    period = band_period(figures, 0) if clock == "band_0" else 1.25e-9
    loop = Loop(dut, figures, 1 / period)
    await loop.start()
    await acquire(loop)
    await hold_lock(loop, 64)

    jumped = loop.model.cycle
    loop.set_period(2 * period)
    await loop.run_until(lambda record: not record.locked, 8 * LOGIC_RATIO, "lock lost")
    await loop.run_until(lambda record: record.locked or record.cal_fail, 2000, "relock")
    records = loop.since(jumped)
    path = check_relock_path(loop, records)
    assert records[-1].locked, f"not locked after the jump, path {path}"
    assert holds(figures, records[-1].controls.band, loop.period), \
        f"locked in band {records[-1].controls.band}, which cannot hold the period"
    assert loop.in_window(records[-1]), "relocked outside the window"
    loop.log(f"path after the jump: {path}, band {records[-1].controls.band}")
    await hold_lock(loop, 100)


@cocotb.test()
@cocotb.parametrize(clock=("band_2", "400_mhz"))
async def period_halved_restart(dut, clock):
    """The input period halves while locked; a restart relocks on one period.

    A line locked on the old period is then two periods long, which no flag
    can tell from one, so a change of input frequency is followed by a restart.
    """
    figures = load_figures("tt")
    period = band_period(figures, 2) if clock == "band_2" else 2.5e-9
    loop = Loop(dut, figures, 1 / period)
    await loop.start()
    await acquire(loop)
    await hold_lock(loop, 64)

    loop.set_period(period / 2)
    await loop.run(4 * LOGIC_RATIO)
    await loop.write(ADDR_CONTROL, CONTROL_RESTART)
    record = await loop.run_until(lambda record: record.state == "PRECHARGE", 2 * LOGIC_RATIO,
                                  "restart")
    loop.release = record.cycle
    await acquire(loop)
    await hold_lock(loop, 100)


# ----------------------------------------------------------------------------
# Standby
# ----------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(corner=tuple(CORNERS), mhz=(400, 800))
async def standby(dut, corner, mhz):
    """10 us of standby at each corner, relock counted from the wake edge."""
    loop = Loop(dut, load_figures(corner), mhz * 1e6)
    await loop.start()
    await acquire(loop)
    await hold_lock(loop, 64)
    await standby_and_relock(loop, STANDBY_TIME)
    await hold_lock(loop, 100)


@cocotb.test()
@cocotb.parametrize(clock=INPUTS)
async def standby_long_droop(dut, clock):
    """A droop through vbot is seen in WAKE, which returns to SEARCH through PRECHARGE."""
    figures = load_figures("tt")
    loop = Loop(dut, figures, input_frequency(figures, clock))
    await loop.start()
    record = await acquire(loop)
    band = record.controls.band

    # The hold leakage is raised so that Vc crosses the vc_low trip within
    # about 15 us, which the measured leakage would take milliseconds to do.
    time = 20e-6
    leak = figures.c_filter * (record.flags.vc - figures.vc_low_trip) / 15e-6
    loop.model.figures = replace(figures, i_leak_hold=-leak)
    await enter_standby(loop)
    records = await loop.run(round(time / loop.period))
    assert records[-1].flags.vc_low, f"Vc {records[-1].flags.vc:.3f} V after the long standby"
    loop.model.figures = figures

    woken = await wake(loop)
    records = loop.since(woken.cycle)
    assert records[-1].state == "PRECHARGE", f"WAKE went to {records[-1].state}"
    assert len(visits(records, "WAKE")[0]) <= 2 * LOGIC_RATIO, "vc_low not acted on at once"
    await loop.run_until(lambda record: record.locked or record.cal_fail, 600, "relock")
    records = loop.since(woken.cycle)
    path = path_names(records)
    assert path == ["WAKE", "PRECHARGE", "SEARCH", "RAMP", "TRACK", "LOCKED"], f"path {path}"
    check_precharge(loop, visits(records, "PRECHARGE")[0], 1, to_search=True)
    assert loop.records[-1].controls.band == band, "a different band after the new search"
    await hold_lock(loop, 100)


@cocotb.test()
@cocotb.parametrize(clock=INPUTS)
async def wake_timeout(dut, clock):
    """WAKE without a clean sample for four logic cycles returns to SEARCH."""
    figures = load_figures("tt")
    period = 1 / input_frequency(figures, clock)
    loop = Loop(dut, figures, 1 / period)
    await loop.start()
    await acquire(loop)
    await enter_standby(loop)
    await loop.run(round(1e-6 / period))

    woken = await wake(loop, disturb=toggling(loop, period, lambda record: record.state
                                             not in ("STANDBY", "WAKE")))
    records = loop.since(woken.cycle)
    wake_records = visits(records, "WAKE")[0]
    assert len(wake_records) == WAKE_CYCLES * LOGIC_RATIO, \
        f"WAKE lasted {len(wake_records)} input cycles"
    assert not any(record.flags.vc_low or record.flags.vc_high for record in wake_records), \
        "a Vc flag in WAKE"
    await loop.run_until(lambda record: record.locked or record.cal_fail, 600, "relock")
    records = loop.since(woken.cycle)
    path = path_names(records)
    assert path == ["WAKE", "PRECHARGE", "SEARCH", "RAMP", "TRACK", "LOCKED"], f"path {path}"
    check_precharge(loop, visits(records, "PRECHARGE")[0], 1, to_search=True)
    await hold_lock(loop, 100)


# ----------------------------------------------------------------------------
# Release phase and registers
# ----------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(clock=INPUTS, eighth=tuple(range(8)))
async def release_phase(dut, clock, eighth):
    """Start-up and wake with the reference edges moved by eighths of a period.

    dll_core releases pfd_clear on a falling edge of the reference, so the
    release never splits a reference and feedback pair, whatever the
    reference's latency from the input.
    """
    figures = load_figures("tt")
    loop = Loop(dut, figures, input_frequency(figures, clock), start_phase=eighth / 8)
    await loop.start()
    await acquire(loop, acquisition_limit=ACQUIRE_LIMIT)
    await hold_lock(loop, 64)
    await standby_and_relock(loop, 1e-6)
    await hold_lock(loop, 64)


@cocotb.test()
@cocotb.parametrize(clock=INPUTS)
async def register_map(dut, clock):
    """Status, state and band read back; standby and restart through the control register."""
    figures = load_figures("tt")
    loop = Loop(dut, figures, input_frequency(figures, clock))
    await loop.start()
    record = await acquire(loop)
    band = record.controls.band

    reads = {address: await loop.read(address) for address in range(8)}
    expected = {ADDR_CONTROL: 0x00, ADDR_STATUS: 0x01, ADDR_STATE: STATE_NAMES.index("LOCKED"),
                ADDR_BAND: band, 4: 0, 5: 0, 6: 0, 7: 0}
    assert reads == expected, f"registers {reads}, expected {expected}"

    await loop.write(ADDR_STATUS, 0xff)
    assert await loop.read(ADDR_STATUS) == 0x01, "status register took a write"

    # Standby through the control register
    await enter_standby(loop, use_register=True)
    await loop.run(LOGIC_RATIO)
    reads = [await loop.read(address) for address in (ADDR_CONTROL, ADDR_STATUS, ADDR_STATE)]
    assert reads == [0x01, 0x04, STATE_NAMES.index("STANDBY")], f"in standby {reads}"
    woken = await wake(loop, use_register=True)
    relock = loop.records[-1].cycle - woken.cycle
    assert loop.records[-1].locked and relock <= RELOCK_LIMIT, \
        f"{loop.records[-1].state} {relock} input cycles after the wake edge"

    restarted = loop.model.cycle
    await loop.write(ADDR_CONTROL, CONTROL_RESTART)
    assert await loop.read(ADDR_CONTROL) == 0x00, "restart reads back"
    await loop.run_until(lambda record: record.locked, 400, "locked after restart")
    path = path_names(loop.since(restarted))
    assert path == ["LOCKED", "PRECHARGE", "SEARCH", "RAMP", "TRACK", "LOCKED"], f"path {path}"
