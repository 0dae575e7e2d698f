import contextlib
import importlib.util
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
GENERATOR = os.path.join(ROOT, "doc", "datasheet.py")

specification = importlib.util.spec_from_file_location("datasheet", GENERATOR)
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

CONFIG = os.path.join(CASES, "datasheet_pll.toml")
PENDING = os.path.join(CASES, "datasheet_pending")
REPORTS = os.path.join(CASES, "datasheet_reports")
RUNS = os.path.join(CASES, "datasheet_runs")


def case(name):
    return os.path.join(CASES, f"datasheet_{name}.csv")


def generate(values, out, reports=REPORTS, runs=RUNS):
    """Run the generator on the test configuration; returns its exit code and stderr."""
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
        code = datasheet.main([values, "--run", "test run", "--config", CONFIG, "--pending", PENDING,
                               "--reports", reports, "--runs", runs, "--out", out])
    return code, errors.getvalue()


def lines_by_row(values):
    config = datasheet.read_config(CONFIG, ROOT)
    pending = datasheet.read_pending(PENDING, "pll")
    table = datasheet.read_values(values, {corner["name"] for corner in config["corner"]})
    sections = datasheet.spec_lines(config, table, pending, ROOT)
    return {line["row"]: line for _, lines in sections for line in lines}


def where(entry):
    return entry["text"]


class Figures(unittest.TestCase):

    def setUp(self):
        self.lines = lines_by_row(case("values"))

    def test_settle_least_typical_worst(self):
        summary = self.lines["settle"]["summary"]
        self.assertEqual(summary["least"], 12)
        self.assertEqual(sorted(entry["value"] for entry in summary["typical"]), [20, 30])
        self.assertEqual(summary["worst"]["value"], 60)
        self.assertEqual(where(summary["worst"]), "ss_cold band=1")
        self.assertTrue(summary["met"])

    def test_two_sided_worst_is_nearest_limit(self):
        summary = self.lines["phase_offset"]["summary"]
        self.assertEqual(summary["least"], -30)
        self.assertEqual(summary["worst"]["value"], 38)
        self.assertEqual(where(summary["worst"]), "ff_hot band=0")

    def test_lower_limit_worst_is_smallest(self):
        summary = self.lines["buffer_stability"]["summary"]
        self.assertEqual(summary["worst"]["value"], 76)
        self.assertEqual(where(summary["worst"]), "ff_hot vdd=1.32")
        self.assertEqual(sorted(entry["value"] for entry in summary["typical"]), [78, 80])

    def test_samples_worst(self):
        summary = self.lines["pump_mismatch"]["summary"]
        self.assertEqual(summary["count"], 8)
        self.assertEqual(summary["least"], 0.4)
        self.assertEqual(summary["worst"]["value"], 3.5)
        self.assertEqual(where(summary["worst"]), "ff_hot vdd=1.32 sample 2")
        self.assertEqual(len(summary["typical"]), 4)

    def test_labels(self):
        self.assertEqual(self.lines["phase_margin"]["label"], "model")
        self.assertEqual(self.lines["model_settle_typical_low"]["label"], "model")
        # pump and noise hold drawn analog blocks only, next to the undrawn pfd
        self.assertEqual(self.lines["pump_mismatch"]["label"], "extracted layout")
        self.assertEqual(self.lines["phase_noise"]["label"], "extracted layout")
        # the loop deck includes pll.spice, so the undrawn pump_buffer makes it schematic
        self.assertEqual(self.lines["settle"]["label"], "schematic")
        self.assertEqual(self.lines["buffer_stability"]["label"], "schematic")

    def test_model_row_worst(self):
        summary = self.lines["phase_margin"]["summary"]
        self.assertEqual(summary["worst"]["value"], 51.5)
        self.assertEqual(where(summary["worst"]), "ss_cold band=1")

    def test_stretch_miss_and_pending_are_printed(self):
        self.assertFalse(self.lines["phase_noise"]["summary"]["met"])
        self.assertIn("missed (stretch row)", self.lines["phase_noise"]["cells"][-1])
        self.assertEqual(self.lines["phase_noise"]["summary"]["worst"]["value"], -80)
        self.assertIsNone(self.lines["lock_time"]["summary"])
        self.assertIn("not measured, open: the model is not run in this case", self.lines["lock_time"]["cells"][-1])

    def test_variant_pending_does_not_reach(self):
        self.assertEqual(self.lines["settle"]["cells"][-1], "met")


