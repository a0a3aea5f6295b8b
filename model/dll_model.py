# ============================================================================
# dll_model.py  -  per-cycle phase model of the DLL
# ============================================================================

import argparse
import cmath
import heapq
import math
import sys
from collections import deque
from dataclasses import dataclass, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from figures import BlockFigures  # noqa: E402

VC_FLOOR = 0.0
VC_CEILING = 2.0

# dll_core captures the controls on the clk_buf rise at which clk_logic falls,
# four input cycles after the rise that launched them (the divider's count seven).
CAPTURE_DELAY = 4


@dataclass
class Controls:
    band: int = 1
    precharge: bool = True
    line_en: bool = False
    pfd_clear: bool = True
    ramp_start: bool = False
    hold: bool = False
    monitor_clear: bool = True
    detector_enable: bool = True


@dataclass
class Flags:
    near: bool
    early: bool
    miss: bool
    vc_high: bool
    vc_low: bool
    error: float
    delay: float
    vc: float
    up: float
    dn: float


class Edge:
    """One clock edge in flight through the line."""

    def __init__(self, launch, integral, guess, cycle, first):
        self.launch = launch
        self.integral = integral
        self.guess = guess
        self.cycle = cycle
        self.first = first
        self.arrival = None


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

# Event order at equal times
RESET, FEEDBACK, REFERENCE, FALL, EVALUATE, REFERENCE_FALL = range(6)


