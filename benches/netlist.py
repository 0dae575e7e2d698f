"""Parallel fingers of an extracted netlist as one device with a multiplier.

The extractor writes every finger of a multi-finger transistor as a device of its own.
Fingers that share gate, bulk, model, width and length, and whose drain and source join
the same two nets, are the same circuit as one instance with m = N whose junction areas
and perimeters are the mean of the fingers', taken on the side of each net. The loop
bench simulates the drawn cells this way, which halves the devices it evaluates at every
time point. A run with mismatch samples keeps every finger, so that each draws its own.
"""

import re

MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def parse_value(text):
    """A SPICE number with its scale suffix, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def merge_parallel(text):
    """The netlist with parallel MOS fingers merged, and the number of devices removed."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read; the extracted netlist has none")
    out = []
    removed = 0
    group_order = []
    groups = {}

    def flush():
        for key in group_order:
            members = groups[key]
            name, first_drain, gate, first_source, bulk, model, fixed, first_areas = members[0]
            if len(members) == 1:
                out.append(render(name, first_drain, gate, first_source, bulk, model, fixed, first_areas, 1))
                continue
            sums = dict.fromkeys(AREAS, 0.0)
            for member in members:
                drain, source, areas = member[1], member[3], member[7]
                flip = (drain, source) != (first_drain, first_source)
                for key_name in AREAS:
                    sums[SWAPPED[key_name] if flip else key_name] += areas.get(key_name, 0.0)
            means = {key_name: value / len(members) for key_name, value in sums.items()}
            out.append(render(name, first_drain, gate, first_source, bulk, model, fixed, means, len(members)))
        group_order.clear()
        groups.clear()

    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() in (".ends", ".subckt"):
            flush()
            out.append(line)
            continue
        if len(fields) < 6 or not fields[0].lower().startswith("x") or not MOS.match(fields[5]):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        areas = {}
        fixed = []
        for item in fields[6:]:
            if "=" not in item:
                raise NetlistError(f"a parameter without a value in: {line}")
            key_name, value = item.split("=", 1)
            if key_name.lower() == "m":
                raise NetlistError(f"a device that already has m: {line}")
            if key_name.lower() in AREAS:
                areas[key_name.lower()] = parse_value(value)
            else:
                fixed.append((key_name.lower(), value))
        key = (model.lower(), gate, bulk, frozenset((drain, source)), tuple(sorted(fixed)))
        if key not in groups:
            groups[key] = []
            group_order.append(key)
        else:
            removed += 1
        groups[key].append((name, drain, gate, source, bulk, model, fixed, areas))
    flush()
    return "\n".join(out) + "\n", removed


def render(name, drain, gate, source, bulk, model, fixed, areas, count):
    parts = [name, drain, gate, source, bulk, model]
    parts += [f"{key_name}={areas[key_name]:.6g}" for key_name in AREAS if key_name in areas]
    parts += [f"{key_name}={value}" for key_name, value in fixed]
    if count > 1:
        parts.append(f"m={count}")
    return " ".join(parts)
