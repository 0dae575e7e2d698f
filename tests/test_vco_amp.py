import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402
import vco_amp  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = np.logspace(3, 10, 281)


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


def injection_case(vin, frequency=FREQUENCY):
    """The loop gain of tests/cases/amp_injection.sp in closed form, and what a voltage injection alone reads."""
    s = 2j * np.pi * frequency
    gm = vin * 10e-3
    pole = 1 / (1 + s * 1e3 * 2e-12)
    load = 1 / 10e3 + s * 2e-12
    source = 1 / (1 / 10e3 + s * 2e-12)
    true = gm * pole / (1 / source + load)
    voltage_alone = source * (gm * pole + load)
    return true, voltage_alone


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_margin(gain, first, second):
    """Unity frequency and margin of two_pole from its closed form."""
    a, b = 1 / first ** 2 + 1 / second ** 2, 1 / (first * second) ** 2
    unity = np.sqrt((-a + np.sqrt(a * a + 4 * b * (gain ** 2 - 1))) / (2 * b))
    return 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second)), unity


class LoopGain(unittest.TestCase):

    def test_double_injection_gives_the_loop_gain_of_a_bilateral_break(self):
        # source side: -G v_load through Zs; load side: ZL
        s = 2j * np.pi * FREQUENCY
        gain = 30 / (1 + s / 2e7)
        source = 5e3 / (1 + s * 5e3 * 1e-12)
        load = 20e3 / (1 + s * 20e3 * 0.5e-12)
        voltage_ratio = gain + source / load
        current_ratio = (1 + gain) * load / source
        expected = gain * load / (source + load)
        np.testing.assert_allclose(vco_amp.loop_gain(voltage_ratio, current_ratio), expected, rtol=1e-9)

    def test_ratios_from_the_injection_runs(self):
        # an open load side: Tv is the loop gain, and Ti is large
        voltage = {"gate": np.array([0.1 + 0j]), "sense": np.array([-0.9 + 0j])}
        current = {"probe": np.array([-1e-6 + 0j])}
        tv, ti = vco_amp.injection_ratios(voltage, current)
        self.assertAlmostEqual(tv[0].real, 9.0)
        self.assertAlmostEqual(ti[0].real, 1e6 - 1, delta=1e-3)


class Margin(unittest.TestCase):

    def test_two_poles_against_the_closed_form(self):
        for gain, first, second in ((100, 1e5, 3e7), (20, 1e6, 1e7)):
            expected, unity = two_pole_margin(gain, first, second)
            margin, crossing = vco_amp.margin(FREQUENCY, two_pole(gain, first, second))
            self.assertAlmostEqual(margin, expected, delta=0.2)
            self.assertAlmostEqual(crossing / unity, 1, delta=0.01)

    def test_positive_feedback_fails(self):
        with self.assertRaises(vco_amp.BenchError):
            vco_amp.margin(FREQUENCY, -two_pole(100, 1e5, 3e7))

    def test_no_crossing_fails(self):
        with self.assertRaises(vco_amp.BenchError):
            vco_amp.margin(FREQUENCY, two_pole(0.5, 1e5, 3e7))
        with self.assertRaises(vco_amp.BenchError):
            vco_amp.margin(FREQUENCY[:100], two_pole(100, 1e5, 3e7, FREQUENCY[:100]))

    def test_worst_of_two_falls_in_either_order(self):
        # |T| falls through 1 at 1 MHz, rises back to 2 and falls again at 100 MHz
        position = np.log10(FREQUENCY)
        level = np.interp(position, [3, 6, 7, 8, 10], [2, 0, np.log10(2), 0, -2])
        for first, second in ((70, 40), (40, 70)):
            phase = np.interp(position, [3, 6, 7, 8, 10], [0, first - 180, -90, second - 180, -200])
            loop = 10 ** level * np.exp(1j * np.radians(phase))
            margin, unity = vco_amp.margin(FREQUENCY, loop)
            self.assertAlmostEqual(margin, 40, delta=0.1)
            self.assertAlmostEqual(unity, 1e6 if first == 40 else 1e8, delta=unity * 1e-3)


