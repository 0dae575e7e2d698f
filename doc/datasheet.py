"""Write the datasheet from a signoff run's spec/values.csv."""

import argparse
import csv
import fnmatch
import glob
import json
import math
import os
import re
import shlex
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop  # noqa: E402

ANALOG = ("charge_pump", "pump_buffer", "vco", "vco_amp")
HEADER = ["row", "where", "value", "unit", "netlist"]

# figures that no netlist label fits: the model, and the lock detector's logic and flow
FIGURE_SOURCES = {
    "model": "model",
    "logic": "RTL testbench",
    "flow": "routed lock detector",
}

# every row that the datasheet prints: (row, parameter)
SECTIONS = [
    ("Lock and settling", [
        ("settle", "Settling from a preset 2% below target"),
        ("settle_typical_low", "Settling at tt, band 0"),
        ("settle_typical_high", "Settling at tt, band 1"),
        ("model_settle_typical_low", "Model settling at tt, band 0"),
        ("model_settle_typical_high", "Model settling at tt, band 1"),
        ("lock_time", "Lock time from enable, filter discharged"),
        ("lock", "Frequency error in lock"),
        ("lock_typical", "Frequency error in lock, tt"),
        ("lock_detect", "Lock detector output at the end of the run"),
    ]),
    ("Phase and timing", [
        ("phase_offset", "Static phase offset, t(fb) − t(ref)"),
        ("period_deviation", "Peak clk_out period deviation"),
        ("phase_noise", "Phase noise at 1 MHz offset, estimate from .noise"),
    ]),
    ("Stability", [
        ("phase_margin", "Loop phase margin, with the V-to-I's response"),
        ("gain_margin", "Loop gain margin, with the V-to-I's response"),
        ("buffer_stability", "Pump buffer phase margin"),
        ("vco_amp_stability", "VCO amplifier phase margin"),
    ]),
    ("Control voltage and charge pump", [
        ("vctrl_target", "vctrl at the target frequency"),
        ("lock_vctrl", "vctrl at the lock frequency over the mismatch samples"),
        ("pump_mismatch", "Pump up/down mismatch, 0.40 to 0.80 V"),
        ("pump_charge_offset", "Net pump charge as a phase offset"),
    ]),
    ("Output clock", [
        ("fb_follows_top", "Divider at the VCO's top, 8 fb / clk_out at vctrl = vdd"),
        ("fb_follows_top_nominal", "Divider at the VCO's top, nominal"),
        ("clk_duty", "clk_out duty cycle at the lock frequency"),
        ("clk_duty_nominal", "clk_out duty cycle at the lock frequency, nominal"),
    ]),
    ("Power", [
        ("power", "Supply power in lock"),
    ]),
    ("Lock detector", [
        ("logic_failures", "Failed checks of the testbench around the model"),
        ("logic_checks", "Checks made by the testbench"),
        ("logic_reset", "Unknown outputs after reset"),
        ("flow_setup_slack", "Worst setup slack, slow and fast corners"),
        ("flow_hold_slack", "Worst hold slack, slow and fast corners"),
        ("flow_violations", "Routing violations"),
    ]),
]
PLOTS = [
    ("vco_tuning.png", "VCO tuning at every corner in both bands"),
    ("lock_transient.png", "Lock transient of the extracted loop at tt in band 0"),
    ("drawn_core.png", "The drawn core"),
]
SLOPES = ("slope_low_ghz_per_v", "slope_high_ghz_per_v", "slope_ratio")
UNITS = {"us": "µs", "deg": "°", "reference cycles": "ref. cycles"}
# the ref drive of the loop bench, which the static phase offset depends on
REF_EDGE_PS = f"{loop.REF_EDGE * 1e12:.0f}"
REF_OHMS = f"{loop.REF_SOURCE_OHMS:g}"
DRIVEN_ROWS = ("phase_offset",)
KNOWN = {row for _, rows in SECTIONS for row, _ in rows}
AGREEMENT = re.compile(r"^\s*abs\(\s*spec\.(\w+)\s*/\s*spec\.(\w+)\s*-\s*1\s*\)\s*\*\s*100\s*$")
WHERE = re.compile(r"^(\w+)((?: \w+=[^ =]+)*)(?: sample (\d+))?$")


