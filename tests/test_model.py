# ============================================================================
# test_model.py  -  phase model and block figure files
# ============================================================================

import json
import math
import sys
import tempfile
import unittest
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from dll_model import (Controls, DllModel, TRACK, bandwidth_fraction, bias_weight,  # noqa: E402
                       loop_bandwidths, period_step, searched_band, tracking_model,
                       worst_bandwidth)
from figures import BlockFigures  # noqa: E402

FREQUENCY = 800e6
PERIOD = 1.0 / FREQUENCY


def linear_figures(beta=0.1, slope=2e-9, shortest=0.9e-9, tau=0.0, **changes):
    """Straight delay lines and flat pump currents, so beta = slope * I / C exactly."""
    capacitance = 2.25e-12
    current = beta * capacitance / slope
    delays = {}
    for band in range(4):
        top = shortest * (1 + 0.5 * band)
        delays[band] = [[vc, top + slope * (1.15 - vc)] for vc in (0.55, 0.75, 0.95, 1.15)]
    figures = dict(
        corner="test", vtop=1.15, vbot=0.55, vc_high_trip=1.175, vc_low_trip=0.535,
        delay_table=delays, i_up=[[0.5, current], [1.2, current]],
        i_dn=[[0.5, current], [1.2, current]], t_rst=1e-15, i_leak_hold=0.0,
        i_leak_track=0.0, c_filter=capacitance, tau_bias=tau, window_fraction=0.35,
        early_threshold={band: 0.05 * PERIOD for band in range(4)}, miss_fraction=0.02,
        precharge_slew=0.5e9)
    figures.update(changes)
    return BlockFigures(**figures)


def vc_for(figures, delay, band=0):
    vc = figures.vc_for_delay(delay, band)
    if vc is None:
        # linear tables extend beyond their ends
        table = figures.delay_table[band]
        (v0, d0), (v1, d1) = table[0], table[1]
        vc = v0 + (delay - d0) * (v1 - v0) / (d1 - d0)
    return vc


def run(model, controls, cycles):
    return [model.step(controls) for _ in range(cycles)]


def reciprocal_figures(sensitivity=0.0, scale=1.0e9, offset=0.3, **changes):
    """Delay 1/(scale (vc - offset)), whose reciprocal is a straight line, in
    every band, with a flat slope against the period."""
    table = [[vc, 1.0 / (scale * (vc - offset))] for vc in (0.55, 0.7, 0.85, 1.0, 1.15)]
    slopes = [[0.55, sensitivity], [1.15, sensitivity]]
    return linear_figures(delay_table={band: table for band in range(4)},
                          period_slope={band: slopes for band in range(4)},
                          interpolation="reciprocal", **changes)


