"""Lock detector's testbench around the model (Verilator) and its reset test (Icarus)."""

import argparse
import os
import re
import subprocess
import sys

from loop import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DETECTOR = os.path.join(ROOT, "rtl", "lock_detect.sv")
MODEL = os.path.join(ROOT, "model", "pll_model.sv")
MODEL_TESTBENCH = os.path.join(ROOT, "tests", "lock_detect_model_tb.sv")
RESET_TESTBENCH = os.path.join(ROOT, "tests", "lock_detect_reset_tb.sv")
PARAMETERS = os.path.join(ROOT, "tests", "cases", "model_tt_band0.txt")
TIME_LIMIT_S = 900


def summary(text, names, source):
    """Integer 'name = N' lines of a testbench's output, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{source} printed {len(found)} lines of {name}, not one")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{source} printed {name} = {found[0]}, not a count")
        values[name] = int(found[0])
    return values


def read_model_testbench(text):
    """failures and checks of the testbench around the model, against its pass and FAIL lines."""
    values = summary(text, ("failures", "checks"), "the testbench around the model")
    passed = len(re.findall(r"^pass: ", text, re.M))
    failed = len(re.findall(r"^FAIL: ", text, re.M))
    if failed != values["failures"] or passed + failed != values["checks"]:
        raise BenchError(f"the testbench around the model printed {passed} passes and {failed} failures "
                         f"but counts {values['checks']} checks and {values['failures']} failures")
    return values


def read_reset_test(text):
    """unknown_outputs, reset_checks and reset_failures of the reset test."""
    values = summary(text, ("unknown_outputs", "reset_checks", "reset_failures"), "the reset test")
    failed = len(re.findall(r"^FAIL: ", text, re.M))
    if failed != values["reset_failures"] or values["reset_checks"] < failed:
        raise BenchError(f"the reset test printed {failed} failures but counts {values['reset_failures']} "
                         f"in {values['reset_checks']} checks")
    return values


def combine(model, reset):
    # failed reset checks other than unknown outputs (lock high in reset, lock in the first
    # edges, a state not reached) count as failures, so that none of them passes unseen
    return {
        "failures": model["failures"] + reset["reset_failures"],
        "checks": model["checks"],
        "unknown_outputs": reset["unknown_outputs"],
    }


def run(command, log, what, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} passed its {TIME_LIMIT_S} s limit")
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{what} stopped with exit code {result.returncode}; see {log}")
    return result.stdout


def model_testbench(folder, parameters):
    if not os.path.isfile(parameters):
        raise BenchError(f"no model parameters at {parameters}")
    build = os.path.join(folder, "model_tb")
    run(["verilator", "--binary", "--timing", "-Wno-ZERODLY", "-j", "2", "--top-module", "lock_detect_model_tb",
         "-Mdir", build, "-o", "lock_detect_model_tb", DETECTOR, MODEL, MODEL_TESTBENCH],
        "model_tb_build.log", "building the testbench around the model", folder)
    text = run([os.path.join(build, "lock_detect_model_tb"), f"+params={parameters}"],
               "model_tb.log", "the testbench around the model", folder)
    return read_model_testbench(text)


def reset_test(folder):
    compiled = os.path.join(folder, "lock_detect_reset_tb.vvp")
    run(["iverilog", "-g2012", "-Wall", "-o", compiled, DETECTOR, RESET_TESTBENCH],
        "reset_tb_build.log", "building the reset test", folder)
    text = run(["vvp", "-n", compiled], "reset_tb.log", "the reset test", folder)
    return read_reset_test(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else build/logic_bench)")
    parser.add_argument("--params", default=PARAMETERS, help="model parameter file (default: the tt band 0 case)")
    arguments = parser.parse_args()
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    model = model_testbench(folder, os.path.abspath(arguments.params))
    reset = reset_test(folder)
    print(f"model testbench: {model['checks']} checks, {model['failures']} failed")
    print(f"reset test: {reset['reset_checks']} checks, {reset['reset_failures']} failed, "
          f"{reset['unknown_outputs']} unknown outputs")
    for name, value in combine(model, reset).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