class DatasheetError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def read_config(path, root):
    """The configuration with its included limits, as one dictionary of lists."""
    config = read_toml(path)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {"corner": [], "spec": [], "goal": [], "bench": [], "cell": [], "library": config.get("library", {})}
    for part in [config] + [read_toml(os.path.join(root, name)) for name in includes]:
        for key in ("corner", "spec", "goal", "bench", "cell"):
            merged[key].extend(part.get(key, []))
    if not merged["corner"] or not merged["spec"]:
        raise DatasheetError(f"{path}: no corners or no [[spec]] rows")
    return merged


def read_pending(path, name):
    """Reasons of the pending list, by row, for this configuration's spec and goals."""
    rows = {"spec": [], "goals": []}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) != 3 or parts[1] not in rows:
            continue
        if fnmatch.fnmatchcase(name, parts[0]) or name.startswith(parts[0] + "-"):
            rows[parts[1]].append((parts[2], reason.strip()))
    return rows


def pending_reason(pending, kind, row):
    for pattern, reason in pending[kind]:
        if fnmatch.fnmatchcase(row, pattern):
            return reason
    return None


def parse_where(text, corners, source):
    match = WHERE.match(text)
    if not match or match.group(1) not in corners:
        raise DatasheetError(f"{source}: unreadable place '{text}'")
    at = tuple(tuple(item.split("=")) for item in match.group(2).split())
    sample = int(match.group(3)) if match.group(3) else None
    return {"corner": match.group(1), "at": at, "sample": sample, "text": text}


def read_values(path, corners):
    """Values by row, each a dict of corner, at, sample, value and unit."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(HEADER)}")
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no values")
    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        source = f"{path}:{number}"
        if len(line) != len(HEADER):
            raise DatasheetError(f"{source}: {len(line)} fields, not {len(HEADER)}")
        row, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{source}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{source}: value '{text}' is not finite")
        entry = parse_where(where, corners, source)
        entry.update(value=value, unit=unit)
        rows.setdefault(row, []).append(entry)
    return rows


def bench_cells(bench, library, root):
    """Blocks that a bench simulates: its cell list, or its deck's circuit includes."""
    if "deck" in bench:
        try:
            with open(os.path.join(root, bench["deck"])) as handle:
                text = handle.read()
        except OSError as error:
            raise DatasheetError(f"bench {bench['name']}: {error}") from error
        cells = set()
        for name in re.findall(r"(?im)^\.include\s+\$ROOT/circuits/(\w+)\.spice\s*$", text):
            cells.update(library if name == "pll" else [name])
        return cells
    cells = bench.get("cell", [])
    return {cells} if isinstance(cells, str) else set(cells)


def source_label(figure, config, root):
    """model, extracted layout or schematic, judged from the row's bench."""
    bench_name = figure.split(".")[0]
    if bench_name in FIGURE_SOURCES:
        return FIGURE_SOURCES[bench_name], bench_name
    benches = [bench for bench in config["bench"] if bench["name"] == bench_name]
    if len(benches) != 1:
        raise DatasheetError(f"figure {figure}: {len(benches)} benches named {bench_name}")
    library = config["library"].get("cells", [])
    analog = bench_cells(benches[0], library, root) & set(ANALOG)
    if not analog:
        raise DatasheetError(f"figure {figure}: bench {bench_name} simulates no analog block")
    drawn = {cell["name"] for cell in config["cell"] if cell.get("layout")}
    return ("extracted layout" if analog <= drawn else "schematic"), bench_name


def margin(value, spec):
    """Distance inside the nearer limit, negative outside."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    if not sides:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return min(sides)


def summarize(spec, entries):
    """Least, typical and worst of a row's values, and whether every value meets the limit."""
    if not entries:
        raise DatasheetError(f"row {spec['name']} has no value")
    units = {entry["unit"] for entry in entries}
    if units != {spec.get("unit", "")}:
        raise DatasheetError(f"row {spec['name']}: unit {sorted(units)} against {spec.get('unit', '')!r}")
    typical = [entry for entry in entries if entry["corner"] == "tt"]
    if not typical and "tt" in spec.get("corners", ["tt"]):
        raise DatasheetError(f"row {spec['name']} has no value at tt")
    worst = entries[0]
    for entry in entries[1:]:
        if margin(entry["value"], spec) < margin(worst["value"], spec):
            worst = entry
    return {
        "least": min(entry["value"] for entry in entries),
        "typical": typical,
        "worst": worst,
        "met": all(margin(entry["value"], spec) >= 0 for entry in entries),
        "count": len(entries),
    }


