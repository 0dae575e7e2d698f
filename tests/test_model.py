import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
BUILD = os.path.join(os.path.dirname(__file__), "..", "build", "model_test")
ICARUS = os.environ.get("MODEL_VVP", os.path.join(BUILD, "model.vvp"))
VERILATOR = os.environ.get("MODEL_VERILATOR", os.path.join(BUILD, "verilator", "model_sim"))


def closed_crossover(icp, kvco, r, c1, divide):
    """Unity crossover of the loop with C2 = 0 and no delay, in rad/s."""
    k = icp * kvco / (divide * c1)
    a = (k * r * c1) ** 2
    return math.sqrt((a + math.sqrt(a * a + 4 * k * k)) / 2)


def step_integral(numerator, denominator, time):
    """Integral from 0 to time of the unit step response of (1 + b1 s + ...)/(1 + a1 s + ...), distinct poles."""
    top = np.array([*numerator[::-1], 1.0])
    bottom = np.array([*denominator[::-1], 1.0])
    poles = np.roots(bottom)
    slope = np.polyder(bottom)
    time = np.asarray(time, dtype=float)
    total = time.astype(complex)
    for pole in poles:
        residue = np.polyval(top, pole) / (pole * np.polyval(slope, pole))
        total += residue * (np.exp(pole * time) - 1) / pole
    return total.real


def second_order(frequency, natural, damping, zero=0.0):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (1 + s * zero) / (1 + 2 * damping * s / natural + (s / natural) ** 2)


class PhaseMargin(unittest.TestCase):

    def test_no_c2_no_delay(self):
        icp, kvco, r, c1 = 25e-6, 2.7e9, 4500, 28e-12
        crossover, margin = model.phase_margin(icp, kvco, r, c1, 0.0, 8, 0.0)
        expected = closed_crossover(icp, kvco, r, c1, 8)
        self.assertAlmostEqual(crossover / expected, 1, delta=1e-6)
        self.assertAlmostEqual(margin, math.degrees(math.atan(expected * r * c1)), delta=1e-4)

    def test_with_c2(self):
        icp, kvco, r, c1, c2 = 25e-6, 2.7e9, 4500, 28e-12, 0.93e-12
        crossover, margin = model.phase_margin(icp, kvco, r, c1, c2, 8, 0.0)
        gain = model.loop_gain(crossover, icp, kvco, r, c1, c2, 8, 0.0)
        self.assertAlmostEqual(abs(gain), 1, delta=1e-6)
        tau_pole = r * c1 * c2 / (c1 + c2)
        classic = math.degrees(math.atan(crossover * r * c1) - math.atan(crossover * tau_pole))
        self.assertAlmostEqual(margin, classic, delta=1e-4)
        # the phase of the gain itself, 180 degrees below the margin
        self.assertAlmostEqual(math.degrees(np.angle(gain)) + 180, margin, delta=1e-4)

    def test_delay_costs_phase_not_crossover(self):
        icp, kvco, r, c1, c2 = 25e-6, 2.7e9, 4500, 28e-12, 0.93e-12
        without, margin = model.phase_margin(icp, kvco, r, c1, c2, 8, 0.0)
        crossover, delayed = model.phase_margin(icp, kvco, r, c1, c2, 8, 4e-9)
        self.assertAlmostEqual(crossover / without, 1, delta=1e-9)
        self.assertAlmostEqual(margin - delayed, math.degrees(crossover * 4e-9), delta=1e-6)

    def test_double_current_moves_crossover(self):
        single, _ = model.phase_margin(25e-6, 2.7e9, 4500, 28e-12, 0.0, 8, 0.0)
        double, _ = model.phase_margin(50e-6, 2.7e9, 4500, 28e-12, 0.0, 8, 0.0)
        self.assertAlmostEqual(double / single, closed_crossover(50e-6, 2.7e9, 4500, 28e-12, 8)
                               / closed_crossover(25e-6, 2.7e9, 4500, 28e-12, 8), delta=1e-6)
        self.assertGreater(double / single, 1.5)

    def test_small_c1_loses_margin(self):
        _, full = model.phase_margin(25e-6, 2.7e9, 4500, 28e-12, 0.93e-12, 8, 4e-9)
        _, tenth = model.phase_margin(25e-6, 2.7e9, 4500, 2.8e-12, 0.93e-12, 8, 4e-9)
        self.assertGreater(full, 50)
        self.assertLess(tenth, 50)

    def test_no_gain_fails(self):
        with self.assertRaises(model.BenchError):
            model.phase_margin(0.0, 2.7e9, 4500, 28e-12, 0.0, 8, 0.0)