class Orders(unittest.TestCase):

    def test_reversed_rows_give_the_same_worst(self):
        forward = lines_by_row(case("values"))
        backward = lines_by_row(case("values_reversed"))
        for row in ("settle", "phase_offset", "phase_margin", "pump_mismatch", "buffer_stability", "phase_noise"):
            with self.subTest(row=row):
                first, second = forward[row]["summary"], backward[row]["summary"]
                self.assertEqual(first["worst"]["value"], second["worst"]["value"])
                self.assertEqual(where(first["worst"]), where(second["worst"]))
                self.assertEqual(first["least"], second["least"])

    def test_margin_both_orders(self):
        spec = {"name": "offset", "min": -50, "max": 50, "unit": "ps"}
        low = {"corner": "tt", "at": (), "sample": None, "value": -41.0, "unit": "ps", "text": "tt"}
        high = {"corner": "ss_cold", "at": (), "sample": None, "value": 40.0, "unit": "ps", "text": "ss_cold"}
        self.assertEqual(datasheet.summarize(spec, [low, high])["worst"]["value"], -41)
        self.assertEqual(datasheet.summarize(spec, [high, low])["worst"]["value"], -41)
        high["value"] = 42.0
        self.assertEqual(datasheet.summarize(spec, [low, high])["worst"]["value"], 42)
        self.assertEqual(datasheet.summarize(spec, [high, low])["worst"]["value"], 42)

    def test_row_without_tt(self):
        spec = {"name": "duty", "min": 45, "max": 55, "unit": "%", "corners": ["ss_cold", "ss_hot"]}
        cold = {"corner": "ss_cold", "at": (), "sample": 1, "value": 47.0, "unit": "%", "text": "ss_cold sample 1"}
        hot = {"corner": "ss_hot", "at": (), "sample": 2, "value": 52.0, "unit": "%", "text": "ss_hot sample 2"}
        summary = datasheet.summarize(spec, [cold, hot])
        self.assertEqual(summary["typical"], [])
        self.assertEqual(datasheet.typical_text(summary["typical"]), "not run at tt")
        self.assertEqual(summary["worst"]["value"], 47)
        del spec["corners"]
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.summarize(spec, [cold, hot])


class Output(unittest.TestCase):

    def test_whole_datasheet(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "datasheet.md")
            code, errors = generate(case("values"), out)
            self.assertEqual(code, 0, errors)
            with open(out) as handle:
                text = handle.read()
        self.assertIn("This file is generated by `python3 doc/datasheet.py", text)
        self.assertIn("test run", text)
        self.assertIn("| Settling from a preset 2% below target | every corner, bands 0 and 1 | 12 | "
                      "20 (band 0), 30 (band 1) | 60 (ss_cold, band 1) | ≤ 70 |", text)
        self.assertIn("| Static phase offset, t(fb) − t(ref) | every corner, bands 0 and 1, ref with 80 ps edges "
                      "(0 to 100%) from 200 Ω | −30 |", text)
        self.assertIn("| ref | input | reference clock, CMOS levels, with edges of 80 ps or less (0 to 100%) from "
                      "200 Ω or less, as in the `loop` bench.", text)
        self.assertIn("fails the specification's 50 ps at ss_cold with 300 ps edges |", text)
        # the drive goes on the offset row alone
        self.assertNotIn("from 200 Ω | 12 |", text)
        self.assertIn("| Loop phase margin, with the V-to-I's response |", text)
        self.assertIn("| tt | 1 | 1.08 | 3.14 | 1.79 | 0.569 |", text)
        # 23 against 20 cycles
        self.assertIn("| 15.0 | ≤ 20 | met |", text)
        self.assertIn("| drawn core | 45,000 |", text)
        self.assertIn("| ss_cold | 0.7100 | 0.7214 | +11.4 |", text)
        self.assertIn("| ff_hot | 0.5030 | 0.5027 | −0.3 |", text)


