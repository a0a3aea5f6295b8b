# ============================================================================
# ctrl_harness.py  -  dll_ctrl in cocotb around the phase model
# ============================================================================

import inspect
import sys
from dataclasses import dataclass
from pathlib import Path

from cocotb.triggers import Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dll_model import Controls, Flags  # noqa: E402

LOGIC_RATIO   = 8
HALF_CYCLE_PS = 500

CONTROL_PORTS = ("band", "precharge", "line_en", "pfd_clear", "ramp_start", "hold", "monitor_clear",
                 "detector_enable")
FLAG_PORTS    = ("near", "early", "miss", "vc_high", "vc_low")
STATUS_PORTS  = ("locked", "cal_fail")
OUTPUT_PORTS  = CONTROL_PORTS + STATUS_PORTS + ("reg_rdata",)

STATE_NAMES = ("RESET", "SEARCH", "PRECHARGE", "RAMP", "TRACK", "LOCKED", "STANDBY", "WAKE", "FAIL")

ADDR_CONTROL = 0
ADDR_STATUS  = 1
ADDR_STATE   = 2
ADDR_BAND    = 3

CONTROL_STANDBY = 0x01
CONTROL_RESTART = 0x02


class UnknownOutput(RuntimeError):
    """An output of dll_ctrl is x or z where the model needs a level."""


@dataclass
class CycleRecord:
    """One input cycle: the controls given to the model and the flags it gave."""

    cycle: int
    controls: Controls
    flags: Flags
    state: str
    locked: bool
    cal_fail: bool


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def port_value(dut, name):
    value = getattr(dut, name).value
    if not value.is_resolvable:
        raise UnknownOutput(f"dll_ctrl output {name} is {value}")
    return int(value)


def unknown_outputs(dut):
    """Names of the outputs that hold an x or z bit."""
    return [name for name in OUTPUT_PORTS if not getattr(dut, name).value.is_resolvable]


def read_controls(dut):
    values = {name: port_value(dut, name) for name in CONTROL_PORTS}
    return Controls(band=values["band"],
                    **{name: bool(values[name]) for name in CONTROL_PORTS if name != "band"})


def state_name(dut):
    value = dut.sequencer.state.value
    if not value.is_resolvable:
        return "unknown"
    code = int(value)
    return STATE_NAMES[code] if code < len(STATE_NAMES) else f"code {code}"


def drive_flags(dut, flags):
    for name in FLAG_PORTS:
        getattr(dut, name).value = int(bool(getattr(flags, name)))


def drive_idle(dut):
    """Known levels on every input, with reset asserted and the clock low."""
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.standby.value = 0
    dut.reg_sel.value = 0
    dut.reg_write.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    for name in FLAG_PORTS:
        getattr(dut, name).value = 0


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

async def run_closed_loop(dut, model, cycles, on_cycle=None):
    """Step the model for cycles input cycles with dll_ctrl in the loop.

    clk rises at the start of every input cycle whose number (model.cycle) is
    a multiple of eight and falls four cycles later, as the divider's top bit
    does on clk_buf, so dll_ctrl samples the flags of the cycle before and
    its new controls are given to the model in the cycle that the edge
    starts. The model holds them until the clk fall, where dll_core captures
    them.
    on_cycle(record) is called after each step and may be a coroutine; a
    true result ends the run early. Returns the list of CycleRecord.

    Each step begins half a step before its clk edge, so inputs that a
    caller changes between steps are never changed on an edge.
    """
    records = []
    for _ in range(cycles):
        await Timer(HALF_CYCLE_PS, unit="ps")
        phase = model.cycle % LOGIC_RATIO
        if phase == 0:
            dut.clk.value = 1
        elif phase == LOGIC_RATIO // 2:
            dut.clk.value = 0
        await Timer(HALF_CYCLE_PS, unit="ps")

        controls = read_controls(dut)
        record = CycleRecord(cycle=model.cycle, controls=controls, flags=None,
                             state=state_name(dut), locked=bool(port_value(dut, "locked")),
                             cal_fail=bool(port_value(dut, "cal_fail")))
        record.flags = model.step(controls)
        drive_flags(dut, record.flags)
        records.append(record)

        if on_cycle is not None:
            stop = on_cycle(record)
            if inspect.isawaitable(stop):
                stop = await stop
            if stop:
                break
    return records


async def run_to_edge(dut, model, on_cycle=None):
    """Step until one rising clk edge has passed; returns the records."""
    steps = (LOGIC_RATIO - model.cycle % LOGIC_RATIO) % LOGIC_RATIO + 1
    return await run_closed_loop(dut, model, steps, on_cycle)


# ----------------------------------------------------------------------------
# Reset and registers
# ----------------------------------------------------------------------------

async def reset(dut, model, logic_cycles=2):
    """Hold rst_n low for logic_cycles clk periods with the loop running.

    rst_n falls and rises between steps, half an input cycle away from any
    clk edge. The model keeps running throughout, as the analog part does on
    the chip. On the first call every input is set to its idle level.
    """
    if not dut.clk.value.is_resolvable:
        drive_idle(dut)
    dut.rst_n.value = 0
    records = await run_closed_loop(dut, model, logic_cycles * LOGIC_RATIO)
    dut.rst_n.value = 1
    return records


async def write_register(dut, model, address, value):
    dut.reg_sel.value = 1
    dut.reg_write.value = 1
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    records = await run_to_edge(dut, model)
    dut.reg_sel.value = 0
    dut.reg_write.value = 0
    return records


async def read_register(dut, model, address):
    """Returns the register's value and the records; the data is valid after one edge."""
    dut.reg_sel.value = 1
    dut.reg_write.value = 0
    dut.reg_addr.value = address
    records = await run_to_edge(dut, model)
    dut.reg_sel.value = 0
    return port_value(dut, "reg_rdata"), records