class ReciprocalTable(unittest.TestCase):

    def test_delay_between_points(self):
        figures = reciprocal_figures()
        for vc in (0.6, 0.77, 1.08):
            self.assertAlmostEqual(figures.delay(vc, 2) / (1.0 / (1e9 * (vc - 0.3))), 1.0, delta=1e-9)

    def test_slope_between_points(self):
        figures = reciprocal_figures()
        for vc in (0.6, 0.77, 1.08):
            expected = -1.0 / (1e9 * (vc - 0.3) ** 2)
            self.assertAlmostEqual(figures.delay_slope(vc, 1) / expected, 1.0, delta=1e-6)

    def test_curved_reciprocal(self):
        # 1/delay quadratic in Vc: slopes within 2 % between the points
        table = [[vc, 1.0 / (2e9 * (vc - 0.3) ** 2)] for vc in (0.55, 0.7, 0.85, 1.0, 1.15)]
        figures = linear_figures(delay_table={band: table for band in range(4)}, interpolation="reciprocal")
        for vc in (0.63, 0.8, 0.93, 1.1):
            expected = -1.0 / (1e9 * (vc - 0.3) ** 3)
            self.assertAlmostEqual(figures.delay_slope(vc, 0) / expected, 1.0, delta=0.02)

    def test_lock_point_where_delay_is_the_period(self):
        figures = reciprocal_figures(sensitivity=0.2)
        vc = figures.vc_for_delay(PERIOD, 0)
        self.assertAlmostEqual(vc, 0.3 + 1.0 / (1e9 * PERIOD), delta=1e-9)
        self.assertAlmostEqual(figures.delay(vc, 0, PERIOD), PERIOD, delta=1e-18)

    def test_longer_period_longer_delay(self):
        figures = reciprocal_figures(sensitivity=0.2)
        base = figures.delay(0.9, 0)
        self.assertAlmostEqual(figures.delay(0.9, 0, 1.1 * base) - base, 0.02 * base, delta=1e-18)
        self.assertAlmostEqual(figures.delay(0.9, 0, 0.9 * base) - base, -0.02 * base, delta=1e-18)

    def test_period_slope_held_beyond_its_reach(self):
        figures = reciprocal_figures(sensitivity=0.2)
        base = figures.delay(0.9, 0)
        self.assertAlmostEqual(figures.delay(0.9, 0, 3 * base) - base, 0.2 * 0.3 * base, delta=1e-18)

    def test_slope_at_fixed_period(self):
        plain = reciprocal_figures()
        sensitive = reciprocal_figures(sensitivity=0.2)
        vc = plain.vc_for_delay(PERIOD, 0)
        self.assertAlmostEqual(sensitive.delay_slope(vc, 0, PERIOD) / plain.delay_slope(vc, 0), 0.8, delta=1e-9)

    def test_beta_at_fixed_period(self):
        plain = {point["band"]: point["beta"] for point in loop_bandwidths(reciprocal_figures(), FREQUENCY)}
        sensitive = {point["band"]: point["beta"]
                     for point in loop_bandwidths(reciprocal_figures(sensitivity=0.25), FREQUENCY)}
        self.assertTrue(plain)
        for band, beta in plain.items():
            self.assertAlmostEqual(sensitive[band] / beta, 0.75, delta=1e-9)

    def test_bad_period_slope_fails(self):
        with self.assertRaises(ValueError):
            reciprocal_figures(sensitivity=1.0)
        with self.assertRaises(ValueError):
            linear_figures(period_slope={0: [[0.55, 0.1], [1.15, 0.1]]})
        with self.assertRaises(ValueError):
            linear_figures(interpolation="spline")


class PhaseStep(unittest.TestCase):

    def test_period_step_decays_by_one_minus_beta(self):
        for beta in (0.1, 0.2):
            figures = linear_figures(beta=beta)
            errors = period_step(figures, FREQUENCY, 10e-12, cycles=12, band=0)
            self.assertAlmostEqual(errors[0], -10e-12, delta=0.05e-12)
            for earlier, later in zip(errors[:8], errors[1:9]):
                self.assertAlmostEqual(later / earlier, 1 - beta, delta=2e-3)

    def test_period_slope_reaches_the_second_edge(self):
        # The first edge follows a low phase of the old period
        figures = reciprocal_figures(sensitivity=0.2, beta=1e-4)
        errors = period_step(figures, FREQUENCY, 10e-12, cycles=3, band=0)
        self.assertAlmostEqual(errors[0], -10e-12, delta=0.05e-12)
        self.assertAlmostEqual(errors[1], -8e-12, delta=0.05e-12)

    def test_offset_start_decays_towards_lock(self):
        figures = linear_figures(beta=0.1)
        model = tracking_model(figures, FREQUENCY, vc_for(figures, 0.95 * PERIOD), 0, 0.25)
        flags = run(model, TRACK, 6)
        errors = [flag.error for flag in flags]
        # the PFD is released after the first pair has passed
        self.assertAlmostEqual(errors[0], -0.05 * PERIOD, delta=1e-13)
        self.assertAlmostEqual(errors[1], -0.05 * PERIOD, delta=1e-13)
        self.assertAlmostEqual(errors[2] / errors[1], 0.9, delta=2e-3)

    def test_bias_pole_slows_the_first_correction(self):
        fast = linear_figures(beta=0.1)
        slow = linear_figures(beta=0.1, tau=2e-9)
        errors_fast = period_step(fast, FREQUENCY, 10e-12, cycles=6, band=0, start_phase=0.25)
        errors_slow = period_step(slow, FREQUENCY, 10e-12, cycles=6, band=0, start_phase=0.25)
        self.assertLess(abs(errors_fast[2]), abs(errors_slow[2]))


    def test_bias_pole_matches_the_loop_of_the_bandwidth(self):
        # The difference equations behind closed_loop(), stepped by hand
        slope, beta, step = 2e-9, 0.1, 10e-12
        for tau in (2e-9, 5e-9):
            errors = period_step(linear_figures(beta=beta, tau=tau), FREQUENCY, step, cycles=20, band=0)
            pole = math.exp(-PERIOD / tau)
            weight = bias_weight(tau, PERIOD)
            vc = bias = previous = 0.0
            for error in errors:
                vc += beta / slope * previous
                effective = vc + weight * (bias - vc)
                bias = vc + pole * (bias - vc)
                previous = -slope * effective - step
                self.assertAlmostEqual(error, previous, delta=0.05e-12)


