import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(period, stop, delay=0.0, high=1.2, step=1e-12, edge=40e-12):
    """Trapezoidal clock sampled every step, first rising edge centred at delay."""
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay + edge / 2, period)
    value = np.clip(phase / edge, 0, 1) * high
    falling = phase - period / 2
    value = np.where(falling > 0, np.clip(1 - falling / edge, 0, 1) * high, value)
    return time, value


def clock(period, duty, stop, delay=0.0, high=1.2, step=1e-12, edge=40e-12):
    """Trapezoidal clock whose high time at mid-level is duty x period, first rising edge centred at delay."""
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay + edge / 2, period)
    fall = duty * period
    value = np.where(phase < edge, phase / edge, 1.0)
    value = np.where(phase >= fall, np.clip(1 - (phase - fall) / edge, 0, 1), value)
    return time, value * high


class Edges(unittest.TestCase):

    def test_interpolated_crossing(self):
        time = np.array([0.0, 1e-9, 2e-9, 3e-9])
        value = np.array([0.0, 0.0, 1.2, 1.2])
        edges = measure.rising_edges(time, value, 0.6)
        self.assertEqual(edges.size, 1)
        self.assertAlmostEqual(edges[0], 1.5e-9, delta=1e-15)

    def test_falling_edge_is_not_rising(self):
        time = np.array([0.0, 1e-9, 2e-9, 3e-9])
        value = np.array([1.2, 1.2, 0.0, 0.0])
        self.assertEqual(measure.rising_edges(time, value, 0.6).size, 0)

    def test_clock_edges_and_period(self):
        time, value = square(1e-9, 10.5e-9, delay=0.3e-9)
        edges = measure.rising_edges(time, value, 0.6)
        self.assertEqual(edges.size, 11)
        self.assertAlmostEqual(edges[0], 0.3e-9, delta=1e-13)
        self.assertAlmostEqual(np.mean(np.diff(edges)), 1e-9, delta=1e-14)

    def test_unequal_vectors_fail(self):
        with self.assertRaises(measure.MeasurementError):
            measure.rising_edges([0, 1, 2], [0, 1], 0.5)


class Phase(unittest.TestCase):

    def test_fb_lagging_is_positive(self):
        ref = np.arange(40) * 8e-9
        fb = ref + 30e-12
        self.assertAlmostEqual(measure.phase_offset(ref, fb), 30e-12, delta=1e-16)

    def test_fb_leading_is_negative(self):
        ref = np.arange(40) * 8e-9
        fb = ref - 45e-12
        self.assertAlmostEqual(measure.phase_offset(ref, fb), -45e-12, delta=1e-16)

    def test_only_last_thirty_count(self):
        ref = np.arange(60) * 8e-9
        fb = ref + np.where(np.arange(60) < 30, 1e-9, 10e-12)
        self.assertAlmostEqual(measure.phase_offset(ref, fb), 10e-12, delta=1e-16)

    def test_too_few_edges_fail(self):
        with self.assertRaises(measure.MeasurementError):
            measure.phase_offset(np.arange(10) * 8e-9, np.arange(10) * 8e-9)

    def test_half_windows_see_the_tail(self):
        ref = np.arange(100) * 8e-9
        fb = ref + np.where(np.arange(100) < 85, -20e-12, -12e-12)
        self.assertAlmostEqual(measure.mean_phase_error(ref[70:85], fb), -20e-12, delta=1e-16)
        self.assertAlmostEqual(measure.mean_phase_error(ref[85:100], fb), -12e-12, delta=1e-16)

    def test_empty_half_window_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.mean_phase_error(np.array([]), np.arange(10) * 8e-9)


class PeakPhaseError(unittest.TestCase):

    def test_known_sequence(self):
        ref = 10e-9 + np.arange(6) * 8e-9
        errors = np.array([0.0, 150e-12, 320e-12, -60e-12, 20e-12, 5e-12])
        self.assertAlmostEqual(measure.peak_phase_error(ref, ref + errors), 320e-12, delta=1e-18)

    def test_sign_flip(self):
        ref = 10e-9 + np.arange(6) * 8e-9
        errors = np.array([0.0, -150e-12, -320e-12, 60e-12, -20e-12, 5e-12])
        self.assertAlmostEqual(measure.peak_phase_error(ref, ref + errors), 320e-12, delta=1e-18)
        self.assertAlmostEqual(measure.peak_phase_error(ref, ref - errors), 320e-12, delta=1e-18)

    def test_empty_input_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.peak_phase_error(np.array([]), np.arange(10) * 8e-9)
        with self.assertRaises(measure.MeasurementError):
            measure.peak_phase_error(np.arange(10) * 8e-9, np.array([]))


