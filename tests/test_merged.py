import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import merged  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class BuildDeck(unittest.TestCase):
    def setUp(self):
        self.deck = read("plain_deck.sp")
        self.header = read("plain_header.spice")
        # the run's netlist defines vco but not divider
        self.netlist = ".subckt vco a b\n.ends vco\n"
        self.text = merged.build_deck(self.deck, self.header, "/run/header.spice", self.netlist, "/run/cells.spice",
                                      "/project")
        self.lines = self.text.splitlines()

    def test_title_then_header_then_netlist(self):
        self.assertEqual(self.lines[:3], ["bench deck with two circuit includes", ".include /run/header.spice",
                                          ".include /run/cells.spice"])

    def test_netlist_circuits_go_and_other_includes_stay_with_the_root(self):
        self.assertNotIn("circuits/vco.spice", self.text)
        self.assertIn(".include /project/circuits/divider.spice", self.lines)
        self.assertIn(".include /project/benches/other.lib", self.lines)
        self.assertNotIn("$ROOT", self.text)

    def test_run_values_follow_the_decks_own(self):
        own = self.lines.index(".param band = 0")
        run = self.lines.index(".param band=1")
        self.assertLess(own, run)
        self.assertLess(run, self.lines.index(".end"))
        self.assertIn(".param vdd=1.2", self.lines)

    def test_one_end_at_the_end(self):
        self.assertEqual(self.lines[-1], ".end")
        self.assertEqual(self.lines.count(".end"), 1)

    def test_deck_without_end_fails(self):
        with self.assertRaises(merged.BenchError):
            merged.build_deck(self.deck.replace(".end\n", ""), self.header, "h", self.netlist, "n", "/project")

    def test_empty_deck_fails(self):
        with self.assertRaises(merged.BenchError):
            merged.build_deck("", self.header, "h", self.netlist, "n", "/project")


class FirstDeck(unittest.TestCase):
    def test_figures_are_read_and_the_rest_ignored(self):
        text = "Circuit: vco track\nNo. of Data Rows : 21\ntrack_0 = 1.95127\ntrack_20 = 1.2e+01\nDone\n"
        self.assertEqual(merged.printed_values(text), {"track_0": 1.95127, "track_20": 12.0})

    def test_garbled_figure_fails(self):
        with self.assertRaises(merged.BenchError):
            merged.printed_values("track_0 = 1.9x5\n")

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(merged.BenchError):
            merged.printed_values("track_0 = 1.0\ntrack_0 = 2.0\n")

    def test_no_figure_fails(self):
        with self.assertRaises(merged.BenchError):
            merged.printed_values("Circuit: vco track\nDone\n")

    def test_values_follow_the_runs_own(self):
        deck = read("plain_deck.sp")
        header = read("plain_header.spice")
        lines = merged.build_deck(deck, header, "h", ".subckt vco a b\n.ends vco\n", "n", "/project",
                                  {"track_0": 1.5, "track_1": 2.25}).splitlines()
        self.assertLess(lines.index(".param band=1"), lines.index(".param track_0=1.5"))
        self.assertLess(lines.index(".param track_0=1.5"), lines.index(".param track_1=2.25"))
        self.assertEqual(lines[-1], ".end")


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    print(f"merged-deck tests: {result.testsRun - len(result.failures) - len(result.errors)} passed, "
          f"{len(result.failures) + len(result.errors)} failed")
    sys.exit(0 if result.wasSuccessful() else 1)