class Pfd(unittest.TestCase):

    def open_loop(self, delay_periods):
        figures = linear_figures(beta=0.1, t_rst=100e-12)
        model = tracking_model(figures, FREQUENCY, vc_for(figures, delay_periods * PERIOD), 0, 0.25)
        return figures, model, run(model, TRACK, 4)

    def test_feedback_first_gives_dn(self):
        figures, model, flags = self.open_loop(0.9)
        last = flags[-1]
        self.assertAlmostEqual(last.dn - last.up, -last.error, delta=1e-12)
        self.assertAlmostEqual(last.up, 100e-12, delta=1e-12)
        self.assertLess(last.error, 0)
        self.assertLess(flags[-1].vc, flags[1].vc)

    def test_reference_first_gives_up(self):
        figures, model, flags = self.open_loop(1.1)
        last = flags[-1]
        self.assertAlmostEqual(last.up - last.dn, last.error, delta=1e-12)
        self.assertAlmostEqual(last.dn, 100e-12, delta=1e-12)
        self.assertGreater(last.error, 0)
        self.assertGreater(flags[-1].vc, flags[1].vc)

    def test_clear_holds_both_low(self):
        figures = linear_figures()
        model = DllModel(figures, FREQUENCY, vc0=vc_for(figures, 0.9 * PERIOD), start_phase=0.25)
        controls = replace(TRACK, pfd_clear=True)
        model.preset(controls)
        vc = model.vc
        for flags in run(model, controls, 6):
            self.assertEqual((flags.up, flags.dn), (0.0, 0.0))
        self.assertEqual(model.vc, vc)


class ControlCapture(unittest.TestCase):

    def test_precharge_from_the_fourth_cycle(self):
        figures = linear_figures(precharge_slew=0.2e9)
        model = DllModel(figures, FREQUENCY, vc0=0.55)
        model.preset(Controls(precharge=False))
        flags = run(model, Controls(precharge=False), 3) + run(model, Controls(), 6)
        for index in range(7):
            self.assertEqual(flags[index].vc, 0.55)
        self.assertAlmostEqual(flags[7].vc - 0.55, 0.2e9 * PERIOD, delta=1e-9)
        self.assertAlmostEqual(flags[8].vc - flags[7].vc, 0.2e9 * PERIOD, delta=1e-9)

    def test_line_opens_after_the_latch(self):
        # captured at the rise of cycle 6, passed at its fall, first edge in cycle 7
        figures = linear_figures(shortest=0.5 * PERIOD)
        model = DllModel(figures, FREQUENCY)
        flags = run(model, Controls(band=0), 2) + run(model, Controls(band=0, line_en=True), 7)
        for index in range(7):
            self.assertTrue(math.isnan(flags[index].delay))
        self.assertAlmostEqual(flags[7].delay, 0.5 * PERIOD, delta=1e-15)
        self.assertAlmostEqual(flags[8].delay, 0.5 * PERIOD, delta=1e-15)

    def test_ramp_from_the_capturing_edge(self):
        figures = linear_figures()
        model = DllModel(figures, FREQUENCY, start_phase=0.25)
        model.preset(Controls(precharge=False))
        flags = run(model, Controls(precharge=False), 1) + \
            run(model, Controls(precharge=False, ramp_start=True), 6)
        for index in range(5):
            self.assertEqual(flags[index].dn, 0.0)
        self.assertAlmostEqual(flags[5].dn, PERIOD, delta=1e-15)
        self.assertAlmostEqual(flags[6].dn, PERIOD, delta=1e-15)

    def test_clear_sets_at_once_and_releases_after_capture(self):
        figures = linear_figures(beta=0.01, t_rst=100e-12)
        model = tracking_model(figures, FREQUENCY, vc_for(figures, 0.9 * PERIOD), 0, 0.25)
        before = run(model, TRACK, 4)
        self.assertTrue(all(flags.dn > 0 for flags in before[1:]))

        # one logic cycle of pfd_clear, then captured low at cycle 12
        clear = replace(TRACK, pfd_clear=True)
        flags = run(model, clear, 8) + run(model, TRACK, 8)
        for index in range(13):
            self.assertEqual((flags[index].up, flags[index].dn), (0.0, 0.0))
        self.assertGreater(flags[13].dn, 0.0)
        self.assertGreater(flags[14].dn, 0.0)