def number(value):
    """Three significant digits, integers as integers, a real minus sign."""
    if value == int(value) and abs(value) < 1e6:
        text = str(int(value))
    else:
        places = max(0, 2 - int(math.floor(math.log10(abs(value)))))
        text = f"{value:.{places}f}"
    return text.replace("-", "−")


def qualifier(entry, keys):
    words = []
    for key, value in entry["at"]:
        if key not in keys:
            continue
        words.append(f"band {value}" if key == "band" else f"{value} V" if key == "vdd" else f"{key} {value}")
    return ", ".join(words)


def varying(entries):
    """The at keys that take more than one value among entries."""
    seen = {}
    for entry in entries:
        for key, value in entry["at"]:
            seen.setdefault(key, set()).add(value)
    return {key for key, values in seen.items() if len(values) > 1}


def typical_text(typical):
    if not typical:
        return "not run at tt"
    if any(entry["sample"] is not None for entry in typical) or len(typical) > 4:
        low = min(entry["value"] for entry in typical)
        high = max(entry["value"] for entry in typical)
        return f"{number(low)} to {number(high)} ({len(typical)} values)"
    keys = varying(typical)
    if not keys:
        return number(typical[0]["value"])
    return ", ".join(f"{number(entry['value'])} ({qualifier(entry, keys)})" for entry in typical)


def worst_text(worst):
    words = [worst["corner"]]
    keys = {key for key, _ in worst["at"]}
    words += [part for part in [qualifier(worst, keys)] if part]
    if worst["sample"] is not None:
        words.append(f"sample {worst['sample']}")
    return f"{number(worst['value'])} ({', '.join(words)})"


def spec_entries(spec, corner_order):
    """The places at which a row is run, for a row without values."""
    at = spec.get("at", {})
    keys = sorted(at)
    places = [()]
    for key in keys:
        values = at[key] if isinstance(at[key], list) else [at[key]]
        places = [place + ((key, f"{value:g}"),) for place in places for value in values]
    samples = range(1, spec["samples"] + 1) if spec.get("samples") else [None]
    return [{"corner": corner, "at": place, "sample": sample}
            for corner in spec.get("corners", corner_order) for place in places for sample in samples]


def conditions_text(entries, corner_order):
    corners = [name for name in corner_order if any(entry["corner"] == name for entry in entries)]
    words = ["every corner" if len(corners) == len(corner_order) else ", ".join(corners)]
    seen = {}
    for entry in entries:
        for key, value in entry["at"]:
            seen.setdefault(key, set()).add(value)
    for key in sorted(seen):
        values = sorted(seen[key], key=float)
        joined = " and ".join(values) if len(values) < 3 else ", ".join(values)
        if key == "band":
            words.append(f"band{'s' if len(values) > 1 else ''} {joined}")
        elif key == "vdd":
            words.append(f"{joined} V")
        else:
            words.append(f"{key} {joined}")
    samples = {entry["sample"] for entry in entries if entry["sample"] is not None}
    if samples:
        words.append(f"{len(samples)} mismatch samples")
    return ", ".join(words)


def plain(value):
    return f"{value:g}".replace("-", "−")


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{plain(spec['min'])} to {plain(spec['max'])}"
    if "min" in spec:
        return f"≥ {plain(spec['min'])}"
    return f"≤ {plain(spec['max'])}"


def status_text(spec, summary, reason):
    if summary is None:
        status = "not measured"
    elif summary["met"]:
        status = "met"
    else:
        status = "missed"
    if spec.get("stretch"):
        status += " (stretch row)"
    if reason:
        status = ("met, still open" if status == "met" else "unmet") + f": {reason}"
        if summary is None:
            status = f"not measured, open: {reason}"
    return status