class ResponseMargins(unittest.TestCase):

    icp, kvco, r, c1, c2 = 25e-6, 2.7e9, 4500, 28e-12, 0.93e-12
    frequency = np.logspace(4, 9.3, 213)

    def margins(self, response, icp=None, delay=4e-9):
        return model.loop_margins(icp or self.icp, self.kvco, self.r, self.c1, self.c2, 8, delay,
                                  self.frequency, response)

    def test_flat_response_gives_the_static_margin(self):
        found = self.margins(np.ones(self.frequency.size, dtype=complex))
        crossover, margin = model.phase_margin(self.icp, self.kvco, self.r, self.c1, self.c2, 8, 4e-9)
        self.assertAlmostEqual(found["crossover"] / crossover, 1, delta=1e-6)
        self.assertAlmostEqual(found["phase_margin"], margin, delta=1e-4)
        self.assertAlmostEqual(abs(found["vi_at_crossover"]), 1, delta=1e-12)

    def test_delay_and_gain_in_the_response(self):
        # H = 2 exp(-jw 1 ns) is the loop with twice the current and 1 ns more delay
        response = 2 * np.exp(-2j * np.pi * self.frequency * 1e-9)
        found = self.margins(response)
        crossover, margin = model.phase_margin(2 * self.icp, self.kvco, self.r, self.c1, self.c2, 8, 5e-9)
        self.assertAlmostEqual(found["crossover"] / crossover, 1, delta=1e-5)
        self.assertAlmostEqual(found["phase_margin"], margin, delta=0.01)
        self.assertAlmostEqual(found["gain_margin_db"], self.margins(np.ones(self.frequency.size), 2 * self.icp,
                                                                     5e-9)["gain_margin_db"], delta=0.01)

    def test_gain_margin_of_a_known_loop(self):
        # C2 = 0: the phase reaches -180 degrees where atan(w R C1) = w delay
        delay = 4e-9
        low, high = 1e6, 1e10
        for _ in range(200):
            middle = math.sqrt(low * high)
            if math.atan(middle * self.r * self.c1) > middle * delay:
                low = middle
            else:
                high = middle
        expected = -20 * math.log10(abs(model.loop_gain(low, self.icp, self.kvco, self.r, self.c1, 0.0, 8, delay)))
        found = model.loop_margins(self.icp, self.kvco, self.r, self.c1, 0.0, 8, delay, self.frequency,
                                   np.ones(self.frequency.size))
        self.assertAlmostEqual(found["phase_crossover"] / low, 1, delta=1e-6)
        self.assertAlmostEqual(found["gain_margin_db"], expected, delta=1e-4)

    def test_peaking_costs_margin(self):
        flat = self.margins(np.ones(self.frequency.size))
        peaked = self.margins(second_order(self.frequency, 2 * np.pi * 30e6, 0.35))
        self.assertLess(peaked["phase_margin"], flat["phase_margin"] - 5)
        self.assertLess(peaked["gain_margin_db"], flat["gain_margin_db"])
        self.assertGreater(peaked["crossover"], flat["crossover"])

    def test_outside_the_measured_range_fails(self):
        narrow = np.logspace(4, 6, 41)
        with self.assertRaises(model.BenchError):
            model.loop_margins(self.icp, self.kvco, self.r, self.c1, self.c2, 8, 4e-9, narrow, np.ones(narrow.size))
        with self.assertRaises(model.BenchError):
            model.response_at(narrow, np.ones(narrow.size), 2 * np.pi * 2e6)

    def test_interpolation_between_points(self):
        frequency = np.array([1e6, 1e7])
        response = np.array([1.0, 4.0 * np.exp(-1j)])
        middle = model.response_at(frequency, response, 2 * np.pi * math.sqrt(1e13))
        self.assertAlmostEqual(abs(middle), 2, delta=1e-12)
        self.assertAlmostEqual(np.angle(middle), -0.5, delta=1e-12)