class HarmonicLock(unittest.TestCase):

    def settle(self, start_periods):
        figures = linear_figures(beta=0.1, slope=3e-9, shortest=1.0e-9)
        model = DllModel(figures, FREQUENCY, vc0=vc_for(figures, start_periods * PERIOD),
                         start_phase=0.25)
        filling = replace(TRACK, pfd_clear=True)
        model.preset(filling)
        run(model, filling, 4)
        flags = run(model, TRACK, 300)
        return flags[-1]

    def test_start_near_two_periods_locks_on_two(self):
        last = self.settle(1.9)
        self.assertAlmostEqual(last.delay / PERIOD, 2.0, delta=0.02)
        self.assertAlmostEqual(last.error / PERIOD, 1.0, delta=0.02)

    def test_start_near_one_period_locks_on_one(self):
        last = self.settle(0.9)
        self.assertAlmostEqual(last.delay / PERIOD, 1.0, delta=0.02)
        self.assertAlmostEqual(last.error / PERIOD, 0.0, delta=0.02)


class RampAndHandOver(unittest.TestCase):

    def acquire(self, figures, band=0):
        model = DllModel(figures, FREQUENCY, start_phase=0.25)
        reset = Controls(band=band)
        release = replace(reset, line_en=True)
        ramp = replace(TRACK, band=band, ramp_start=True)
        history = run(model, reset, 8) + run(model, release, 8)
        ramping = run(model, ramp, 200)
        return model, history, ramping

    def test_ramp_pulls_vc_down_then_hands_over_inside_window(self):
        figures = linear_figures(beta=0.05, shortest=0.4e-9)
        model, history, ramping = self.acquire(figures)
        self.assertAlmostEqual(history[-1].vc, figures.vtop, delta=1e-6)
        handover = next(index for index, flags in enumerate(ramping) if flags.near)
        self.assertGreater(handover, 6)
        # captured four cycles on, and the ramp holds dn from that rising edge
        self.assertEqual(ramping[3].dn, 0.0)
        for flags in ramping[4:handover]:
            self.assertAlmostEqual(flags.dn, PERIOD, delta=1e-15)
            self.assertEqual(flags.up, 0.0)
        gap = -ramping[handover].error
        self.assertGreater(gap, 0)
        self.assertLess(gap, figures.window_fraction * PERIOD)
        self.assertAlmostEqual(ramping[-1].delay / PERIOD, 1.0, delta=0.02)
        self.assertLess(abs(ramping[-1].error), 0.02 * PERIOD)

    def test_disabled_detector_never_hands_over(self):
        figures = linear_figures(beta=0.05, shortest=0.4e-9)
        model = DllModel(figures, FREQUENCY, start_phase=0.25)
        reset = Controls(band=0, detector_enable=False)
        ramp = replace(TRACK, band=0, ramp_start=True, detector_enable=False)
        run(model, reset, 8)
        run(model, replace(reset, line_en=True), 8)
        self.assertFalse(any(flags.near or flags.early for flags in run(model, ramp, 40)))

    def test_flags_hold_once_the_detector_is_disabled(self):
        figures = linear_figures(beta=0.05, shortest=0.4e-9)
        model, _, ramping = self.acquire(figures)
        self.assertTrue(ramping[-1].near)
        tracking = replace(TRACK, band=0, ramp_start=True, detector_enable=False)
        flags = run(model, tracking, 40)
        self.assertTrue(all(flag.near for flag in flags))
        self.assertLess(abs(flags[-1].error), 0.02 * PERIOD)

    def test_no_hand_over_without_ramp_start(self):
        figures = linear_figures(beta=0.1)
        model = DllModel(figures, FREQUENCY, start_phase=0.25)
        controls = replace(TRACK, precharge=True)
        model.preset(controls)
        self.assertFalse(any(flags.near for flags in run(model, controls, 20)))

    def test_precharge_moves_vc_at_its_slew(self):
        figures = linear_figures(precharge_slew=0.2e9)
        model = DllModel(figures, FREQUENCY, vc0=0.55)
        flags = run(model, Controls(), 3)
        # the first call's controls are the reset ones, applied from the start
        self.assertAlmostEqual(flags[0].vc - 0.55, 0.2e9 * PERIOD, delta=1e-9)
        self.assertAlmostEqual(flags[1].vc - flags[0].vc, 0.2e9 * PERIOD, delta=1e-9)