class InjectionCase(unittest.TestCase):
    """The bench's control block on a loop with a known answer, run in ngspice."""

    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on PATH")
        cls.folder = tempfile.mkdtemp(prefix="vco_amp_test_")
        cls.runs = {}
        for name, levels in (("rising", (0.4, 0.6, 0.8)), ("falling", (0.8, 0.6, 0.4))):
            folder = os.path.join(cls.folder, name)
            os.mkdir(folder)
            with open(os.path.join(folder, "run.sp"), "w") as handle:
                handle.write(vco_amp.run_text(read("amp_injection.sp"), levels))
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True)
            if result.returncode != 0:
                raise RuntimeError(result.stdout)
            cls.runs[name] = (folder, levels)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_margins_are_those_of_the_closed_form(self):
        folder, levels = self.runs["rising"]
        result = vco_amp.figures(folder, levels)
        for level in levels:
            true, voltage_alone = injection_case(level)
            expected, unity = vco_amp.margin(FREQUENCY, true)
            alone, _ = vco_amp.margin(FREQUENCY, voltage_alone)
            # the case is one where a voltage injection alone reads far too high
            self.assertGreater(alone - expected, 20)
            name = vco_amp.level_name(level)
            self.assertAlmostEqual(result[f"margin_at_{name}_deg"], expected, delta=0.3)
            self.assertAlmostEqual(result[f"unity_at_{name}_mhz"] * 1e6 / unity, 1, delta=0.01)

    def test_worst_level_in_either_order(self):
        expected = vco_amp.margin(FREQUENCY, injection_case(0.8)[0])[0]
        for name in ("rising", "falling"):
            folder, levels = self.runs[name]
            result = vco_amp.figures(folder, levels)
            self.assertAlmostEqual(result["phase_margin_deg"], expected, delta=0.3)
            self.assertLess(result["phase_margin_deg"], result["margin_at_0v40_deg"] - 5)

    def test_a_voltage_run_in_place_of_a_current_run_fails(self):
        folder, levels = self.runs["rising"]
        scratch = os.path.join(self.folder, "swapped")
        shutil.copytree(folder, scratch)
        os.replace(os.path.join(scratch, vco_amp.current_file(0)), os.path.join(scratch, "spare.txt"))
        shutil.copy(os.path.join(scratch, vco_amp.voltage_file(0)), os.path.join(scratch, vco_amp.current_file(0)))
        with self.assertRaises(measure.MeasurementError):
            vco_amp.figures(scratch, levels)

    def test_a_missing_run_fails(self):
        folder, levels = self.runs["rising"]
        scratch = os.path.join(self.folder, "missing")
        shutil.copytree(folder, scratch)
        os.remove(os.path.join(scratch, vco_amp.current_file(2)))
        with self.assertRaises(measure.MeasurementError):
            vco_amp.figures(scratch, levels)


class ReadComplex(unittest.TestCase):

    def test_bad_files_fail(self):
        names = ["gate", "sense"]
        for name in ("amp_voltage_garbled.txt", "amp_voltage_no_imaginary.txt", "amp_voltage_no_sense.txt",
                     "amp_voltage_backwards.txt", "amp_voltage_cut.txt", "amp_voltage_absent.txt"):
            with self.subTest(name=name), self.assertRaises(measure.MeasurementError):
                vco_amp.read_complex(case(name), names)

    def test_parts_make_one_complex_vector(self):
        frequency, vectors = vco_amp.read_complex(case("amp_voltage_good.txt"), ["gate", "sense"])
        self.assertEqual(frequency.size, 3)
        self.assertAlmostEqual(vectors["gate"][1], 3.0466330156e-02 + 6.2124062567e-05j)
        self.assertAlmostEqual(vectors["sense"][2], -9.6953366975e-01 + 6.5805134564e-05j)


class SplitCell(unittest.TestCase):

    def test_input_pair_gates_move_to_their_port(self):
        text, moved = vco_amp.split_cell(read("amp_split.spice"))
        lines = text.splitlines()
        self.assertEqual(moved, 2)
        self.assertEqual(lines[0], ".subckt vco_amp_split in minus gate out nbias vdd vss")
        self.assertEqual(lines[-1], ".ends vco_amp_split")
        devices = {line.split()[0]: line.split() for line in lines[1:-1]}
        self.assertEqual(devices["X14"][2], "gate")
        self.assertEqual(devices["X24"][2], "gate")
        self.assertEqual(devices["X15"][2], "in")
        self.assertEqual(devices["X18"][1:3], ["zero", "minus"])
        self.assertEqual(devices["Cw16"][1:3], ["minus", "side_a"])
        self.assertNotIn("X2", devices)

    def test_gates_on_pieces_of_minus_move_too(self):
        text, moved = vco_amp.split_cell(read("amp_split_rc.spice"))
        devices = {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}
        self.assertEqual(moved, 2)
        self.assertEqual(devices["X14"][2], "gate")
        self.assertEqual(devices["X24"][2], "gate")
        self.assertEqual(devices["X20"][2], "minus__label1xt0")
        self.assertEqual(devices["Rw15"][1:3], ["minus", "minus__label1xt2"])

    def test_unexpected_netlists_fail(self):
        for name in ("amp_split_stray.spice", "amp_split_none.spice"):
            with self.subTest(name=name), self.assertRaises(vco_amp.BenchError):
                vco_amp.split_cell(read(name))
        with self.assertRaises(vco_amp.BenchError):
            vco_amp.split_cell(read("amp_split.spice").replace("vco_amp", "vco_pump"))


class RunText(unittest.TestCase):

    def test_control_goes_before_the_end(self):
        text = vco_amp.run_text("title\nr1 a 0 1\n.end\n", (0.4,))
        lines = text.splitlines()
        self.assertEqual(lines[-1], ".end")
        self.assertLess(lines.index(".control"), lines.index(".endc"))
        self.assertIn("alterparam vin = 0.4", lines)
        self.assertEqual(text.count("\nac "), 2)

    def test_decks_that_cannot_take_it_fail(self):
        with self.assertRaises(vco_amp.BenchError):
            vco_amp.run_text("title\nr1 a 0 1\n", (0.4,))
        with self.assertRaises(vco_amp.BenchError):
            vco_amp.run_text("title\nr1 a 0 1\n.control\nop\n.endc\n.end\n", (0.4,))


if __name__ == "__main__":
    unittest.main()
