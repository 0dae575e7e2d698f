import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import logic  # noqa: E402
from loop import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class ModelTestbench(unittest.TestCase):

    def test_all_passed(self):
        self.assertEqual(logic.read_model_testbench(case("logic_model_pass.log")), {"failures": 0, "checks": 11})

    def test_one_failed(self):
        self.assertEqual(logic.read_model_testbench(case("logic_model_fail.log")), {"failures": 1, "checks": 11})

    def test_count_against_lines_fails(self):
        with self.assertRaises(BenchError):
            logic.read_model_testbench(case("logic_model_miscounted.log"))

    def test_garbled_fails(self):
        with self.assertRaises(BenchError):
            logic.read_model_testbench(case("logic_model_garbled.log"))

    def test_no_summary_fails(self):
        with self.assertRaises(BenchError):
            logic.read_model_testbench(case("logic_model_no_summary.log"))

    def test_empty_fails(self):
        with self.assertRaises(BenchError):
            logic.read_model_testbench("")


class ResetTest(unittest.TestCase):

    def test_clean(self):
        values = logic.read_reset_test(case("logic_reset_pass.log"))
        self.assertEqual(values, {"unknown_outputs": 0, "reset_checks": 5711, "reset_failures": 0})

    def test_unknown_outputs(self):
        self.assertEqual(logic.read_reset_test(case("logic_reset_unknown.log"))["unknown_outputs"], 3)

    def test_failed_check(self):
        self.assertEqual(logic.read_reset_test(case("logic_reset_fail.log"))["reset_failures"], 1)

    def test_no_summary_fails(self):
        with self.assertRaises(BenchError):
            logic.read_reset_test(case("logic_reset_no_summary.log"))

    def test_two_summaries_fail(self):
        with self.assertRaises(BenchError):
            logic.read_reset_test(case("logic_reset_twice.log"))


class Figures(unittest.TestCase):

    def test_reset_failures_count(self):
        model = logic.read_model_testbench(case("logic_model_pass.log"))
        reset = logic.read_reset_test(case("logic_reset_fail.log"))
        self.assertEqual(logic.combine(model, reset), {"failures": 1, "checks": 11, "unknown_outputs": 0})

    def test_unknowns_kept_apart(self):
        model = logic.read_model_testbench(case("logic_model_fail.log"))
        reset = logic.read_reset_test(case("logic_reset_unknown.log"))
        self.assertEqual(logic.combine(model, reset), {"failures": 1, "checks": 11, "unknown_outputs": 3})


class Runs(unittest.TestCase):

    def test_crash_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                logic.run([sys.executable, "-c", "import sys; print('failures = 0'); sys.exit(3)"],
                          "crash.log", "a crashing testbench", folder)

    def test_time_out_fails(self):
        limit = logic.TIME_LIMIT_S
        logic.TIME_LIMIT_S = 0.5
        try:
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(BenchError):
                    logic.run([sys.executable, "-c", "import time; time.sleep(5)"], "slow.log", "a hung testbench",
                              folder)
        finally:
            logic.TIME_LIMIT_S = limit


if __name__ == "__main__":
    unittest.main()