class BandTest(unittest.TestCase):

    def early_after_opening(self, delay_periods):
        figures = linear_figures(shortest=delay_periods * PERIOD)
        model = DllModel(figures, FREQUENCY, start_phase=0.25)
        closed = Controls(band=0, ramp_start=True)
        opened = replace(closed, line_en=True)
        run(model, closed, 8)
        return run(model, opened, 8)[-1].early

    def test_early_for_a_short_line_and_not_for_a_long_one(self):
        self.assertTrue(self.early_after_opening(0.9))
        self.assertFalse(self.early_after_opening(0.97))
        self.assertFalse(self.early_after_opening(1.1))

    def test_threshold_of_the_band_under_test(self):
        # band 0's first edge leads the ref edge by 50 ps; only its own threshold decides
        figures = linear_figures(shortest=PERIOD - 50e-12)
        for own, other, early in ((40e-12, 60e-12, True), (60e-12, 40e-12, False)):
            thresholds = {band: other for band in range(4)}
            thresholds[0] = own
            model = DllModel(replace(figures, early_threshold=thresholds), FREQUENCY, start_phase=0.25)
            closed = Controls(band=0, ramp_start=True)
            run(model, closed, 8)
            with self.subTest(own=own):
                self.assertEqual(run(model, replace(closed, line_en=True), 8)[-1].early, early)

    def test_searched_band_by_band_threshold(self):
        # band 1's vtop delay is 1.2 ns against 1.25 ns; band 2 is far too slow
        figures = linear_figures(shortest=0.8e-9)
        for threshold, kept in ((40e-12, 1), (60e-12, 0)):
            thresholds = {0: 10e-12, 1: threshold, 2: 10e-12, 3: 10e-12}
            with self.subTest(threshold=threshold):
                self.assertEqual(searched_band(replace(figures, early_threshold=thresholds), FREQUENCY), kept)
        self.assertEqual(searched_band(figures, FREQUENCY, margin=0.05), 0)
        self.assertEqual(searched_band(figures, FREQUENCY, margin=0.03), 1)

    def test_band_test_reads_the_first_edge(self):
        steady = linear_figures(shortest=0.97 * PERIOD)
        first = linear_figures(shortest=0.90 * PERIOD)
        figures = replace(steady, first_delay_table=first.delay_table)
        model = DllModel(figures, FREQUENCY, start_phase=0.25)
        closed = Controls(band=0, ramp_start=True)
        run(model, closed, 8)
        flags = run(model, replace(closed, line_en=True), 8)
        self.assertTrue(flags[-1].early)
        self.assertAlmostEqual(flags[-1].delay, 0.97 * PERIOD, delta=1e-15)


class Monitor(unittest.TestCase):

    def miss_at(self, delay_periods):
        figures = linear_figures(beta=1e-6)
        model = tracking_model(figures, FREQUENCY, vc_for(figures, delay_periods * PERIOD), 0, 0.25)
        return run(model, TRACK, 6)[-1].miss

    def test_miss_outside_window_on_both_sides(self):
        self.assertTrue(self.miss_at(0.97))
        self.assertTrue(self.miss_at(1.03))
        self.assertFalse(self.miss_at(0.99))
        self.assertFalse(self.miss_at(1.01))

    def test_window_trips(self):
        figures = linear_figures()
        model = DllModel(figures, FREQUENCY, vc0=1.2, start_phase=0.25)
        controls = replace(TRACK, pfd_clear=True)
        model.preset(controls)
        flags = run(model, controls, 3)[-1]
        self.assertTrue(flags.vc_high)
        self.assertFalse(flags.vc_low)