class Reference(unittest.TestCase):

    def test_drive_follows_the_loop_bench(self):
        self.assertEqual(datasheet.REF_EDGE_PS, f"{datasheet.loop.REF_EDGE * 1e12:.0f}")
        self.assertEqual(datasheet.REF_OHMS, f"{datasheet.loop.REF_SOURCE_OHMS:g}")

    def test_limit_from_the_configuration(self):
        text = datasheet.reference_text({"spec": [{"name": "phase_offset", "min": -40, "max": 40}]})
        self.assertIn("specification's 40 ps", text)

    def test_missing_offset_row_fails(self):
        for specs in ([], [{"name": "phase_offset", "min": -50}]):
            with self.subTest(specs=specs), self.assertRaises(datasheet.DatasheetError):
                datasheet.reference_text({"spec": specs})


class Wiring(unittest.TestCase):

    def test_difference_by_corner_and_band(self):
        lines = datasheet.wiring_lines(REPORTS, ["tt", "ss_cold", "ff_hot"])
        self.assertEqual(lines[0], ["tt", "0.5480", "0.5495", "+1.5"])
        self.assertEqual([line[0] for line in lines], ["tt", "ss_cold", "ff_hot"])

    def test_missing_corner_fails(self):
        with self.assertRaises(datasheet.DatasheetError) as caught:
            datasheet.wiring_lines(REPORTS, ["tt", "ss_cold", "ss_hot", "ff_hot"])
        self.assertIn("ss_hot", str(caught.exception))

    def test_missing_configuration_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "vco", "spec"))
            with open(os.path.join(folder, "vco", "spec", "values.csv"), "w") as handle:
                handle.write("row,where,value,unit,netlist\nvctrl_target,tt band=1,0.5,V,layout\n")
            with self.assertRaises(datasheet.DatasheetError) as caught:
                datasheet.wiring_lines(folder, ["tt"])
        self.assertIn("cannot read", str(caught.exception))


class Slopes(unittest.TestCase):

    def setUp(self):
        self.config = datasheet.read_config(CONFIG, ROOT)
        self.values = datasheet.read_values(case("values"), {corner["name"] for corner in self.config["corner"]})

    def slopes(self, runs):
        return datasheet.slope_lines(runs, self.config, self.values, ROOT)

    def runs_with(self, folder, log):
        """A copy of the good runs with tt band=1 vdd=1.08's log replaced."""
        runs = os.path.join(folder, "runs")
        shutil.copytree(RUNS, runs)
        shutil.copy(os.path.join(CASES, log), os.path.join(runs, "vco", "tt_band_1_vdd_1.08", "command.log"))
        return runs

    def test_every_case_in_order(self):
        label, lines = self.slopes(RUNS)
        self.assertEqual(label, "extracted layout")
        self.assertEqual([line[:3] for line in lines],
                         [["tt", "0", "1.08"], ["tt", "0", "1.32"], ["tt", "1", "1.08"], ["tt", "1", "1.32"]])
        self.assertEqual(lines[1], ["tt", "0", "1.32", "4.04", "3.09", "0.764"])

    def test_low_and_high_the_right_way_round(self):
        # 3.13906 GHz/V below 0.6 V and 1.78731 above, so swapping them would give 1.756
        _, lines = self.slopes(RUNS)
        self.assertEqual(lines[2], ["tt", "1", "1.08", "3.14", "1.79", "0.569"])
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(datasheet.DatasheetError) as caught:
                self.slopes(self.runs_with(folder, "datasheet_vco_ratio_inverted.log"))
        self.assertIn("slope_ratio 1.75631 is not slope_high over slope_low (0.5694)", str(caught.exception))

    def test_missing_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = self.runs_with(folder, "datasheet_vco_no_ratio.log")
            code, errors = generate(case("values"), os.path.join(folder, "datasheet.md"), runs=runs)
            self.assertNotEqual(code, 0)
            self.assertIn("tt_band_1_vdd_1.08/command.log: no slope_ratio in the log", errors)
            self.assertFalse(os.path.exists(os.path.join(folder, "datasheet.md")))

    def test_garbled_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = self.runs_with(folder, "datasheet_vco_garbled.log")
            code, errors = generate(case("values"), os.path.join(folder, "datasheet.md"), runs=runs)
            self.assertNotEqual(code, 0)
            self.assertIn("slope_high_ghz_per_v '1.787.31' is not a number", errors)
            self.assertFalse(os.path.exists(os.path.join(folder, "datasheet.md")))

    def test_figure_not_finite_or_twice(self):
        good = os.path.join(RUNS, "vco", "tt_band_0_vdd_1.08", "command.log")
        with open(good) as handle:
            text = handle.read()
        for change, says in [("slope_ratio = nan", "'nan' is not finite"), ("slope_ratio =", "'' is not a number"),
                             ("slope_ratio = 0.645181\nslope_ratio = 0.645181", "printed 2 times")]:
            with self.subTest(change=change), tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, "command.log")
                with open(path, "w") as handle:
                    handle.write(text.replace("slope_ratio = 0.645181", change))
                with self.assertRaises(datasheet.DatasheetError) as caught:
                    datasheet.log_figures(path, datasheet.SLOPES)
                self.assertIn(says, str(caught.exception))

    def test_missing_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            code, errors = generate(case("values"), os.path.join(folder, "datasheet.md"), runs=folder)
        self.assertNotEqual(code, 0)
        self.assertIn("cannot read", errors)
        self.assertIn("tt_band_0_vdd_1.08", errors)

    def test_case_without_value(self):
        self.values["vctrl_target"] = [entry for entry in self.values["vctrl_target"]
                                       if entry["text"] != "tt band=1 vdd=1.32"]
        with self.assertRaises(datasheet.DatasheetError) as caught:
            self.slopes(RUNS)
        self.assertIn("no vctrl_target value at tt band=1 vdd=1.32", str(caught.exception))

    def test_configuration_without_vco_rows(self):
        self.config["spec"] = [spec for spec in self.config["spec"] if spec["name"] != "vctrl_target"]
        with self.assertRaises(datasheet.DatasheetError) as caught:
            self.slopes(RUNS)
        self.assertIn("no row of the configuration runs the vco bench", str(caught.exception))


