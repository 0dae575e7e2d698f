"""LU.b and the wide-metal spacing rules of SG13G2, measured on GDS files."""

import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_REACH_UM = 20.0

# rule, layer, width above, parallel run above, least space (um)
SPACING = [
    ("M1.e", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.60),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.60),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.60),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.60),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.60),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from error
    tops = list(layout.top_cells())
    if not tops:
        raise RuleError(f"{path}: no cell")
    return layout, tops


def flat(layout, tops, layer):
    index = layout.find_layer(*layer)
    region = db.Region()
    if index is None:
        return region
    for top in tops:
        region.insert(db.Region(top.begin_shapes_rec(index)))
    region.merge()
    return region


def pen(radius):
    """A 64-sided polygon inside the circle of the radius, so the reach is never overstated."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 64)), round(radius * math.sin(2 * math.pi * k / 64)))
              for k in range(64)]
    return db.Polygon(points)


def latchup(layout, tops):
    """N+ active outside NWell that lies farther than 20 um from every substrate tie."""
    activ = flat(layout, tops, ACTIV)
    well = flat(layout, tops, NWELL) + flat(layout, tops, PWELL_BLOCK)
    plus = flat(layout, tops, PSD)
    nplus = activ - plus - flat(layout, tops, NSD_BLOCK) - well
    ties = (activ & plus) - well
    reach = ties + ties.minkowski_sum(pen(LATCHUP_REACH_UM / layout.dbu))
    return nplus - reach


def wide_spacing(layout, tops, layer, width, run, space):
    """Edge pairs closer than space between any line and a part wider than width, over a run above run."""
    metal = flat(layout, tops, layer)
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    return metal.separation_check(wide, round(space / layout.dbu), False, db.Metrics.Euclidian, None,
                                  round(run / layout.dbu) + 1, None)


def check(path):
    """Findings of one file as (rule, count, first place in um)."""
    layout, tops = load(path)
    findings = []
    lone = latchup(layout, tops)
    first = None
    if not lone.is_empty():
        box = lone.bbox()
        first = (box.left * layout.dbu, box.bottom * layout.dbu)
    findings.append(("LU.b", lone.count(), first))
    for rule, layer, width, run, space in SPACING:
        pairs = wide_spacing(layout, tops, layer, width, run, space)
        first = None
        if not pairs.is_empty():
            box = pairs.bbox()
            first = (box.left * layout.dbu, box.bottom * layout.dbu)
        findings.append((rule, pairs.count(), first))
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="GDS files, each checked as its top cells flattened")
    arguments = parser.parse_args(argv)

    failed = 0
    for path in arguments.gds:
        try:
            findings = check(path)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            return 2
        for rule, count, first in findings:
            if count:
                failed += 1
                print(f"{path} {rule}: {count} violations, first near ({first[0]:.3f}, {first[1]:.3f}) um")
        print(f"{path}: {len(findings) - sum(1 for finding in findings if finding[1])} rules clean, "
              f"{sum(1 for finding in findings if finding[1])} violated")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