class Settling(unittest.TestCase):

    ref_period = 8e-9

    def run_case(self, errors):
        ref = 10e-9 + np.arange(errors.size) * self.ref_period
        return measure.settle_cycles(ref, ref + errors, self.ref_period)

    def test_decaying_phase_error(self):
        # 2 ns falling by 10% a cycle reaches 100 ps after 29 cycles, and the
        # divided period is within 0.5% (40 ps) well before that
        errors = 2e-9 * 0.9 ** np.arange(100)
        self.assertEqual(self.run_case(errors), 29)

    def test_late_disturbance_moves_settling(self):
        # cycle 60 misses on phase and cycle 61 on its shortened divided period
        errors = np.zeros(100)
        errors[60] = 150e-12
        self.assertEqual(self.run_case(errors), 62)

    def test_disturbance_order(self):
        early = np.zeros(100)
        early[20] = 150e-12
        late = np.zeros(100)
        late[70] = 150e-12
        self.assertEqual(self.run_case(early), 22)
        self.assertEqual(self.run_case(late), 72)

    def test_frequency_alone_can_fail(self):
        # fb stays within 100 ps but alternates by 60 ps, a 0.75% period error;
        # the period into cycle 80 is 30 ps long, 0.375%, and passes
        errors = np.where(np.arange(100) % 2 == 0, 30e-12, -30e-12)
        errors[80:] = 0
        self.assertEqual(self.run_case(errors), 80)

    def test_unsettled_end_gives_none(self):
        errors = np.zeros(100)
        errors[-1] = 200e-12
        self.assertIsNone(self.run_case(errors))

    def test_no_edges_fail(self):
        with self.assertRaises(measure.MeasurementError):
            measure.settle_cycles(np.array([1e-9]), np.array([]), self.ref_period)


class PeriodAndFrequency(unittest.TestCase):

    def test_deviation_both_orders(self):
        base = np.full(20, 1e-9)
        long_first = base.copy()
        long_first[3] = 1.01e-9
        long_first[12] = 0.995e-9
        short_first = base.copy()
        short_first[3] = 0.995e-9
        short_first[12] = 1.01e-9
        for periods in (long_first, short_first):
            edges = np.concatenate(([0.0], np.cumsum(periods)))
            mean = np.mean(periods)
            expected = (1.01e-9 - mean) / mean * 100
            self.assertAlmostEqual(measure.period_deviation(edges, 0, 1), expected, delta=1e-9)

    def test_deviation_of_clean_clock_is_zero(self):
        edges = np.arange(50) * 1e-9
        self.assertAlmostEqual(measure.period_deviation(edges, 0, 1), 0.0, delta=1e-9)

    def test_frequency_error_sign(self):
        fast = np.arange(50) * 0.99e-9
        slow = np.arange(50) * 1.01e-9
        self.assertAlmostEqual(measure.frequency_error(fast, 0, 1, 1e9), (1 / 0.99 - 1) * 100, delta=1e-6)
        self.assertAlmostEqual(measure.frequency_error(slow, 0, 1, 1e9), (1 / 1.01 - 1) * 100, delta=1e-6)

    def test_window_is_respected(self):
        edges = np.concatenate((np.arange(10) * 2e-9, 20e-9 + np.arange(1, 30) * 1e-9))
        self.assertAlmostEqual(measure.frequency_error(edges, 20e-9, 60e-9, 1e9), 0.0, delta=1e-6)

    def test_empty_window_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.period_deviation(np.arange(10) * 1e-9, 20e-9, 30e-9)


class Power(unittest.TestCase):

    def test_constant_current(self):
        time = np.linspace(0, 10e-9, 101)
        current = np.full(time.size, 1e-3)
        self.assertAlmostEqual(measure.mean_power(time, current, 1.2, 2e-9, 8e-9), 1.2e-3, delta=1e-12)

    def test_window_of_a_step(self):
        # 1 mA before 5 ns and 3 mA after: the window 4..8 ns averages 2.5 mA
        time = np.array([0, 5e-9, 5e-9 + 1e-15, 10e-9])
        current = np.array([1e-3, 1e-3, 3e-3, 3e-3])
        self.assertAlmostEqual(measure.mean_power(time, current, 1.0, 4e-9, 8e-9), 2.5e-3, delta=1e-9)

    def test_window_outside_run_fails(self):
        time = np.linspace(0, 10e-9, 11)
        with self.assertRaises(measure.MeasurementError):
            measure.mean_power(time, np.ones(11), 1.2, 5e-9, 12e-9)