def spec_lines(config, values, pending, root):
    """One table line a row, by section, checking that no row is unknown or without values."""
    specs = {spec["name"]: spec for spec in config["spec"]}
    unknown = sorted((set(specs) | set(values)) - KNOWN)
    if unknown:
        raise DatasheetError(f"rows the datasheet does not know: {', '.join(unknown)}")
    stray = sorted(set(values) - set(specs))
    if stray:
        raise DatasheetError(f"values of rows the configuration does not have: {', '.join(stray)}")
    corner_order = [corner["name"] for corner in config["corner"]]

    sections = []
    for title, rows in SECTIONS:
        lines = []
        for row, parameter in rows:
            if row not in specs:
                continue
            spec = specs[row]
            reason = pending_reason(pending, "spec", row)
            entries = values.get(row, [])
            if not entries and not reason:
                raise DatasheetError(f"row {row} has no value in the run and is not pending")
            summary = summarize(spec, entries) if entries else None
            label, bench = source_label(spec["figure"], config, root)
            if summary:
                cells = [conditions_text(entries, corner_order), number(summary["least"]),
                         typical_text(summary["typical"]), worst_text(summary["worst"])]
            else:
                cells = [conditions_text(spec_entries(spec, corner_order), corner_order), "none", "none", "none"]
            if row in DRIVEN_ROWS:
                cells[0] += f", ref with {REF_EDGE_PS} ps edges (0 to 100%) from {REF_OHMS} Ω"
            unit = spec.get("unit", "")
            source = label if label == bench else f"{label} (`{bench}`)"
            lines.append({
                "row": row,
                "summary": summary,
                "label": label,
                "cells": [parameter] + cells + [limit_text(spec), UNITS.get(unit, unit) or "–", source,
                                                 status_text(spec, summary, reason)],
            })
        if lines:
            sections.append((title, lines))
    return sections


def goal_lines(config, values, pending):
    """The model's agreement with the transistors, from the two settling rows of each goal."""
    lines = []
    for goal in config["goal"]:
        match = AGREEMENT.match(goal.get("value", ""))
        if not match:
            raise DatasheetError(f"goal {goal.get('figure')}: expression the datasheet does not know")
        model, transistors = match.groups()
        reason = pending_reason(pending, "goals", goal["figure"])
        model_values = values.get(model, [])
        transistor_values = values.get(transistors, [])
        if len(model_values) > 1 or len(transistor_values) > 1:
            raise DatasheetError(f"goal {goal['figure']}: more than one value of {model} or {transistors}")
        if model_values and transistor_values:
            agreement = abs(model_values[0]["value"] / transistor_values[0]["value"] - 1) * 100
            met = agreement <= goal["max"]
            status = "met" if met else "missed"
            if reason:
                status = ("met, still open" if met else "unmet") + f": {reason}"
            figure = number(agreement)
        elif reason:
            figure, status = "none", f"not measured, open: {reason}"
        else:
            raise DatasheetError(f"goal {goal['figure']}: no value of {model} or {transistors} and not pending")
        lines.append([f"`{model}` against `{transistors}`", figure, f"≤ {plain(goal['max'])}", status])
    return lines


