import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import flow  # noqa: E402
from loop import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Slack(unittest.TestCase):

    def test_one_corner(self):
        setup, hold = flow.read_slack(case("flow_slack_slow.log"), "slow")
        self.assertAlmostEqual(setup, 3.819528, delta=1e-6)
        self.assertAlmostEqual(hold, 0.296608, delta=1e-6)

    def test_negative_setup(self):
        setup, hold = flow.read_slack(case("flow_slack_slow_miss.log"), "slow")
        self.assertAlmostEqual(setup, -0.5612, delta=1e-9)
        self.assertAlmostEqual(hold, 0.4107, delta=1e-9)

    def test_worst_setup_slow_hold_fast(self):
        sessions = {"slow": case("flow_slack_slow.log"), "fast": case("flow_slack_fast.log")}
        setup, hold = flow.worst_slack(sessions)
        self.assertAlmostEqual(setup, 3.819528, delta=1e-6)
        self.assertAlmostEqual(hold, 0.122241, delta=1e-6)

    def test_worst_in_either_order(self):
        for order in (("slow", "fast"), ("fast", "slow")):
            texts = {"slow": case("flow_slack_slow_miss.log"), "fast": case("flow_slack_fast.log")}
            sessions = {corner: texts[corner] for corner in order}
            setup, hold = flow.worst_slack(sessions)
            self.assertAlmostEqual(setup, -0.5612, delta=1e-9)
            self.assertAlmostEqual(hold, 0.122241, delta=1e-6)

    def test_wrong_corner_fails(self):
        with self.assertRaises(BenchError):
            flow.read_slack(case("flow_slack_slow.log"), "fast")

    def test_missing_hold_fails(self):
        with self.assertRaises(BenchError):
            flow.read_slack(case("flow_slack_fast_cut.log"), "fast")

    def test_untimed_fails(self):
        with self.assertRaises(BenchError):
            flow.read_slack(case("flow_slack_slow_untimed.log"), "slow")

    def test_not_a_number_fails(self):
        with self.assertRaises(BenchError):
            flow.read_slack(case("flow_slack_fast_garbled.log"), "fast")

    def test_empty_session_fails(self):
        with self.assertRaises(BenchError):
            flow.read_slack("", "slow")

    def test_no_corner_fails(self):
        with self.assertRaises(BenchError):
            flow.worst_slack({})


class Violations(unittest.TestCase):

    def test_final_count_not_an_iteration(self):
        self.assertEqual(flow.read_violations(os.path.join(CASES, "flow_route_clean.json")), 0)

    def test_violations_counted(self):
        self.assertEqual(flow.read_violations(os.path.join(CASES, "flow_route_violations.json")), 3)

    def test_missing_count_fails(self):
        with self.assertRaises(BenchError):
            flow.read_violations(os.path.join(CASES, "flow_route_no_count.json"))

    def test_garbled_fails(self):
        with self.assertRaises(BenchError):
            flow.read_violations(os.path.join(CASES, "flow_route_garbled.json"))

    def test_missing_file_fails(self):
        with self.assertRaises(BenchError):
            flow.read_violations(os.path.join(CASES, "flow_route_none.json"))


if __name__ == "__main__":
    unittest.main()