class Project(unittest.TestCase):

    def test_every_row_of_the_project_is_known(self):
        config = datasheet.read_config(os.path.join(ROOT, "signoff", "pll.toml"), ROOT)
        names = {spec["name"] for spec in config["spec"]}
        self.assertEqual(names - datasheet.KNOWN, set())
        self.assertIn("gain_margin", names)
        self.assertIn("lock_vctrl", names)


class Failures(unittest.TestCase):

    def check_fails(self, values, says):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "datasheet.md")
            code, errors = generate(values, out)
            self.assertNotEqual(code, 0)
            self.assertIn(says, errors)
            self.assertFalse(os.path.exists(out))

    def test_missing_file(self):
        self.check_fails(os.path.join(CASES, "datasheet_no_such_file.csv"), "cannot read")

    def test_garbled_value(self):
        self.check_fails(case("values_garbled"), "'3B.0' is not a number")

    def test_bad_header(self):
        self.check_fails(case("values_bad_header"), "header")

    def test_empty(self):
        self.check_fails(case("values_empty"), "no values")

    def test_missing_row(self):
        self.check_fails(case("values_missing_row"), "row settle has no value")

    def test_unknown_row(self):
        self.check_fails(case("values_unknown_row"), "does not know: jitter")

    def test_wrong_unit(self):
        self.check_fails(case("values_wrong_unit"), "row phase_offset: unit")

    def test_unknown_corner(self):
        self.check_fails(case("values_bad_corner"), "unreadable place 'ss_warm band=1'")

    def test_area_from_the_cells_own_configuration(self):
        config = datasheet.read_config(CONFIG, ROOT)
        areas = {name: source for name, _, source, _ in datasheet.core_areas(config, REPORTS)}
        self.assertEqual(areas["vco"], "vco")
        self.assertEqual(areas["vco_amp"], "a_vco_rc")

    def test_missing_area(self):
        with tempfile.TemporaryDirectory() as folder:
            code, errors = generate(case("values"), os.path.join(folder, "datasheet.md"), reports=folder)
        self.assertNotEqual(code, 0)
        self.assertIn("no charge_pump.area_um2", errors)

    def test_script_exit_code(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, GENERATOR, case("values_garbled"), "--run", "test run",
                                     "--config", CONFIG, "--pending", PENDING, "--reports", REPORTS,
                                     "--out", os.path.join(folder, "datasheet.md")],
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("datasheet:", result.stderr)


if __name__ == "__main__":
    unittest.main()