def core_areas(config, reports):
    """Area of each drawn cell from the analog configurations' report.json."""
    figures = {}
    paths = sorted(glob.glob(os.path.join(reports, "*", "report.json")))
    for path in paths:
        try:
            with open(path) as handle:
                report = json.load(handle)
        except (OSError, json.JSONDecodeError) as error:
            raise DatasheetError(f"cannot read {path}: {error}") from error
        name = report.get("name", os.path.basename(os.path.dirname(path)))
        for key, value in report.get("figures", {}).items():
            # a cell's area is taken from its own configuration where it has one, as vco_rc holds vco too
            if key not in figures or name == key.split(".")[0]:
                figures[key] = (value, name, report.get("verdict"))
    areas = []
    for cell in config["cell"]:
        if not cell.get("layout"):
            continue
        key = f"{cell['name']}.area_um2"
        if key not in figures:
            raise DatasheetError(f"no {key} in any report.json under {reports}")
        value, name, verdict = figures[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DatasheetError(f"{key} = {value!r} is not an area")
        areas.append((cell["name"], value, name, verdict))
    if not areas:
        raise DatasheetError("the configuration has no drawn cell")
    return areas


def wiring_lines(reports, corner_order):
    """vctrl at target in band 1 with capacitance alone (vco) and with wire resistance too (vco_rc), by corner."""
    found = {}
    for name in ("vco", "vco_rc"):
        path = os.path.join(reports, name, "spec", "values.csv")
        entries = read_values(path, set(corner_order)).get("vctrl_target", [])
        found[name] = {entry["corner"]: entry["value"] for entry in entries
                       if ("band", "1") in entry["at"] and entry["sample"] is None}
    lines = []
    for corner in corner_order:
        if corner not in found["vco"] or corner not in found["vco_rc"]:
            raise DatasheetError(f"no vctrl_target in band 1 at {corner} from both vco and vco_rc under {reports}")
        capacitance, resistance = found["vco"][corner], found["vco_rc"][corner]
        lines.append([corner, f"{capacitance:.4f}", f"{resistance:.4f}",
                      f"{(resistance - capacitance) * 1000:+.1f}".replace("-", "−")])
    return lines


def log_figures(path, names):
    """Figures that a run printed as 'name = number' in its log, each exactly once."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    found = {}
    for name in names:
        printed = re.findall(rf"(?m)^{re.escape(name)} =(.*)$", text)
        if not printed:
            raise DatasheetError(f"{path}: no {name} in the log")
        if len(printed) > 1:
            raise DatasheetError(f"{path}: {name} is printed {len(printed)} times, not once")
        try:
            value = float(printed[0])
        except ValueError:
            raise DatasheetError(f"{path}: {name} '{printed[0].strip()}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} '{printed[0].strip()}' is not finite")
        found[name] = value
    return found


def place_key(entry):
    def normal(value):
        try:
            return f"{float(value):g}"
        except ValueError:
            return value
    return entry["corner"], frozenset((key, normal(value)) for key, value in entry["at"])


def slope_lines(runs, config, values, root):
    """The vco bench's source label, and the tuning curve's slopes below and above 0.6 V and their
    ratio from the log of every vco run."""
    corner_order = [corner["name"] for corner in config["corner"]]
    supplies = {corner["name"]: corner["vdd"] for corner in config["corner"]}
    places = {}
    for spec in config["spec"]:
        if spec["figure"].split(".")[0] != "vco":
            continue
        found = {place_key(entry): entry for entry in values.get(spec["name"], []) if entry["sample"] is None}
        for expected in spec_entries(spec, corner_order):
            key = place_key(expected)
            if key not in found:
                where = " ".join([expected["corner"]] + [f"{name}={value}" for name, value in expected["at"]])
                raise DatasheetError(f"no {spec['name']} value at {where}, so no vco run to read its slopes from")
            places.setdefault(key, found[key])
    if not places:
        raise DatasheetError("no row of the configuration runs the vco bench, so the tuning curve has no run")

    lines = []
    for entry in places.values():
        # signoff names each run's folder after its place, as written in values.csv
        folder = re.sub(r"[^\w.+-]", "_", entry["text"])
        path = os.path.join(runs, "vco", folder, "command.log")
        figures = log_figures(path, SLOPES)
        low, high, ratio = (figures[name] for name in SLOPES)
        if low <= 0 or high <= 0:
            raise DatasheetError(f"{path}: slopes of {low:g} and {high:g} GHz/V, not both positive")
        if abs(ratio - high / low) > 1e-4 * abs(ratio):
            raise DatasheetError(f"{path}: slope_ratio {ratio:g} is not slope_high over slope_low ({high / low:.4g})")
        at = dict(entry["at"])
        vdd = float(at["vdd"]) if "vdd" in at else supplies[entry["corner"]]
        lines.append([entry["corner"], at.get("band", "–"), f"{vdd:.2f}", f"{low:.2f}", f"{high:.2f}", f"{ratio:.3f}"])
    return source_label("vco.slope_ratio", config, root)[0], lines


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def plot_links(out):
    """Links to the committed plots, relative to the datasheet."""
    links = []
    for name, caption in PLOTS:
        path = os.path.join(ROOT, "doc", name)
        if not os.path.isfile(path):
            links.append(f"{caption}: not made yet (`make plots` writes `doc/{name}`).")
            continue
        links.append(f"![{caption}]({os.path.relpath(path, os.path.dirname(os.path.abspath(out)))})")
    return links


def reference_text(config):
    """The ref port's description, with the drive that the static phase offset holds with."""
    offsets = [spec for spec in config["spec"] if spec["name"] == "phase_offset"]
    if len(offsets) != 1 or "max" not in offsets[0]:
        raise DatasheetError("the configuration has no phase_offset row with a maximum")
    limit = plain(offsets[0]["max"])
    return (f"reference clock, CMOS levels, with edges of {REF_EDGE_PS} ps or less (0 to 100%) from {REF_OHMS} Ω or "
            f"less, as in the `loop` bench. A slower edge moves the static phase offset, which fails the "
            f"specification's {limit} ps at ss_cold with 300 ps edges")


def render(config, sections, goals, areas, wiring, slopes, run, command, links):
    corners = config["corner"]
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    drawn = [name for name, _, _, _ in areas]
    parts = [f"""# Achring clock multiplier

This file is generated by `{command}`. Edit the generator, not this file.

Achring is a charge-pump clock multiplier IP on IHP SG13G2 for the transmit side of Gigabit Ethernet and 10G optical-module transceivers. It multiplies a 125 MHz or 156.25 MHz reference by 8 and drives 1.0 GHz or 1.25 GHz into the serializer's 50 fF clock load. The VCO is a current-starved ring whose starving mirrors are sized for a linear control-voltage-to-frequency curve. Its V-to-I device is driven by an amplifier of its own (`vco_amp`) that forces vctrl across a polysilicon resistor network against 0.28 vdd, so the control current carries no threshold. The pump current follows the ring's own current: a sink in the VCO bias copies the legs' unit current into the pump's diode, so the pump current falls where the ring needs less current and its gain is high, with one feed unit from ibias and a start-up boost below about 0.4 V of vctrl for the slew from a discharged filter. The band pin adds starving legs in the VCO and drops one of the pump's five legs, which holds the loop bandwidth in both ranges. The loop's phase and gain margins come from the model with the V-to-I's own response, measured on the extracted VCO and amplifier at each corner's lock point.

```
ref ──► PFD ──up/dn──► charge pump ──► loop filter ──vctrl──► vco_amp ► VCO ──► buffer ──► clk_out (50 fF)
         ▲              ▲ band, ibias  ▲ dummy    │                        ▲ band            │
         │              pump buffer ◄──┴──────────┘ (follows vctrl)                          │
         └── fb ◄─────── TSPC ÷8 (Johnson) ◄──────────────────────────────────────── tap ◄──┘
                 early, late ──► lock_detect (SystemVerilog) ──► lock
```

## Ports and bias

{table(["Port", "Direction", "Description"], [
    ["vdd, vss", "supply", f"{min(supplies):.2f} to {max(supplies):.2f} V"],
    ["ref", "input", reference_text(config)],
    ["band", "input", "0 for 1.0 GHz, 1 for 1.25 GHz, changed only while enable is low"],
    ["enable", "input", "1 runs the loop, 0 stops the VCO, discharges the filter and resets the PFD and divider"],
    ["ibias", "input", "10 µA into the pin, ±10%"],
    ["clk_out", "output", "buffered VCO clock, 50 fF load"],
    ["fb", "output", "divided clock, 50% duty"],
    ["early, late", "output", "divider phases one VCO period before and after the rising edge of fb"],
])}

The lock detector (`lock_detect`, SystemVerilog) is placed beside the macro and takes ref, fb, early, late and enable. Its output `lock` is asserted after 16 consecutive reference edges that find the rising edge of fb within one VCO period, and is cleared by one miss or when the reference stops.

## Operating conditions

{table(["Band", "ref", "clk_out", "Pump current"], [
    ["0", "125 MHz", "1.000 GHz", "25 µA"],
    ["1", "156.25 MHz", "1.250 GHz", "20 µA"],
])}

The supply range is {min(supplies):.2f} to {max(supplies):.2f} V and the temperature range is {plain(min(temperatures))} to {plain(max(temperatures))} °C. Every figure below is judged at these corners:

{table(["Corner", "Process", "vdd", "Temperature", "res, cap, hbt"], [
    [corner["name"], corner["process"], f"{corner['vdd']:.2f} V", f"{plain(corner['temp'])} °C",
     corner.get("res", "typical")] for corner in corners])}

## Characteristics

Every figure in this section comes from the {run}. Least and worst are taken over the corners and over the bands, supplies and mismatch samples that the row is run at, and the worst value is the one nearest its limit. The source column says whether a figure comes from the real-number model, from the schematic or from the extracted layout, and names the bench. Extracted layout means that every analog block of the bench is simulated from the netlist extracted from its drawn cell ({", ".join(f"`{name}`" for name in drawn)}), with capacitance. The PFD, the loop filter and the divider are not drawn. They always run as schematics with estimated wire loads, as do the wires between the blocks at the top level. A schematic figure has at least one analog block that is still a schematic. Rows that are still open, and stretch rows that miss, are printed as unmet with their figure.
"""]
    header = ["Parameter", "Conditions", "Least", "Typical (tt)", "Worst", "Limit", "Unit", "Source", "Status"]
    for title, lines in sections:
        parts.append(f"### {title}\n\n{table(header, [line['cells'] for line in lines])}\n")
    if goals:
        parts.append("### Model against transistors\n\nThe model's settling is compared with the transistors' "
                     "at tt in each band, as the difference in percent.\n\n"
                     + table(["Comparison", "Difference (%)", "Limit", "Status"], goals) + "\n")
    label, rows = slopes
    parts.append(f"""### Tuning curve

The linearity of the tuning curve is given by the ratio of its slope from 0.6 to 0.8 V of vctrl to its slope from 0.4 to 0.6 V, so a straight curve gives 1. The `vco` bench ({label}) measures the curve at 0.40, 0.60 and 0.80 V in each of its runs of the {run} and prints the two slopes and their ratio in the run's log. They are not rows of the specification and carry no limit.

{table(["Corner", "Band", "vdd (V)", "Slope 0.4 to 0.6 V (GHz/V)", "Slope 0.6 to 0.8 V (GHz/V)", "Ratio"], rows)}
""")

    total = sum(area for _, area, _, _ in areas)
    rows = [[f"`{name}`", f"{area:,.0f}", f"`{config_name}` ({verdict or 'no verdict'})"]
            for name, area, config_name, verdict in areas]
    rows.append(["drawn core", f"{total:,.0f}", ""])
    parts.append(f"""## Layout

The drawn core consists of {len(areas)} cells, each with a configuration of its own that runs DRC, LVS and capacitance extraction. Their areas come from those configurations' reports of the {run}.

{table(["Cell", "Area (µm²)", "Configuration (verdict)"], rows)}

The VCO's supplies are drawn for its current, about 0.5 mA on average and over 1 mA at peak, and are checked once with wire resistance. The table gives vctrl at target in band 1, at each corner's own supply, from the `vco` configuration (capacitance only, as every row above) and from `vco_rc` (resistance and capacitance extracted), both from the {run}.

{table(["Corner", "Capacitance only (V)", "With wire resistance (V)", "Difference (mV)"], wiring)}
""")
    parts.append("## Plots\n\nThe plots are made by `make plots` from simulations of their own, not by the run above, "
                 "and each names its run and its netlist in its title.\n\n" + "\n\n".join(links) + "\n")
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default="build/signoff/pll/spec/values.csv")
    parser.add_argument("--run", required=True, help="name of the run that wrote the values")
    parser.add_argument("--config", default="signoff/pll.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--reports", help="folder of the run's configurations (default: three up from values)")
    parser.add_argument("--runs", help="folder of the run's bench runs (default: the folder of values)")
    parser.add_argument("--root", default=ROOT)
    parser.add_argument("--out", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)
    command = shlex.join(["python3", "doc/datasheet.py"] + (sys.argv[1:] if argv is None else list(argv)))

    root = arguments.root

    def path(name):
        return name if os.path.isabs(name) else os.path.join(root, name)

    values_path = path(arguments.values)
    reports = path(arguments.reports) if arguments.reports else \
        os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(values_path))))
    runs = path(arguments.runs) if arguments.runs else os.path.dirname(os.path.abspath(values_path))

    try:
        config = read_config(path(arguments.config), root)
        name = read_toml(path(arguments.config)).get("name") or \
            os.path.splitext(os.path.basename(arguments.config))[0]
        pending = read_pending(path(arguments.pending), name)
        values = read_values(values_path, {corner["name"] for corner in config["corner"]})
        sections = spec_lines(config, values, pending, root)
        goals = goal_lines(config, values, pending)
        areas = core_areas(config, reports)
        wiring = wiring_lines(reports, [corner["name"] for corner in config["corner"]])
        slopes = slope_lines(runs, config, values, root)
        links = plot_links(path(arguments.out))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    text = render(config, sections, goals, areas, wiring, slopes, arguments.run, command, links)
    with open(path(arguments.out), "w") as handle:
        handle.write(text)
    print(f"datasheet: wrote {arguments.out} from {arguments.values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