class Bandwidth(unittest.TestCase):

    def test_first_order_loop(self):
        # |beta / (z - 1 + beta)| = 1/sqrt(2) at cos(w) = (1 + (1-b)^2 - 2 b^2) / (2 (1-b))
        for beta, expected in ((0.1, 0.016783), (0.2, 0.035663)):
            self.assertAlmostEqual(bandwidth_fraction(beta, 0.0, PERIOD), expected, delta=2e-4)

    def test_bias_pole_adds_peaking_bandwidth(self):
        plain = bandwidth_fraction(0.1, 0.0, PERIOD)
        slow = bandwidth_fraction(0.1, 3e-9, PERIOD)
        self.assertGreater(slow, plain)

    def test_lock_points_give_beta(self):
        figures = linear_figures(beta=0.1)
        points = loop_bandwidths(figures, FREQUENCY)
        self.assertTrue(points)
        for point in points:
            self.assertAlmostEqual(point["beta"], 0.1, delta=1e-9)


class FigureFiles(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "figures.json"
        linear_figures().save(self.path)
        with open(self.path) as handle:
            self.data = json.load(handle)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, data):
        with open(self.path, "w") as handle:
            if isinstance(data, str):
                handle.write(data)
            else:
                json.dump(data, handle)

    def test_round_trip(self):
        figures = BlockFigures.load(self.path)
        self.assertEqual(figures, linear_figures())

    def test_garbled_files_fail(self):
        cases = {
            "missing": {key: value for key, value in self.data.items() if key != "tau_bias"},
            "unknown": dict(self.data, tau_bais=1e-9),
            "text": dict(self.data, c_filter="2 pF"),
            "nan": dict(self.data, t_rst=float("nan")),
            "negative": dict(self.data, c_filter=-1e-12),
            "band": dict(self.data, delay_table={k: v for k, v in self.data["delay_table"].items() if k != "3"}),
            "rising": dict(self.data, delay_table=dict(self.data["delay_table"], **{"0": [[0.55, 1e-9], [1.15, 2e-9]]})),
            "unsorted": dict(self.data, i_up=[[1.2, 1e-4], [0.5, 1e-4]]),
            "short": dict(self.data, i_dn=[[0.5, 1e-4]]),
            "window": dict(self.data, vbot=1.2),
            "one flag": {key: value for key, value in self.data.items() if key != "miss_fraction"},
            "early band": dict(self.data, early_threshold={k: v for k, v in self.data["early_threshold"].items()
                                                           if k != "2"}),
            "early scalar": dict(self.data, early_threshold=0.05),
            "early text": dict(self.data, early_threshold=dict(self.data["early_threshold"], **{"1": "30 ps"})),
            "early period": dict(self.data, early_threshold=dict(self.data["early_threshold"], **{"1": 1.25e-9})),
        }
        for name, data in cases.items():
            with self.subTest(name):
                self.write(data)
                with self.assertRaises(ValueError):
                    BlockFigures.load(self.path)
        for text in ("", "{\"corner\": ", "[1, 2]"):
            with self.subTest(text):
                self.write(text)
                with self.assertRaises(ValueError):
                    BlockFigures.load(self.path)

    def test_step_without_flags(self):
        flags = ("vc_high_trip", "vc_low_trip", "window_fraction", "early_threshold", "miss_fraction")
        self.write({key: value for key, value in self.data.items() if key not in flags})
        figures = BlockFigures.load(self.path)
        self.assertFalse(figures.has_flags)
        self.assertTrue(linear_figures().has_flags)
        with self.assertRaises(ValueError):
            DllModel(figures, FREQUENCY)
        self.assertEqual(period_step(figures, FREQUENCY, 10e-12, cycles=12, band=0),
                         period_step(linear_figures(), FREQUENCY, 10e-12, cycles=12, band=0))

    def test_step_in_one_band(self):
        flags = ("vc_high_trip", "vc_low_trip", "window_fraction", "early_threshold", "miss_fraction")
        data = {key: value for key, value in self.data.items() if key not in flags}
        data["delay_table"] = {"0": self.data["delay_table"]["0"]}
        self.write(data)
        figures = BlockFigures.load(self.path)
        self.assertEqual(sorted(figures.delay_table), [0])
        self.assertEqual(period_step(figures, FREQUENCY, 10e-12, cycles=12, band=0),
                         period_step(linear_figures(), FREQUENCY, 10e-12, cycles=12, band=0))
        with self.assertRaises(KeyError):
            period_step(figures, FREQUENCY, 10e-12, cycles=12, band=1)
        cases = {
            "flags": dict(self.data, delay_table=data["delay_table"]),
            "no band": dict(data, delay_table={}),
            "band 4": dict(data, delay_table={"4": self.data["delay_table"]["0"]}),
            "slopes": dict(data, period_slope={"1": [[0.55, 0.1], [1.15, 0.2]]}),
        }
        for name, case in cases.items():
            with self.subTest(name):
                self.write(case)
                with self.assertRaises(ValueError):
                    BlockFigures.load(self.path)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            BlockFigures.load(Path(self.folder.name) / "absent.json")