class Lock(unittest.TestCase):

    def test_rise_edge(self):
        ref = np.arange(1, 40) * 8e-9
        time = np.array([0, 150e-9, 150.1e-9, 400e-9])
        lock = np.array([0, 0, 1.2, 1.2])
        # reference edges at 8..144 ns come before the rise: 18 of them
        self.assertEqual(measure.lock_rise_edge(ref, time, lock, 0.9), 18)

    def test_unknown_level_is_not_lock(self):
        ref = np.arange(1, 40) * 8e-9
        time = np.array([0, 150e-9, 150.1e-9, 400e-9])
        lock = np.array([0, 0, 0.6, 0.6])
        self.assertIsNone(measure.lock_rise_edge(ref, time, lock, 0.9))


class LogicEvents(unittest.TestCase):

    def test_square_wave_crossings(self):
        time, value = square(1e-9, 3e-9, delay=0.5e-9)
        initial, events = measure.logic_events(time, [value], 0.6)
        self.assertEqual(initial, [0])
        times = [when for when, _ in events]
        levels = [levels[0] for _, levels in events]
        # rising edges centred at 0.5, 1.5 and 2.5 ns, falling edges half a period later
        np.testing.assert_allclose(times, [0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9, 2.5e-9], atol=1e-13)
        self.assertEqual(levels, [1, 0, 1, 0, 1])

    def test_order_of_two_signals_either_way(self):
        time = np.array([0.0, 1e-9, 2e-9, 3e-9])
        first = np.array([0.0, 1.2, 1.2, 1.2])    # rises at 0.5 ns
        second = np.array([0.0, 0.0, 1.2, 1.2])   # rises at 1.5 ns
        for signals, expected in (([first, second], [[1, 0], [1, 1]]),
                                  ([second, first], [[0, 1], [1, 1]])):
            _, events = measure.logic_events(time, signals, 0.6)
            np.testing.assert_allclose([when for when, _ in events], [0.5e-9, 1.5e-9])
            self.assertEqual([levels for _, levels in events], expected)

    def test_starting_high_then_falling(self):
        time = np.array([0.0, 1e-9, 2e-9])
        value = np.array([1.2, 1.2, 0.0])
        initial, events = measure.logic_events(time, [value], 0.6)
        self.assertEqual(initial, [1])
        self.assertEqual(len(events), 1)
        self.assertAlmostEqual(events[0][0], 1.5e-9)
        self.assertEqual(events[0][1], [0])

    def test_unequal_vectors_fail(self):
        with self.assertRaises(measure.MeasurementError):
            measure.logic_events([0, 1e-9, 2e-9], [[0, 1.2]], 0.6)

    def test_no_signal_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.logic_events([0, 1e-9], [], 0.6)

    def test_value_not_finite_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.logic_events([0, 1e-9, 2e-9], [[0, float("nan"), 1.2]], 0.6)


class Preset(unittest.TestCase):

    def test_root_in_either_order(self):
        points = [(0.4, 0.8e9), (0.6, 1.0e9), (0.8, 1.2e9)]
        self.assertAlmostEqual(measure.interpolate_root(points, 0.98e9), 0.58, delta=1e-9)
        self.assertAlmostEqual(measure.interpolate_root(points[::-1], 0.98e9), 0.58, delta=1e-9)

    def test_target_out_of_range_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.interpolate_root([(0.4, 0.8e9), (0.8, 1.2e9)], 1.3e9)

    def test_falling_curve_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.interpolate_root([(0.4, 1.2e9), (0.8, 0.8e9)], 1.0e9)


