"""Small GDS cases for layout/rules.py, each just inside or just outside one rule."""

import os

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}


def box(layout, cell, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def latchup_case(reach, tie_right=False, well=False):
    """A 1 um tie and an N+ strip whose far end lies reach um from the tie."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    if tie_right:
        box(layout, cell, ACTIV, 0, 0, 1, 1)
        box(layout, cell, PSD, 0, 0, 1, 1)
        box(layout, cell, ACTIV, -reach, 0, -5, 1)
        if well:
            box(layout, cell, NWELL, -reach - 1, -1, -4, 2)
    else:
        box(layout, cell, ACTIV, 0, 0, 1, 1)
        box(layout, cell, PSD, 0, 0, 1, 1)
        box(layout, cell, ACTIV, 6, 0, 1 + reach, 1)
        if well:
            box(layout, cell, NWELL, 5, -1, 2 + reach, 2)
    return layout


def spacing_case(metal, wide, narrow, space, run, wide_first=True):
    """A wide line and a second line of the given width, space apart over the given run."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    layer = METALS[metal]
    length = run + 2
    if wide_first:
        box(layout, cell, layer, 0, 0, wide, length)
        box(layout, cell, layer, wide + space, 1, wide + space + narrow, 1 + run)
    else:
        box(layout, cell, layer, 0, 1, narrow, 1 + run)
        box(layout, cell, layer, narrow + space, 0, narrow + space + wide, length)
    return layout


def cases():
    """Name, layout and the rule that must fire (None where every rule holds)."""
    found = []
    for tie_right in (False, True):
        side = "tie_right" if tie_right else "tie_left"
        found.append((f"lu_inside_{side}", latchup_case(19.9, tie_right), None))
        found.append((f"lu_outside_{side}", latchup_case(20.1, tie_right), "LU.b"))
        found.append((f"lu_far_in_well_{side}", latchup_case(40, tie_right, well=True), None))

    # rule, metal, wide line, the line beside it, least space, run
    table = [
        ("M1.e", "M1", 0.5, 0.16, 0.22, 3.0),
        ("M2.e", "M2", 0.6, 0.20, 0.24, 3.0),
        ("M3.e", "M3", 0.6, 0.20, 0.24, 3.0),
        ("M4.e", "M4", 0.6, 0.20, 0.24, 3.0),
        ("M5.e", "M5", 0.6, 0.20, 0.24, 3.0),
        ("M1.f", "M1", 12.0, 0.5, 0.60, 12.0),
        ("M3.f", "M3", 12.0, 0.5, 0.60, 12.0),
        ("TM2.bR", "TM2", 6.0, 2.0, 5.0, 55.0),
    ]
    for rule, metal, wide, narrow, space, run in table:
        for wide_first in (True, False):
            order = "wide_first" if wide_first else "wide_second"
            stem = rule.replace(".", "_")
            found.append((f"{stem}_inside_{order}", spacing_case(metal, wide, narrow, space + 0.01, run, wide_first), None))
            found.append((f"{stem}_outside_{order}", spacing_case(metal, wide, narrow, space - 0.01, run, wide_first), rule))

    # the width and run limits themselves are not above the limit
    found.append(("M1_e_width_at_limit", spacing_case("M1", 0.30, 0.16, 0.21, 3.0), None))
    found.append(("M1_e_width_above_limit", spacing_case("M1", 0.31, 0.16, 0.21, 3.0), "M1.e"))
    found.append(("M1_e_run_at_limit", spacing_case("M1", 0.5, 0.16, 0.21, 1.0), None))
    found.append(("M1_e_run_above_limit", spacing_case("M1", 0.5, 0.16, 0.21, 1.1), "M1.e"))
    found.append(("M2_f_width_at_limit", spacing_case("M2", 10.0, 0.5, 0.59, 12.0), None))
    found.append(("TM2_bR_run_at_limit", spacing_case("TM2", 6.0, 2.0, 4.9, 50.0), None))
    return found


def write(folder):
    """Write every case as folder/NAME.gds; returns (path, rule that must fire) pairs."""
    os.makedirs(folder, exist_ok=True)
    written = []
    for name, layout, rule in cases():
        path = os.path.join(folder, name + ".gds")
        layout.write(path)
        written.append((path, rule))
    return written