class DllModel:
    """Edge-driven phase model of dll_core, stepped once per input cycle.

    A call of step() covers one input cycle, from a rising input edge to the
    next. Its controls are the logic's outputs during that cycle. dll_core
    captures them CAPTURE_DELAY cycles later and acts on them from the rising
    edge of that cycle, except line_en, which the latch in front of S0 passes
    at its falling edge. Every step's controls are delayed alike, which is
    exact for the logic's changes on a clk_logic rise. A change under an
    asynchronous reset between two clk edges reaches dll_core at the next
    capturing edge instead. The logic's own pfd_clear sets the PFD's release
    flop at once. The captured pfd_clear lets the PFD go on the next falling
    edge of the reference, half a period from the reference and feedback
    pair, once the set has ended too. The reference edge follows each rising
    input edge that the gate passes by start_phase periods, and the feedback
    edge follows it by the line delay.

    The line delay takes its period slope from the cycle before the edge,
    whose low phase the edge follows through the line, so after a step of
    the input period the first edge keeps the old delay. The block figures
    read the period slope from the second edge after a step, by which the
    delay has settled.

    The error and delay in the flags are those of the last feedback edge to
    arrive: its time less that of the reference edge one period after the
    one that launched it, so a line settled on two periods reads +T. They
    are NaN while the line is closed and empty.

    With flags False the detector, monitor and Vc window flags stay low, so
    the figures may lack them. Only a run whose controls do not follow the
    flags, such as a step in tracking, may do without them.
    """

    def __init__(self, figures, frequency, vc0=None, start_phase=0.0, flags=True):
        if not isinstance(figures, BlockFigures):
            figures = BlockFigures.load(figures)
        if not 0.0 <= start_phase < 1.0:
            raise ValueError(f"start_phase must lie in [0, 1), not {start_phase}")
        if flags and not figures.has_flags:
            raise ValueError(f"figures of {figures.corner} hold no monitor or detector figures, "
                             "which a model with flags needs")
        self.figures = figures
        self.flags = flags
        self.period = 1.0 / frequency
        self.next_period = self.period
        self.low_period = self.period
        self.ref_offset = start_phase * self.period
        self.time = 0.0
        self.now = 0.0
        self.cycle = 0

        # Analog state
        self.vc = figures.vtop if vc0 is None else float(vc0)
        self.bias = self.vc
        self.integral = 0.0

        # Controls as dll_core sees them
        self.preset(Controls())
        self.band = self.captured[0].band
        self.precharge = True
        self.hold = False
        self.monitor_clear = True
        self.detector_enable = True
        self.enable = False
        self.pfd_clear = True
        self.clear_set = True
        self.clear_captured = True
        self.start = False

        # PFD
        self.up = False
        self.dn = False
        self.reset_at = None
        self.reset_token = 0
        self.pfd_was_held = True

        # Detector
        self.armed = False
        self.decided = False
        self.near = False
        self.early = False
        self.busy = False
        self.ramp = False
        self.last_feedback = None
        self.last_sample = -math.inf

        # Lock monitor
        self.one_sided_since = None
        self.hit = False
        self.miss = False
        self.vc_high = False
        self.vc_low = False

        self.queue = []
        self.sequence = 0
        self.in_flight = 0
        self.launched = False
        self.launched_before = False
        self.up_time = 0.0
        self.dn_time = 0.0
        self.error = math.nan
        self.delay = math.nan

    # ------------------------------------------------------------------------
    # Public interface
    # ------------------------------------------------------------------------

    def step(self, controls):
        start = self.time
        self.low_period = self.period
        self.period = self.next_period
        end = start + self.period
        given = replace(controls)
        if int(given.band) not in (0, 1, 2, 3):
            raise ValueError(f"band must be 0 to 3, not {given.band}")
        self.captured.append(given)
        applied = self.captured.popleft()

        self.up_time = 0.0
        self.dn_time = 0.0

        # Asynchronous set of the release flop
        # The set is taken from the start of the cycle, although the logic's
        # output settles about 0.8 ns after clk_logic.
        self.clear_set = bool(given.pfd_clear)
        if self.clear_set and not self.pfd_clear:
            self.pfd_clear = True
            self._update_pfd_hold()

        # Capturing edge
        self.band = int(applied.band)
        self.precharge = bool(applied.precharge)
        self.hold = bool(applied.hold)
        self.monitor_clear = bool(applied.monitor_clear)
        if bool(applied.detector_enable) != self.detector_enable:
            self.detector_enable = bool(applied.detector_enable)
            self._update_detector_outputs()
        self.clear_captured = bool(applied.pfd_clear)
        if self.monitor_clear:
            self.miss = False
            self.hit = self._one_sided_long(start)
        self._set_start(bool(applied.ramp_start))

        self.launched_before = self.launched
        self.launched = self.enable
        if self.enable:
            self._push(start + self.ref_offset, REFERENCE, self.period)
        self._push(start + 0.5 * self.period, FALL, applied)

        while self.queue and self.queue[0][0] < end:
            time, kind, _, payload = heapq.heappop(self.queue)
            self._advance(time)
            self._handle(kind, payload)
        self._advance(end)
        if self.in_flight == 0 and not self.enable:
            self.error = self.delay = math.nan

        self.time = end
        self.cycle += 1
        return Flags(near=self.near, early=self.early, miss=self.miss,
                     vc_high=self.vc_high, vc_low=self.vc_low,
                     error=self.error, delay=self.delay, vc=self.vc,
                     up=self.up_time, dn=self.dn_time)

    def set_period(self, period):
        """Input period from the next call on."""
        self.next_period = period

    def preset(self, controls):
        """Controls already captured, so they apply from the next call on."""
        self.captured = deque(replace(controls) for _ in range(CAPTURE_DELAY))

    # ------------------------------------------------------------------------
    # Events
    # ------------------------------------------------------------------------

    def _push(self, time, kind, payload=None):
        self.sequence += 1
        heapq.heappush(self.queue, (time, kind, self.sequence, payload))

    def _handle(self, kind, payload):
        if kind == REFERENCE:
            self._reference(payload)
        elif kind == EVALUATE:
            self._evaluate(payload)
        elif kind == FEEDBACK:
            self._feedback(payload)
        elif kind == RESET:
            if payload == self.reset_token and self.reset_at is not None:
                self.reset_at = None
                self._set_pfd(False, False)
        elif kind == FALL:
            self._fall(payload)
        elif kind == REFERENCE_FALL:
            self._release_edge()

    def _fall(self, applied):
        # The enable latch is transparent while the clock is low.
        self.enable = bool(applied.line_en)

    def _release_edge(self):
        clear = self.clear_captured or self.clear_set
        if clear != self.pfd_clear:
            self.pfd_clear = clear
            self._update_pfd_hold()

    def _set_start(self, start):
        if start and not self.start:
            self.last_sample = max(self.last_sample, self.now)
        if not start:
            self.armed = self.decided = self.near = self.early = False
        self.start = start
        self._update_detector_outputs()

    def _reference(self, cycle):
        now = self.now
        guess = self.figures.delay(self._bias_estimate(), self.band, self.low_period)
        first = self.in_flight == 0 and not self.launched_before
        edge = Edge(now, self.integral, guess, cycle, first)
        self.in_flight += 1
        self._push(now + 0.5 * guess, EVALUATE, edge)
        self._push(now + 0.5 * self.period, REFERENCE_FALL)

        # Monitor flops sample before anything else moves
        self._check_monitor(now)
        if not self.monitor_clear:
            self.miss = self.hit
        if self.flags:
            self.vc_high = self.vc > self.figures.vc_high_trip
            self.vc_low = self.vc < self.figures.vc_low_trip

        self._pfd_edge(reference=True)
        self._sample_detector(now)

    def _evaluate(self, edge):
        tau = self.figures.tau(self.band)
        span = edge.guess
        remaining = edge.launch + span - self.now
        known = self.integral - edge.integral
        projected = self.vc * remaining
        if tau > 0:
            projected += (self.bias - self.vc) * tau * (1.0 - math.exp(-remaining / tau))
        effective = (known + projected) / span
        if edge.first:
            delay = self.figures.first_delay(effective, self.band)
        else:
            delay = self.figures.delay(effective, self.band, self.low_period)
        edge.arrival = max(edge.launch + delay, self.now)
        self._push(edge.arrival, FEEDBACK, edge)

    def _feedback(self, edge):
        self.in_flight -= 1
        self.delay = edge.arrival - edge.launch
        self.error = edge.arrival - (edge.launch + edge.cycle)
        self.last_feedback = self.now
        self._pfd_edge(reference=False)

    # ------------------------------------------------------------------------
    # Phase detector
    # ------------------------------------------------------------------------

    def _pfd_held(self):
        return self.pfd_clear or self.busy or self.ramp

    def _pfd_edge(self, reference):
        if self._pfd_held() or self.reset_at is not None:
            return
        if reference:
            self._set_pfd(True, self.dn)
        else:
            self._set_pfd(self.up, True)
        if self.up and self.dn:
            self.reset_token += 1
            self.reset_at = self.now + self.figures.t_rst
            self._push(self.reset_at, RESET, self.reset_token)

    def _set_pfd(self, up, dn):
        now = self.now
        self._check_monitor(now)
        self.up, self.dn = up, dn
        if up != dn:
            if self.one_sided_since is None:
                self.one_sided_since = now
        else:
            self.one_sided_since = None

    def _update_pfd_hold(self):
        held = self._pfd_held()
        if held:
            self.reset_token += 1
            self.reset_at = None
            self._set_pfd(False, self.ramp)
        elif self.pfd_was_held:
            self._set_pfd(False, False)
        self.pfd_was_held = held

    # ------------------------------------------------------------------------
    # Fast-lock detector
    # ------------------------------------------------------------------------

    def _sample_detector(self, now):
        # A disabled detector's sample chain stands still and its flags hold.
        if not self.start or not self.flags or not self.detector_enable:
            return
        valid = self.last_feedback is not None and self.last_feedback > self.last_sample
        gap = now - self.last_feedback if valid else math.inf
        short = valid and gap < self.figures.window_fraction * self.period
        long = valid and gap > self.figures.early_threshold[self.band]
        near = self.near or (self.armed and short)
        early = self.early if self.decided else (self.armed and long)
        self.decided = self.armed
        self.armed = True
        self.near, self.early = near, early
        self.last_sample = now
        self._update_detector_outputs()

    def _update_detector_outputs(self):
        busy = self.start and not self.near and self.detector_enable
        if busy != self.busy or busy != self.ramp:
            self.busy = self.ramp = busy
        self._update_pfd_hold()

    # ------------------------------------------------------------------------
    # Lock monitor
    # ------------------------------------------------------------------------

    def _one_sided_long(self, now):
        return (self.flags and self.one_sided_since is not None
                and now - self.one_sided_since > self.figures.miss_fraction * self.period)

    def _check_monitor(self, now):
        if self.monitor_clear:
            self.hit = self._one_sided_long(now)
        elif self._one_sided_long(now):
            self.hit = True

    # ------------------------------------------------------------------------
    # Pump, filter and bias
    # ------------------------------------------------------------------------

    def _bias_estimate(self):
        tau = self.figures.tau(self.band)
        if tau <= 0:
            return self.vc
        ratio = tau / self.period * (1.0 - math.exp(-self.period / tau))
        return self.vc + ratio * (self.bias - self.vc)

    def _slope(self):
        figures = self.figures
        if self.hold:
            return figures.i_leak_hold / figures.c_filter
        current = figures.i_leak_track
        if self.up:
            current += figures.current_up(self.vc, self.band)
        if self.dn:
            current -= figures.current_dn(self.vc, self.band)
        return current / figures.c_filter

    def _advance(self, until):
        limit = self.period / 16
        while self.now < until:
            span = min(until - self.now, limit)
            if not self.hold and not self.precharge:
                if self.up:
                    self.up_time += span
                if self.dn:
                    self.dn_time += span
            if self.precharge:
                self._precharge(span)
            else:
                self._ramp_segment(span, self._slope())
            self.now += span

    def _precharge(self, span):
        target = self.figures.vtop
        slew = self.figures.precharge_slew
        gap = target - self.vc
        reach = abs(gap) / slew
        if reach >= span:
            self._ramp_segment(span, math.copysign(slew, gap))
        else:
            self._ramp_segment(reach, math.copysign(slew, gap))
            self.vc = target
            self._ramp_segment(span - reach, 0.0)

    def _ramp_segment(self, span, slope):
        """Vc moves linearly over span; the bias follows through its pole."""
        if span <= 0:
            return
        v0 = self.vc
        tau = self.figures.tau(self.band)
        if tau > 0:
            decay = math.exp(-span / tau)
            offset = self.bias - v0 + slope * tau
            self.integral += v0 * span + slope * (0.5 * span * span - tau * span) + offset * tau * (1 - decay)
            self.bias = v0 + slope * (span - tau) + offset * decay
        else:
            self.integral += v0 * span + 0.5 * slope * span * span
            self.bias = v0 + slope * span
        self.vc = min(max(v0 + slope * span, VC_FLOOR), VC_CEILING)
        if tau <= 0:
            self.bias = self.vc


