"""Loop gain of the VCO's amplifier, broken at the gates of its inverting input pair.

Both loops of the amplifier pass through those gates: the main loop through the V-to-I device and
sense, and the Miller loop through the compensation capacitor, which lands on minus. The deck
benches/vco_amp.sp runs on vco_amp_split, a copy of the run's vco_amp whose input pair takes its
gates from a port of its own. Middlebrook's double injection (a voltage run through vinj and a
current run through iinj at each level of vctrl) gives the loop gain there whatever the
impedances on either side of the break.
"""

import os
import re
import sys

import numpy as np

import measure
import merged

ROOT = merged.ROOT
DECK = os.path.join("benches", "vco_amp.sp")
LEVELS = (0.40, 0.60, 0.80)
SWEEP = "dec 40 1k 10g"
CELL = "vco_amp"
SPLIT_CELL = "vco_amp_split"
# the break: the amplifier's side of it (minus, with sense and the Miller capacitor) and the gates' side
SOURCE_NODE = "sense"
LOAD_NODE = "gate"
INPUT_PAIR = {"side_a", "tail"}
# the current through vinj, from the gates to sense
PROBE = "probe"
MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.IGNORECASE)
# the loop gain at the lowest frequency must lie this near 0 degrees, as a negative feedback loop's does
LOW_PHASE_LIMIT = 45.0

BenchError = merged.BenchError


def net(name):
    """The schematic's net of a node; with wire resistance extracted, a net's other pieces are NET__*."""
    return name.split("__", 1)[0]


def split_cell(netlist_text):
    """The run's vco_amp as vco_amp_split, with the gates of the inverting input pair on a port after minus."""
    match = re.search(rf"(?ims)^\.subckt\s+{CELL}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", netlist_text)
    if not match:
        raise BenchError(f"the run's netlist has no subcircuit {CELL}")
    ports = match.group(1).split()
    if "minus" not in ports or LOAD_NODE in ports:
        raise BenchError(f"{CELL} has ports {' '.join(ports)}, without minus or with {LOAD_NODE} already")
    split_ports = list(ports)
    split_ports.insert(ports.index("minus") + 1, LOAD_NODE)
    if LOAD_NODE in re.findall(r"\S+", match.group(2)):
        raise BenchError(f"{CELL} already has a net named {LOAD_NODE}")

    lines = []
    moved = 0
    for line in match.group(2).splitlines():
        fields = line.split()
        if line.startswith("+"):
            raise BenchError("continuation lines are not read; the extracted netlist has none")
        if len(fields) >= 6 and fields[0].lower().startswith("x") and MOS.match(fields[5]) and net(fields[2]) == "minus":
            if {net(fields[1]), net(fields[3])} != INPUT_PAIR:
                raise BenchError(f"a transistor outside the input pair has its gate on minus: {line}")
            fields[2] = LOAD_NODE
            line = " ".join(fields)
            moved += 1
        lines.append(line)
    if moved == 0:
        raise BenchError(f"no transistor of {CELL} has its gate on minus")
    text = "\n".join([f".subckt {SPLIT_CELL} {' '.join(split_ports)}"] + lines + [f".ends {SPLIT_CELL}", ""])
    return text, moved


def voltage_file(index):
    return f"amp_voltage_{index}.txt"


def current_file(index):
    return f"amp_current_{index}.txt"


def parts(name, vector):
    return [f"let {name}_real = real({vector})", f"let {name}_imag = imag({vector})"]


def columns(*names):
    return " ".join(f"{name}_{part}" for name in names for part in ("real", "imag"))


def control(levels=LEVELS, sweep=SWEEP):
    """The deck's control block: at each level of vin, an .ac with vinj driven and one with iinj driven."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save {SOURCE_NODE} {LOAD_NODE} vinj#branch"]
    for index, level in enumerate(levels):
        lines += [
            "",
            f"alterparam vin = {level:g}",
            "reset",
            "alter vinj acmag = 1",
            "alter iinj acmag = 0",
            f"ac {sweep}",
            *parts(LOAD_NODE, f"v({LOAD_NODE})"),
            *parts(SOURCE_NODE, f"v({SOURCE_NODE})"),
            f"wrdata {voltage_file(index)} {columns(LOAD_NODE, SOURCE_NODE)}",
            "alter vinj acmag = 0",
            "alter iinj acmag = 1",
            f"ac {sweep}",
            *parts(PROBE, "i(vinj)"),
            f"wrdata {current_file(index)} {columns(PROBE)}",
        ]
    return "\n".join(lines + [".endc", ""])


def read_complex(path, names):
    """Frequency and complex vectors from a wrdata file whose columns are NAME_real and NAME_imag."""
    columns = [f"{name}_{part}" for name in names for part in ("real", "imag")]
    table = measure.read_table(path, ["frequency"] + columns)
    return table["frequency"], {name: table[f"{name}_real"] + 1j * table[f"{name}_imag"] for name in names}


def loop_gain(voltage_ratio, current_ratio):
    """Middlebrook's combination of the voltage and current injection ratios into the loop gain."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def injection_ratios(voltage, current):
    """Tv = -v(source side) / v(load side) with vinj driven, and Ti = i(into the source side) / i(into the
    gates) with 1 A from iinj into the source side. The probe current runs from the gates through vinj to sense."""
    tv = -voltage[SOURCE_NODE] / voltage[LOAD_NODE]
    into_gates = -current[PROBE]
    ti = (1 - into_gates) / into_gates
    return tv, ti


