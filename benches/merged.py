"""Run a plain ngspice bench deck on the run's netlist with its parallel fingers merged.

    python3 benches/merged.py benches/vco.sp

The deck stays a plain deck: its .include lines of the project's circuits that the run's
netlist defines give way to the run's corner header and netlist, $ROOT is the project's
root, and the header's parameters follow the deck's own, so that the run's values stand.
The drawn cells' fingers are merged as in the loop bench; a mismatch sample keeps every
finger. ngspice's output is printed as it is, so the deck's figures are read as printed.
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


def build_deck(deck_text, header_text, header_path, netlist_text, netlist_path, root):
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
    return "\n".join([lines[0], f".include {header_path}", f".include {netlist_path}"] + body
                     + ["* the run's values after the deck's own"] + parameters + [".end", ""])


def main():
    if len(sys.argv) != 2:
        raise BenchError("usage: merged.py DECK")
    deck_path = os.path.join(ROOT, sys.argv[1])
    folder = os.path.abspath(environment("SIGNOFF_DIR"))
    header_path = environment("SIGNOFF_HEADER")
    netlist_path = environment("SIGNOFF_NETLIST")
    with open(deck_path) as handle:
        deck_text = handle.read()
    with open(header_path) as handle:
        header_text = handle.read()
    with open(netlist_path) as handle:
        cells = handle.read()

    if "_mismatch" not in header_text:
        merged, removed = netlist.merge_parallel(cells)
        netlist_path = os.path.join(folder, "cells_merged.spice")
        with open(netlist_path, "w") as handle:
            handle.write(merged)
        print(f"merged_fingers = {removed}")

    run_path = os.path.join(folder, "run.sp")
    with open(run_path, "w") as handle:
        handle.write(build_deck(deck_text, header_text, header_path, cells, netlist_path, ROOT))
    result = subprocess.run(["ngspice", "-b", run_path], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")
    sys.stdout.write(result.stdout)
    errors = [line for line in result.stdout.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed ({result.returncode}): {'; '.join(errors[:3]) or 'see the output above'}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, netlist.NetlistError, OSError) as error:
        print(f"merged bench failed: {error}", file=sys.stderr)
        sys.exit(1)