# ----------------------------------------------------------------------------
# Loop gain and bandwidth
# ----------------------------------------------------------------------------

def bias_weight(tau, period):
    """Share of the bias state left in the delay an edge sees over one transit."""
    if tau <= 0:
        return 0.0
    return tau / period * (1.0 - math.exp(-period / tau))


def closed_loop(beta, tau, period, omega):
    """Closed-loop gain from the input period to the line delay at omega (rad a cycle)."""
    z = cmath.exp(1j * omega)
    pole = math.exp(-period / tau) if tau > 0 else 0.0
    weight = bias_weight(tau, period)
    bias = ((1 - weight) * (z - pole) + weight * (1 - pole)) / (z - pole)
    open_loop = beta * bias / (z - 1)
    return open_loop / (1 + open_loop)


def bandwidth_fraction(beta, tau, period, points=20000):
    """-3 dB bandwidth of the closed loop as a share of the input frequency."""
    limit = 1 / math.sqrt(2)
    for index in range(1, points + 1):
        omega = math.pi * index / points
        if abs(closed_loop(beta, tau, period, omega)) < limit:
            previous = math.pi * (index - 1) / points
            return 0.5 * (previous + omega) / (2 * math.pi)
    return 0.5


def lock_point(figures, frequency, band):
    """Vc, Kdl (dD/dVc), mean pump current and beta where the band's delay is one period."""
    period = 1.0 / frequency
    vc = figures.vc_for_delay(period, band)
    if vc is None:
        return None
    slope = figures.delay_slope(vc, band, period)
    current = 0.5 * (figures.current_up(vc, band) + figures.current_dn(vc, band))
    beta = abs(slope) * current / figures.c_filter
    return {"band": band, "vc": vc, "kdl": slope, "icp": current, "beta": beta}