class GateCombination(unittest.TestCase):

    def test_gates_moving_apart(self):
        # pgate falls and ngate rises with vctrl; both raise the frequency
        frequency = np.logspace(4, 9, 101)
        s = 2j * np.pi * frequency
        pgate = -0.52 * (1 + s * 2e-9) / (1 + s * 4e-9)
        ngate = 0.50 / (1 + s * 6e-9)
        sensitivities = {"pgate": -4.4e9, "ngate": 4.7e9}
        response, weights = model.combine_gates({"pgate": pgate, "ngate": ngate}, sensitivities)
        self.assertAlmostEqual(weights["pgate"] / (-4.4e9 * pgate[0].real), 1, delta=1e-12)
        self.assertGreater(weights["pgate"], 0)
        self.assertGreater(weights["ngate"], 0)
        # the weights take the real part of the lowest point, which lags 1e-4 rad at 10 kHz here
        expected = (-4.4e9 * pgate + 4.7e9 * ngate) / (-4.4e9 * pgate[0] + 4.7e9 * ngate[0])
        self.assertLess(np.max(np.abs(response - expected)), 1e-4)
        self.assertAlmostEqual(abs(response[0]), 1, delta=1e-6)
        # the two gates differ in phase, so the result lies between them
        index = np.argmin(np.abs(frequency - 30e6))
        phases = sorted([np.angle(pgate[index] / pgate[0]), np.angle(ngate[index] / ngate[0])])
        self.assertTrue(phases[0] < np.angle(response[index]) < phases[1])

    def test_falling_frequency_fails(self):
        transfer = {"pgate": np.array([-0.5, -0.4]), "ngate": np.array([0.5, 0.4])}
        with self.assertRaises(model.BenchError):
            model.combine_gates(transfer, {"pgate": 4e9, "ngate": -4e9})

    def test_response_not_flat_at_its_start_fails(self):
        transfer = {"pgate": np.array([-0.5 + 0.1j, -0.4]), "ngate": np.array([0.5, 0.4])}
        with self.assertRaises(model.BenchError):
            model.combine_gates(transfer, {"pgate": -4e9, "ngate": 4e9})


class ResponseFit(unittest.TestCase):

    frequency = np.logspace(4, 9.3, 213)

    def test_known_second_order_is_recovered(self):
        natural, damping, zero = 2 * np.pi * 30e6, 0.35, 0.5e-9
        numerator, denominator, error = model.fit_vi_response(
            self.frequency, second_order(self.frequency, natural, damping, zero), 12e6)
        self.assertEqual((len(numerator), len(denominator)), (1, 2))
        self.assertAlmostEqual(numerator[0] / zero, 1, delta=1e-6)
        self.assertAlmostEqual(denominator[0] / (2 * damping / natural), 1, delta=1e-6)
        self.assertAlmostEqual(denominator[1] * natural ** 2, 1, delta=1e-6)
        self.assertLess(error, 1e-8)

    def test_third_order_takes_the_larger_form(self):
        response = second_order(self.frequency, 2 * np.pi * 30e6, 0.3) / (1 + 2j * np.pi * self.frequency / 80e6)
        numerator, denominator, error = model.fit_vi_response(self.frequency, response, 12e6)
        self.assertEqual(len(denominator), 3)
        self.assertLess(error, model.VI_FIT_TOLERANCE)

    def test_no_points_fails(self):
        with self.assertRaisesRegex(model.BenchError, "no points"):
            model.fit_vi_response(np.array([]), np.array([]), 12e6)

    def test_no_crossover_in_the_range_fails(self):
        response = second_order(self.frequency, 2 * np.pi * 30e6, 0.35)
        for crossover in (500, 1e9, 0.0):
            with self.assertRaises(model.BenchError):
                model.fit_vi_response(self.frequency, response, crossover)

    def test_no_form_fits_fails(self):
        response = np.exp(-2j * np.pi * self.frequency * 20e-9)
        with self.assertRaisesRegex(model.BenchError, "no rational form"):
            model.fit_vi_response(self.frequency, response, 12e6)