class DutyAndRatio(unittest.TestCase):

    def test_falling_edge_interpolated(self):
        time = np.array([0.0, 1e-9, 2e-9, 3e-9])
        value = np.array([1.2, 1.2, 0.0, 0.0])
        edges = measure.falling_edges(time, value, 0.3)
        self.assertEqual(edges.size, 1)
        self.assertAlmostEqual(edges[0], 1.75e-9, delta=1e-15)

    def test_known_duty(self):
        time, value = clock(0.8e-9, 0.4, 12e-9, delay=0.25e-9)
        self.assertAlmostEqual(measure.duty_cycle(time, value, 0.6, 1e-9, 11e-9), 40.0, delta=0.1)

    def test_edges_not_swapped(self):
        time, value = clock(0.8e-9, 0.6, 12e-9, delay=0.25e-9)
        self.assertAlmostEqual(measure.duty_cycle(time, value, 0.6, 1e-9, 11e-9), 60.0, delta=0.1)
        self.assertAlmostEqual(measure.duty_cycle(time, 1.2 - value, 0.6, 1e-9, 11e-9), 40.0, delta=0.1)

    def test_window_is_respected(self):
        first_time, first = clock(0.8e-9, 0.4, 10e-9, delay=0.25e-9)
        second_time, second = clock(0.8e-9, 0.55, 10e-9, delay=0.25e-9)
        time = np.concatenate((first_time, second_time + 10e-9))
        value = np.concatenate((first, second))
        self.assertAlmostEqual(measure.duty_cycle(time, value, 0.6, 0, 9.9e-9), 40.0, delta=0.1)
        self.assertAlmostEqual(measure.duty_cycle(time, value, 0.6, 10.1e-9, 20e-9), 55.0, delta=0.1)

    def test_one_rising_edge_fails(self):
        time, value = clock(0.8e-9, 0.4, 12e-9, delay=0.25e-9)
        with self.assertRaises(measure.MeasurementError):
            measure.duty_cycle(time, value, 0.6, 1e-9, 1.5e-9)

    def test_window_starting_while_high(self):
        time, value = clock(0.8e-9, 0.4, 12e-9, delay=0.25e-9)
        self.assertAlmostEqual(measure.duty_cycle(time, value, 0.6, 1.1e-9, 11.3e-9), 40.0, delta=0.1)

    def test_divide_by_eight_gives_one(self):
        clk = 0.3e-9 + np.arange(200) * 0.8e-9
        self.assertAlmostEqual(measure.divided_ratio(clk, clk[::8] + 50e-12, 10e-9, 150e-9, 8), 1.0, delta=1e-9)

    def test_divide_by_four_and_sixteen(self):
        clk = 0.3e-9 + np.arange(200) * 0.8e-9
        self.assertAlmostEqual(measure.divided_ratio(clk, clk[::4], 10e-9, 150e-9, 8), 2.0, delta=1e-9)
        self.assertAlmostEqual(measure.divided_ratio(clk, clk[::16], 10e-9, 150e-9, 8), 0.5, delta=1e-9)

    def test_ratio_from_waveforms(self):
        time, clk = clock(0.8e-9, 0.5, 40e-9, delay=0.2e-9)
        _, fb = clock(6.4e-9, 0.5, 40e-9, delay=0.25e-9)
        ratio = measure.divided_ratio(measure.rising_edges(time, clk, 0.6), measure.rising_edges(time, fb, 0.6),
                                      1e-9, 39e-9, 8)
        self.assertAlmostEqual(ratio, 1.0, delta=1e-6)

    def test_no_divided_edges_gives_zero(self):
        clk = 0.3e-9 + np.arange(200) * 0.8e-9
        self.assertEqual(measure.divided_ratio(clk, np.array([]), 10e-9, 150e-9, 8), 0.0)
        self.assertEqual(measure.divided_ratio(clk, np.array([20e-9]), 10e-9, 150e-9, 8), 0.0)

    def test_no_clock_edges_fail(self):
        with self.assertRaises(measure.MeasurementError):
            measure.divided_ratio(np.array([5e-9]), np.array([5e-9, 11e-9]), 0, 20e-9, 8)


class Tables(unittest.TestCase):

    columns = ["time", "v(ref)", "v(fb)"]

    def test_good_table(self):
        table = measure.read_table(os.path.join(CASES, "table_good.txt"), self.columns)
        self.assertEqual(table["time"].size, 4)
        self.assertAlmostEqual(table["v(fb)"][2], 0.6)

    def test_garbled_value_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_table(os.path.join(CASES, "table_garbled.txt"), self.columns)

    def test_missing_column_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_table(os.path.join(CASES, "table_no_fb.txt"), self.columns)

    def test_short_row_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_table(os.path.join(CASES, "table_short_row.txt"), self.columns)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_table(os.path.join(CASES, "no_such_table.txt"), self.columns)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    failed = len(result.failures) + len(result.errors)
    print(f"measure tests: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