if __name__ == "__main__":
    unittest.main()


class Scenarios(unittest.TestCase):
    """Judging of the acquisition and relock runs of the model bench."""

    def setUp(self):
        import scenarios
        self.scenarios = scenarios

    def test_settle_index(self):
        settle = self.scenarios.settle_index
        errors = [0.5, -0.3, 0.1, 0.01, -0.01, 0.0, 0.01]
        self.assertEqual(settle(errors, 0.02, settled_run=4), 3)
        self.assertIsNone(settle(errors, 0.02, settled_run=5))
        self.assertIsNone(settle(errors + [float("nan")], 0.02, settled_run=1))
        self.assertEqual(settle([-0.5, 0.3] + [0.0] * 4, 0.02, settled_run=4), 2)

    def test_harmonic_on_two_periods_only(self):
        harmonic = self.scenarios.is_harmonic
        period = 1.25e-9
        self.assertTrue(harmonic([2.0 * period] * 64, period))
        self.assertFalse(harmonic([1.0 * period] * 64, period))
        self.assertFalse(harmonic([2.0 * period] * 63, period))
        wandering = [period * (1.5 + 0.1 * (index % 2)) for index in range(64)]
        self.assertFalse(harmonic(wandering, period))

    def test_worst_counts_a_run_that_never_settled(self):
        worst = self.scenarios.worst
        self.assertEqual(worst([12, 30, 7], 400), 30)
        self.assertEqual(worst([7, 30, 12], 400), 30)
        self.assertEqual(worst([12, None], 400), 400)

    def test_report(self):
        run = {"frequency": 800e6, "phase": 0.0, "cycles": 100, "harmonic": False, "cal_fail": False,
               "band": 0, "final_delay": 1.25e-9}
        results = {"acquisition": [run], "relock": [{"frequency": 800e6, "phase": 0.0, "cycles": 9,
                                                     "droop": -2e-4}],
                   "acquire_cycles_800": 100, "acquire_cycles_400": 90, "harmonic_locks": 0,
                   "relock_cycles": 9}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "results.json"
            path.write_text(json.dumps(results))
            lines = self.scenarios.report(path)
            self.assertIn("acquire_cycles_800 = 100", lines)
            self.assertIn("relock_cycles = 9", lines)
            self.assertIn("standby_droop_mv = -0.2", lines)
            for broken in ({key: value for key, value in results.items() if key != "relock_cycles"},
                           dict(results, harmonic_locks="none"), dict(results, acquisition=[])):
                path.write_text(json.dumps(broken))
                with self.assertRaises(ValueError):
                    self.scenarios.report(path)
            path.write_text("{")
            with self.assertRaises(ValueError):
                self.scenarios.report(path)


class WorstBandwidth(unittest.TestCase):

    def test_largest_beta_wins(self):
        figures = linear_figures(beta=0.1)
        figures.pump_scale = {0: 1.0, 1: 2.0, 2: 1.0, 3: 1.0}
        worst = worst_bandwidth(figures)
        self.assertEqual(worst["band"], 1)
        self.assertAlmostEqual(worst["beta"], 0.2, delta=1e-9)

    def test_no_lock_point_fails(self):
        figures = linear_figures(shortest=3e-9)
        with self.assertRaises(ValueError):
            worst_bandwidth(figures)