class FilterFit(unittest.TestCase):

    def test_known_network(self):
        frequency = np.logspace(4, 9, 51)
        r, c1, c2, conductance = model.fit_filter(frequency, model.filter_admittance(frequency, 4500, 28e-12, 0.93e-12))
        self.assertLess(abs(conductance), 1e-12)
        self.assertAlmostEqual(r / 4500, 1, delta=1e-6)
        self.assertAlmostEqual(c1 / 28e-12, 1, delta=1e-6)
        self.assertAlmostEqual(c2 / 0.93e-12, 1, delta=1e-6)

    def test_capacitors_in_both_orders(self):
        frequency = np.logspace(4, 9, 51)
        r, c1, c2, _ = model.fit_filter(frequency, model.filter_admittance(frequency, 2000, 5e-12, 20e-12))
        self.assertAlmostEqual(r / 2000, 1, delta=1e-6)
        self.assertAlmostEqual(c1 / 5e-12, 1, delta=1e-6)
        self.assertAlmostEqual(c2 / 20e-12, 1, delta=1e-6)

    def test_leak_of_the_switches(self):
        # 24 nS against a C1 of 2.8 pF, as the filter with C1 at a tenth gave at ff_hot
        frequency = np.logspace(4, 9, 51)
        admittance = model.filter_admittance(frequency, 4000, 2.8e-12, 0.84e-12, 24e-9)
        r, c1, c2, conductance = model.fit_filter(frequency, admittance)
        self.assertAlmostEqual(conductance / 24e-9, 1, delta=1e-4)
        self.assertAlmostEqual(r / 4000, 1, delta=1e-4)
        self.assertAlmostEqual(c1 / 2.8e-12, 1, delta=1e-4)
        self.assertAlmostEqual(c2 / 0.84e-12, 1, delta=1e-4)

    def test_plain_capacitor_fails(self):
        frequency = np.logspace(4, 9, 51)
        with self.assertRaises(model.BenchError):
            model.fit_filter(frequency, 2j * np.pi * frequency * 1e-12 + 1e-3)

    def test_garbled_input_fails(self):
        frequency = np.logspace(4, 9, 51)
        admittance = model.filter_admittance(frequency, 4500, 28e-12, 0.93e-12)
        admittance[7] = np.nan
        with self.assertRaises(model.BenchError):
            model.fit_filter(frequency, admittance)
        with self.assertRaises(model.BenchError):
            model.fit_filter(frequency[:4], admittance[:4])


class Tuning(unittest.TestCase):

    def test_slope_of_known_curve(self):
        volts = np.linspace(0, 1.2, 13)
        frequency = 0.2e9 + 2.5e9 * volts
        self.assertAlmostEqual(model.table_slope(volts, frequency, 0.53) / 2.5e9, 1, delta=1e-12)

    def test_slope_picks_its_segment(self):
        volts = np.array([0.0, 0.4, 0.8, 1.2])
        frequency = np.array([0.2e9, 0.6e9, 1.8e9, 2.0e9])
        self.assertAlmostEqual(model.table_slope(volts, frequency, 0.5) / 3e9, 1, delta=1e-12)
        self.assertAlmostEqual(model.table_slope(volts, frequency, 0.3) / 1e9, 1, delta=1e-12)
        self.assertAlmostEqual(model.table_slope(volts, 2.2e9 - frequency[::-1], 0.3) / 0.5e9, 1, delta=1e-12)
        self.assertAlmostEqual(model.table_slope(volts, 2.2e9 - frequency[::-1], 0.5) / 3e9, 1, delta=1e-12)

    def test_crossing_above_a_flat_floor(self):
        volts = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5])
        frequency = np.array([0.26e9, 0.26e9, 0.26e9, 0.5e9, 0.9e9, 1.3e9])
        self.assertAlmostEqual(model.crossing_vctrl(volts, frequency, 1.0e9), 0.425, delta=1e-12)
        with self.assertRaises(model.BenchError):
            model.crossing_vctrl(volts, frequency, 2.0e9)

    def test_outside_the_table_fails(self):
        with self.assertRaises(model.BenchError):
            model.table_slope([0.0, 0.6, 1.2], [1e8, 1e9, 2e9], 1.3)


