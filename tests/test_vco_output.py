import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402
import vco_output  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.08
TARGET = 1.25e9


def case(name):
    return os.path.join(CASES, name)


def run_case(log, table="vco_output_run.txt", target=TARGET):
    """Figures of a run whose top and lock windows lie in one table."""
    report = vco_output.read_report(case(log))
    data = measure.read_table(case(table), vco_output.COLUMNS)
    return vco_output.figures(data, data, report, VDD, target)


class Figures(unittest.TestCase):

    def test_good_run(self):
        result, reasons = run_case("vco_output_run.log")
        self.assertEqual(reasons, [])
        self.assertAlmostEqual(result["fb_ratio"], 1.0, delta=1e-3)
        self.assertAlmostEqual(result["top_ghz"], 1.5, delta=1e-3)
        self.assertAlmostEqual(result["duty_pct"], 40.0, delta=0.1)
        self.assertAlmostEqual(result["lock_vctrl_v"], 0.7, delta=1e-9)
        self.assertAlmostEqual(result["lock_ghz"], 1.25, delta=1e-3)

    def test_stopped_divider_fails_the_ratio_alone(self):
        result, reasons = run_case("vco_output_run.log", "vco_output_stopped.txt")
        self.assertEqual(result["fb_ratio"], 0.0)
        self.assertIn("no fb edges at vctrl = vdd", reasons)
        self.assertAlmostEqual(result["duty_pct"], 40.0, delta=0.1)

    def test_dead_ring_gives_both_zero(self):
        result, reasons = run_case("vco_output_dead.log", "vco_output_dead.txt")
        self.assertEqual(result["fb_ratio"], 0.0)
        self.assertEqual(result["duty_pct"], 0.0)
        self.assertIn("no clk_out edges at vctrl = vdd", reasons)
        self.assertNotIn("top_ghz", result)

    def test_silent_dead_top_fails(self):
        with self.assertRaises(vco_output.BenchError):
            run_case("vco_output_run.log", "vco_output_dead.txt")

    def test_no_lock_point_gives_zero_duty(self):
        result, reasons = run_case("vco_output_no_lock.log")
        self.assertEqual(result["duty_pct"], 0.0)
        self.assertIn("no lock point within 6 search steps", reasons)
        self.assertAlmostEqual(result["fb_ratio"], 1.0, delta=1e-3)

    def test_missing_window_without_reason_fails(self):
        with self.assertRaises(vco_output.BenchError):
            run_case("vco_output_silent.log")

    def test_lock_window_off_target_fails(self):
        with self.assertRaises(vco_output.BenchError):
            run_case("vco_output_run.log", target=1.0e9)


class Inputs(unittest.TestCase):

    def test_unfinished_log_fails(self):
        with self.assertRaises(vco_output.BenchError):
            vco_output.read_report(case("vco_output_unfinished.log"))

    def test_garbled_log_fails(self):
        with self.assertRaises(vco_output.BenchError):
            vco_output.read_report(case("vco_output_garbled.log"))

    def test_missing_log_fails(self):
        with self.assertRaises(vco_output.BenchError):
            vco_output.read_report(case("no_such_run.log"))

    def test_garbled_table_fails(self):
        with self.assertRaises(measure.MeasurementError):
            run_case("vco_output_run.log", "vco_output_garbled.txt")

    def test_table_without_fb_fails(self):
        with self.assertRaises(measure.MeasurementError):
            run_case("vco_output_run.log", "vco_output_no_fb.txt")

    def test_missing_table_fails(self):
        with self.assertRaises(measure.MeasurementError):
            run_case("vco_output_run.log", "no_such_table.txt")


class Deck(unittest.TestCase):

    def setUp(self):
        self.text = vco_output.deck_body({"vdd": VDD, "target": TARGET})

    def test_no_initial_conditions_and_no_inner_nets(self):
        self.assertNotIn(".ic", self.text)
        self.assertNotIn("xvco.", self.text)
        self.assertIn("save clk_out fb vctrl", self.text)
        self.assertIn("wrdata vco_output_top.txt v(clk_out) v(fb) v(vctrl)", self.text)
        self.assertIn("wrdata vco_output_lock.txt v(clk_out) v(fb) v(vctrl)", self.text)

    def test_ring_started_by_enable(self):
        self.assertIn("venable enable_src 0 pwl(0 {vdd} 2.0000e-10 {vdd} 2.4000e-10 {0.45*vdd} 2.8000e-10 {vdd})",
                      self.text)

    def test_every_level_from_its_operating_point(self):
        runs = [line for line in self.text.splitlines() if line.strip().startswith("tran ")]
        self.assertEqual(len(runs), 2)
        self.assertTrue(all("uic" not in line for line in runs))

    def test_every_while_and_if_closed(self):
        lines = [line.split() for line in self.text[self.text.index(".control"):].splitlines()]
        opened = sum(1 for words in lines if words[:1] in (["if"], ["while"]))
        closed = sum(1 for words in lines if words[:1] == ["end"])
        self.assertEqual(opened, closed)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    failed = len(result.failures) + len(result.errors)
    print(f"vco_output tests: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