def loop_bandwidths(figures, frequency):
    """Bandwidth share at the lock point of every band that holds one period."""
    period = 1.0 / frequency
    results = []
    for band in (0, 1, 2, 3):
        point = lock_point(figures, frequency, band)
        if point is None:
            continue
        point["bandwidth"] = bandwidth_fraction(point["beta"], figures.tau(band), period)
        results.append(point)
    return results


def worst_bandwidth(figures, low=400e6, high=800e6, steps=16):
    """Largest bandwidth share over the band lock points from low to high."""
    worst = None
    for index in range(steps + 1):
        frequency = low + (high - low) * index / steps
        for point in loop_bandwidths(figures, frequency):
            point["frequency"] = frequency
            if worst is None or point["bandwidth"] > worst["bandwidth"]:
                worst = point
    if worst is None:
        raise ValueError(f"no band holds a lock point from {low / 1e6:.0f} to {high / 1e6:.0f} MHz")
    return worst


def searched_band(figures, frequency, margin=None):
    """Band that band search keeps: the slowest whose vtop delay leads.

    It must lead by the detector's early threshold of its band, or by margin
    times the period where a margin is given.
    """
    period = 1.0 / frequency
    chosen = None
    for band in (0, 1, 2, 3):
        lead = figures.early_threshold[band] if margin is None else margin * period
        if figures.delay(figures.vtop, band) <= period - lead:
            chosen = band
    return chosen