class LateSide(unittest.TestCase):

    def test_known_cut_and_span(self):
        icp, cut, span = 22e-6, 32e-12, 50e-12

        def charge(phase):
            return np.sign(phase) * icp * (abs(phase) + cut * min(1.0, abs(phase) / span)) + 1e-16

        phases = [model.PFD_PHASE, -model.PFD_PHASE, model.PFD_SMALL_PHASE, -model.PFD_SMALL_PHASE]
        full, found_span, small = model.late_side({phase: charge(phase) for phase in phases}, icp)
        self.assertAlmostEqual(full / cut, 1, delta=1e-9)
        self.assertAlmostEqual(found_span / span, 1, delta=1e-9)

    def test_no_cut(self):
        icp = 22e-6
        phases = [model.PFD_PHASE, -model.PFD_PHASE, model.PFD_SMALL_PHASE, -model.PFD_SMALL_PHASE]
        full, span, _ = model.late_side({phase: icp * phase for phase in phases}, icp)
        self.assertAlmostEqual(full, 0, delta=1e-18)


class Edges(unittest.TestCase):

    def test_edge_file(self):
        edges, vctrl = model.read_edges(os.path.join(CASES, "model_edges_good.txt"))
        self.assertEqual(edges["ref"].size, 2)
        self.assertAlmostEqual(edges["fb"][1] - edges["ref"][1], 120e-15, delta=1e-18)
        self.assertAlmostEqual(vctrl, 0.5252, delta=1e-9)

    def test_cut_or_garbled_edge_file_fails(self):
        for name in ("model_edges_cut.txt", "model_edges_garbled.txt", "model_edges_not_there.txt"):
            with self.assertRaises((model.BenchError, OSError)):
                model.read_edges(os.path.join(CASES, name))


def run_model(simulator, params, stop, vctrl_initial=None, ref_delay=None, enable_at=None):
    folder = tempfile.mkdtemp(prefix="model_test_")
    edges = os.path.join(folder, "edges.txt")
    binary = ICARUS if simulator == "icarus" else VERILATOR
    if not os.path.exists(binary):
        raise AssertionError(f"{binary} is not built; run make model-test")
    command = (["vvp", "-n", binary] if simulator == "icarus" else [binary]) + [
        "+params=" + params, "+edges=" + edges, f"+stop={stop:.6e}",
        f"+ref_delay={ref_delay if ref_delay is not None else 1.0:.15e}"]
    if vctrl_initial is not None:
        command.append(f"+vctrl_initial={vctrl_initial}")
    if enable_at is not None:
        command.append(f"+enable_at={enable_at:.6e}")
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    return result, edges


