"""Run a plain ngspice bench deck on the run's netlist with its parallel fingers merged.

    python3 benches/merged.py benches/vco.sp
    python3 benches/merged.py benches/pump.sp --values-from benches/pump_track.sp

The deck stays a plain deck: its .include lines of the project's circuits that the run's
netlist defines give way to the run's corner header and netlist, $ROOT is the project's
root, and the header's parameters follow the deck's own, so that the run's values stand.
The drawn cells' fingers are merged as in the loop bench; a mismatch sample keeps every
finger. ngspice's output is printed as it is, so the deck's figures are read as printed.
With --values-from, another deck runs first on the same netlist, and every figure that it
prints (a line "name = number") becomes a parameter of the deck, after the run's values.
"""

import os
import re
import subprocess
import sys

import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# an ngspice error, or an error that the deck itself prints
ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|non-existent node|Transient op started", re.IGNORECASE)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")


def printed_values(text):
    """Figures that a run printed as "name = number", each name once."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError as error:
            raise BenchError(f"unreadable figure in '{line.strip()}'") from error
        if name in values:
            raise BenchError(f"{name} is printed twice")
        values[name] = value
    if not values:
        raise BenchError("the first deck printed no figure")
    return values


def build_deck(deck_text, header_text, header_path, netlist_text, netlist_path, root, values=None):
    """The deck with the includes of the circuits in the run's netlist replaced by its header and netlist."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}
    lines = deck_text.splitlines()
    if not lines:
        raise BenchError("the deck is empty")
    body = []
    ended = False
    for line in lines[1:]:
        circuit = re.match(r"(?i)^\s*\.include\s+\$ROOT/circuits/(\S+)\.spice\s*$", line)
        if circuit and circuit.group(1).lower() in defined:
            continue
        if re.match(r"(?i)^\s*\.end\s*$", line):
            ended = True
            break
        body.append(line.replace("$ROOT", root))
    if not ended:
        raise BenchError("the deck has no .end line")
    parameters = [line for line in header_text.splitlines() if re.match(r"(?i)^\s*\.param\s", line)]
    given = [f".param {name}={value:.9g}" for name, value in (values or {}).items()]
    return "\n".join([lines[0], f".include {header_path}", f".include {netlist_path}"] + body
                     + ["* the run's values after the deck's own"] + parameters + given + [".end", ""])


def run_deck(folder, name, text):
    """ngspice on one deck in the run folder; its output is returned, and any error stops the bench."""
    run_path = os.path.join(folder, name)
    with open(run_path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", run_path], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")
    errors = [line for line in result.stdout.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        sys.stdout.write(result.stdout)
        raise BenchError(f"ngspice failed on {name} ({result.returncode}): "
                         f"{'; '.join(errors[:3]) or 'see the output above'}")
    return result.stdout


def read(path):
    with open(path) as handle:
        return handle.read()


def main():
    arguments = sys.argv[1:]
    first = None
    if len(arguments) == 3 and arguments[1] == "--values-from":
        first = arguments[2]
    elif len(arguments) != 1:
        raise BenchError("usage: merged.py DECK [--values-from DECK]")
    folder = os.path.abspath(environment("SIGNOFF_DIR"))
    header_path = environment("SIGNOFF_HEADER")
    netlist_path = environment("SIGNOFF_NETLIST")
    header_text = read(header_path)
    cells = read(netlist_path)

    if "_mismatch" not in header_text:
        merged, removed = netlist.merge_parallel(cells)
        netlist_path = os.path.join(folder, "cells_merged.spice")
        with open(netlist_path, "w") as handle:
            handle.write(merged)
        print(f"merged_fingers = {removed}")

    values = None
    if first:
        text = build_deck(read(os.path.join(ROOT, first)), header_text, header_path, cells, netlist_path, ROOT)
        values = printed_values(run_deck(folder, "first.sp", text))
    text = build_deck(read(os.path.join(ROOT, arguments[0])), header_text, header_path, cells, netlist_path, ROOT,
                      values)
    sys.stdout.write(run_deck(folder, "run.sp", text))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, netlist.NetlistError, OSError) as error:
        print(f"merged bench failed: {error}", file=sys.stderr)
        sys.exit(1)