# ----------------------------------------------------------------------------
# Step of the input period
# ----------------------------------------------------------------------------

TRACK = Controls(band=0, precharge=False, line_en=True, pfd_clear=False,
                 ramp_start=False, hold=False, monitor_clear=False)


def tracking_model(figures, frequency, vc0, band, start_phase=0.0, fill=4, flags=True):
    """Model with the line open and full and the PFD just released."""
    model = DllModel(figures, frequency, vc0=vc0, start_phase=start_phase, flags=flags)
    filling = replace(TRACK, band=band, pfd_clear=True)
    model.preset(filling)
    for _ in range(fill):
        model.step(filling)
    model.preset(replace(TRACK, band=band))
    return model


def period_step(figures, frequency, step, cycles=80, band=None, settle=300, start_phase=0.25):
    """Per-cycle phase error after the input period steps by step seconds from lock.

    The model starts at the band's lock point with the line open and the PFD
    free, tracks for settle cycles, then the period changes. Entry k is the
    error of the k-th feedback edge launched at the new period. With the
    reference edge a quarter period into the cycle, each feedback edge
    arrives in the cycle after its launch while the error is under a quarter
    period, so entry k is read in the (k + 1)-th cycle after the change.
    Without a band, the one that band search keeps with the planned early
    margin of 5 % of the period is taken. The controls stay in tracking, so
    the flags are left out and the figures need not hold them.
    """
    if not isinstance(figures, BlockFigures):
        figures = BlockFigures.load(figures)
    if band is None:
        band = searched_band(figures, frequency, margin=0.05)
        if band is None:
            raise ValueError(f"no band is early by 5 % at {frequency / 1e6:.0f} MHz")
    point = lock_point(figures, frequency, band)
    if point is None:
        raise ValueError(f"band {band} holds no lock point at {frequency / 1e6:.0f} MHz")
    controls = replace(TRACK, band=band)
    model = tracking_model(figures, frequency, point["vc"], band, start_phase, flags=False)
    for _ in range(settle):
        model.step(controls)
    model.set_period(1.0 / frequency + step)
    return [model.step(controls).error for _ in range(cycles + 1)][1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase model runs at one corner's block figures")
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("step", help="per-cycle error after a step of the input period")
    step.add_argument("figures")
    step.add_argument("--frequency", type=float, default=800e6)
    step.add_argument("--step", type=float, default=10e-12, help="period step in seconds")
    step.add_argument("--cycles", type=int, default=80)
    step.add_argument("--band", type=int)
    bandwidth = commands.add_parser("bandwidth", help="bandwidth at each lock point")
    bandwidth.add_argument("figures")
    bandwidth.add_argument("--frequency", type=float, default=800e6)
    worst = commands.add_parser("worst-bandwidth", help="largest bandwidth from 400 to 800 MHz")
    worst.add_argument("figures")
    arguments = parser.parse_args(argv)

    figures = BlockFigures.load(arguments.figures)
    if arguments.command == "worst-bandwidth":
        print("bandwidth taken over every band at every input frequency from 400 to 800 MHz in steps of "
              "25 MHz where the band holds one period between vbot and vtop, because the logic can step "
              "a band on vc_low or vc_high; beta uses the line gain at a fixed period")
        for frequency in (400e6, 800e6):
            for point in loop_bandwidths(figures, frequency):
                print(f"lock point {frequency / 1e6:.0f} MHz, band {point['band']}: vc {point['vc']:.4f} V, "
                      f"kdl {point['kdl'] * 1e9:.3f} ns/V, icp {point['icp'] * 1e6:.1f} uA, "
                      f"beta {point['beta']:.4f}, bandwidth {100 * point['bandwidth']:.3f} %")
        point = worst_bandwidth(figures)
        print(f"worst lock point {point['frequency'] / 1e6:.0f} MHz, band {point['band']}: "
              f"vc {point['vc']:.4f} V, kdl {point['kdl'] * 1e9:.3f} ns/V, beta {point['beta']:.4f}")
        print(f"bandwidth_pct = {100 * point['bandwidth']:.6g}")
    elif arguments.command == "step":
        errors = period_step(figures, arguments.frequency, arguments.step,
                             arguments.cycles, arguments.band)
        for cycle, error in enumerate(errors):
            print(f"{cycle} {error:.6e}")
    else:
        for point in loop_bandwidths(figures, arguments.frequency):
            print(f"band {point['band']} vc {point['vc']:.4f} beta {point['beta']:.4f} "
                  f"bandwidth_pct {100 * point['bandwidth']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
