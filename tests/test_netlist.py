import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import netlist  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return dict(item.split("=", 1) for item in fields[6:])


class MergeParallel(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(CASES, "fingers.spice")) as handle:
            self.text = handle.read()
        self.merged, self.removed = netlist.merge_parallel(self.text)

    def test_two_mirrored_fingers_become_one_with_their_areas_on_each_net(self):
        pair = [fields for fields in devices(self.merged) if fields[2] == "pcas"]
        self.assertEqual(len(pair), 1)
        fields = pair[0]
        values = parameters(fields)
        self.assertEqual(values["m"], "2")
        # ndown carries 1.9p in both fingers, pfeed 3.4p, whichever side each finger wrote them on
        area = {fields[1]: float(values["ad"]), fields[3]: float(values["as"])}
        self.assertAlmostEqual(area["ndown"], 1.9e-12, delta=1e-16)
        self.assertAlmostEqual(area["pfeed"], 3.4e-12, delta=1e-16)
        perimeter = {fields[1]: float(values["pd"]), fields[3]: float(values["ps"])}
        self.assertAlmostEqual(perimeter["ndown"], 10.38e-6, delta=1e-10)
        self.assertAlmostEqual(perimeter["pfeed"], 20.68e-6, delta=1e-10)

    def test_unequal_fingers_take_the_mean(self):
        legs = [fields for fields in devices(self.merged) if fields[2] == "nleg" and "m" in parameters(fields)]
        self.assertEqual(len(legs), 1)
        values = parameters(legs[0])
        self.assertEqual(values["m"], "3")
        self.assertAlmostEqual(float(values["ad"]), (0.2 + 0.4 + 0.6) / 3 * 1e-12, delta=1e-17)

    def test_devices_that_differ_are_kept(self):
        kept = {fields[0] for fields in devices(self.merged)}
        # another width, another gate, another bulk, and a device in another subcircuit
        for name in ("X5", "X6", "X7", "X9"):
            self.assertIn(name, kept)
        self.assertEqual(self.removed, 1 + 2)

    def test_other_lines_stay(self):
        self.assertIn("C0 ndown vss 1.5f", self.merged)
        self.assertEqual(self.merged.count(".subckt"), 2)
        self.assertEqual(self.merged.count(".ends"), 2)


class Refusals(unittest.TestCase):
    def test_a_device_with_m_is_refused(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.merge_parallel(".subckt a x y\nX0 x g y vss sg13_lv_nmos w=1u l=1u m=2\n.ends\n")

    def test_a_garbled_number_is_refused(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.merge_parallel(".subckt a x y\nX0 x g y vss sg13_lv_nmos ad=1.9q w=1u l=1u\n.ends\n")

    def test_a_continuation_line_is_refused(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.merge_parallel(".subckt a x y\nX0 x g y vss sg13_lv_nmos\n+ w=1u l=1u\n.ends\n")


if __name__ == "__main__":
    unittest.main()