def margin(frequency, loop):
    """Phase margin in degrees and unity-gain frequency of a loop gain, the worst where |T| falls through 1
    more than once. The phase is unwrapped from the lowest frequency, where T must be positive."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 2 or frequency.size != loop.size:
        raise BenchError("the loop gain needs two or more points")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise BenchError("the loop gain has a point that is zero or not finite")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > LOW_PHASE_LIMIT:
        raise BenchError(f"the loop gain's phase is {phase[0]:.1f} degrees at {frequency[0]:.4g} Hz, "
                         "not that of a negative feedback loop")
    level = np.log(np.abs(loop))
    if level[0] <= 0:
        raise BenchError(f"the loop gain is below 1 at {frequency[0]:.4g} Hz")
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if falls.size == 0:
        raise BenchError(f"the loop gain does not fall through 1 below {frequency[-1]:.4g} Hz")
    results = []
    for index in falls:
        share = level[index] / (level[index] - level[index + 1])
        position = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
        crossing = phase[index] + share * (phase[index + 1] - phase[index])
        results.append((180.0 + crossing, float(np.exp(position))))
    return min(results)


def level_name(level):
    return f"{level:.2f}".replace(".", "v")


def figures(folder, levels=LEVELS):
    """Margin and unity-gain frequency at each level from the run's files, and the worst margin."""
    result = {}
    margins = []
    for index, level in enumerate(levels):
        frequency, voltage = read_complex(os.path.join(folder, voltage_file(index)), [LOAD_NODE, SOURCE_NODE])
        current_frequency, current = read_complex(os.path.join(folder, current_file(index)), [PROBE])
        if current_frequency.shape != frequency.shape or not np.allclose(current_frequency, frequency, rtol=1e-9):
            raise BenchError(f"the voltage and current runs at {level:g} V have different frequencies")
        tv, ti = injection_ratios(voltage, current)
        phase_margin, unity = margin(frequency, loop_gain(tv, ti))
        result[f"margin_at_{level_name(level)}_deg"] = phase_margin
        result[f"unity_at_{level_name(level)}_mhz"] = unity / 1e6
        margins.append(phase_margin)
    result["phase_margin_deg"] = min(margins)
    return result


def run_text(deck_text, levels=LEVELS):
    """A deck whose circuit ends at .end, with the control block put before it."""
    lines = deck_text.rstrip().splitlines()
    if not lines or not re.match(r"(?i)^\s*\.end\s*$", lines[-1]):
        raise BenchError("the deck does not end in .end")
    if any(re.match(r"(?i)^\s*\.control\b", line) for line in lines):
        raise BenchError("the deck has a control block of its own")
    return "\n".join(lines[:-1] + [control(levels), ".end", ""])


def main():
    if len(sys.argv) != 1:
        raise BenchError("usage: vco_amp.py")
    folder = os.path.abspath(merged.environment("SIGNOFF_DIR"))
    header_path = merged.environment("SIGNOFF_HEADER")
    netlist_path = merged.environment("SIGNOFF_NETLIST")
    header_text = merged.read(header_path)
    cells = merged.read(netlist_path)

    split, moved = split_cell(cells)
    split_path = os.path.join(folder, "cells_split.spice")
    with open(split_path, "w") as handle:
        handle.write(cells.rstrip("\n") + "\n\n" + split)
    print(f"split_gates = {moved}")

    for index in range(len(LEVELS)):
        for name in (voltage_file(index), current_file(index)):
            path = os.path.join(folder, name)
            if os.path.exists(path):
                os.remove(path)
    text = run_text(merged.read(os.path.join(ROOT, DECK)))
    merged.run_deck(folder, "run.sp", merged.build_deck(text, header_text, header_path, cells, split_path, ROOT))
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"vco_amp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