class ModelRuns(unittest.TestCase):

    def second_order(self, simulator):
        """A 0.5% frequency step on a linear tuning table with C2 = 0 against the second-order closed form."""
        params = os.path.join(CASES, "model_linear.txt")
        icp, kvco, r, c1, divide, ref_period = 20e-6, 1e9, 1200, 1e-10, 8, 8e-9
        natural = math.sqrt(icp * kvco / (divide * c1))
        damping = natural * r * c1 / 2
        ringing = natural * math.sqrt(1 - damping ** 2)
        result, path = run_model(simulator, params, 40e-9, vctrl_initial=0.495)
        self.assertEqual(result.returncode, 0, result.stdout)
        first_fb = model.read_edges(path)[0]["fb"][0]
        result, path = run_model(simulator, params, first_fb + 3.2e-6, vctrl_initial=0.495, ref_delay=first_fb)
        self.assertEqual(result.returncode, 0, result.stdout)
        edges = model.read_edges(path)[0]
        ref = edges["ref"]
        error = measure.phase_errors(ref, edges["fb"])
        time = ref - ref[0]

        # e(t) = df_fb / (f_ref w_d) exp(-zeta w_n t) sin(w_d t), fb lagging while the vco is slow
        step = 0.005 * 1e9 / divide
        expected = step * ref_period / ringing * np.exp(-damping * natural * time) * np.sin(ringing * time)
        peak = np.argmax(error)
        self.assertAlmostEqual(error[peak] / np.max(expected), 1, delta=0.05)
        self.assertAlmostEqual(time[peak] / time[np.argmax(expected)], 1, delta=0.05)
        signs = np.nonzero(np.diff(np.sign(error[5:])) != 0)[0] + 5
        crossings = [time[k] - error[k] * (time[k + 1] - time[k]) / (error[k + 1] - error[k]) for k in signs[:2]]
        self.assertEqual(len(crossings), 2)
        self.assertAlmostEqual(math.pi / (crossings[1] - crossings[0]) / ringing, 1, delta=0.03)

    def test_second_order_verilator(self):
        self.second_order("verilator")

    def test_second_order_icarus(self):
        self.second_order("icarus")

    def step_edges(self, simulator, name):
        """fb edges after vctrl steps from 0.6 to 0.5 V at the first fb edge, and their prediction with and
        without the filter of model_vi_step.txt, from the integral of its step response."""
        result, path = run_model(simulator, os.path.join(CASES, name), 200e-9, vctrl_initial=0.6)
        self.assertEqual(result.returncode, 0, result.stdout)
        fb = model.read_edges(path)[0]["fb"]
        start = fb[0]

        def predict(numerator, denominator):
            def cycles(time):
                return 1.1e9 * time - 0.1e9 * step_integral(numerator, denominator, time)
            edges = []
            for count in range(1, fb.size):
                low, high = 0.0, 8 * count / 0.5e9
                for _ in range(80):
                    middle = (low + high) / 2
                    if cycles(middle) < 8 * count:
                        low = middle
                    else:
                        high = middle
                edges.append(start + (low + high) / 2)
            return np.array(edges)

        filtered = predict([7.986e-09, -1.483e-17], [1.038e-08, 4.836e-17, 1.0045e-25])
        plain = predict([], [1e-30])
        return fb[1:], filtered, plain

    def vi_step(self, simulator):
        fb, filtered, plain = self.step_edges(simulator, "model_vi_step.txt")
        self.assertGreater(fb.size, 20)
        self.assertLess(np.max(np.abs(fb - filtered)), 1e-12)
        # the filter lags vctrl by a1 - b1 = 2.4 ns, a quarter of a VCO cycle
        self.assertGreater(np.max(np.abs(fb - plain)), 200e-12)

        fb, filtered, plain = self.step_edges(simulator, "model_vi_none.txt")
        self.assertLess(np.max(np.abs(fb - plain)), 1e-12)

    def test_vi_step_verilator(self):
        self.vi_step("verilator")

    def test_vi_step_icarus(self):
        self.vi_step("icarus")

    def test_bad_vi_filter_fails(self):
        for simulator in ("icarus", "verilator"):
            self.fails(simulator, os.path.join(CASES, "model_vi_garbled.txt"), "'4.8x36e-17' is not a number")
            self.fails(simulator, os.path.join(CASES, "model_vi_unstable.txt"), "is not stable")
            self.fails(simulator, os.path.join(CASES, "model_vi_no_a1.txt"), "needs vi_a1")

    def fails(self, simulator, params, words, **run):
        result, _ = run_model(simulator, params, run.pop("stop", 50e-9), **run)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn(words, result.stdout)

    def test_vctrl_off_the_table_stops(self):
        for simulator in ("icarus", "verilator"):
            self.fails(simulator, os.path.join(CASES, "model_short_table.txt"), "outside the parameter tables",
                       stop=2e-6, vctrl_initial=0.40, ref_delay=2e-9)

    def test_garbled_file_fails(self):
        for simulator in ("icarus", "verilator"):
            self.fails(simulator, os.path.join(CASES, "model_garbled.txt"), "'1k2' is not a number")
            self.fails(simulator, os.path.join(CASES, "model_short_rows.txt"), "table up ends")

    def test_missing_value_or_file_fails(self):
        for simulator in ("icarus", "verilator"):
            self.fails(simulator, os.path.join(CASES, "model_no_c1.txt"), "is missing")
            self.fails(simulator, os.path.join(CASES, "model_not_there.txt"), "cannot open")

    def test_enable_low_holds_the_filter(self):
        # the first reference edge follows enable, as in the lock-time run, because this table's
        # down current does not fall to zero at 0 V and an fb edge first would pull vctrl below it
        result, path = run_model("icarus", os.path.join(CASES, "model_linear.txt"), 100e-9, vctrl_initial=0.5,
                                 ref_delay=61e-9, enable_at=60e-9)
        self.assertEqual(result.returncode, 0, result.stdout)
        edges = model.read_edges(path)[0]
        self.assertEqual(edges["fb"][edges["fb"] < 60e-9].size, 0)
        self.assertGreater(edges["fb"].size, 2)


if __name__ == "__main__":
    unittest.main()
