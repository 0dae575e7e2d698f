import os
import shutil
import sys
import tempfile

# the kit's PCell library writes each of its modules to <tempdir>/<module>_pre.py on import and
# deletes it again, so two drawings started at once in one temp folder remove each other's files:
# each run imports the kit from a temp folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="core_")
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
PSD = (14, 0)
METAL5 = (67, 0)
METAL5_LABEL = (67, 25)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_LABEL = (126, 25)
STACK_LAYERS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5}

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

UNIT_GAP = 0.6
TAP_GAP = 0.8
PASSIVE_GAP = 1.5
TAP_PITCH = 30.0
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
CHANNEL_MARGIN = 0.8
COLUMN_PITCH = 0.8
COLUMN_WIDTH = 0.3


def um(value):
    return "%gu" % value


class Unit:
    """A PCell with its pins, relative to the row's baseline."""

    def __init__(self, cell, pins, kind=None, shapes=(), vias=(), mirrored=False):
        self.cell = cell
        self.pins = pins
        self.kind = kind
        self.shapes = list(shapes)
        self.vias = list(vias)
        self.mirrored = mirrored
        box = cell.dbbox().transformed(pya.DTrans(0, mirrored, pya.DVector()))
        for _, shape in self.shapes:
            box += shape
        for x, y, _, _ in self.vias:
            box += pya.DPoint(x, y)
        self.box = box
        self.width = box.width()

    def flipped(self):
        """The same unit mirrored about its baseline, so its stripes reach down and its gate up."""
        pins = [(left, right, -end, net, "down" if side == "up" else "up") for left, right, end, net, side in self.pins]
        shapes = [(layer, pya.DBox(box.left, -box.top, box.right, -box.bottom)) for layer, box in self.shapes]
        vias = [(x, -y, bottom, top) for x, y, bottom, top in self.vias]
        return Unit(self.cell, pins, self.kind, shapes, vias, not self.mirrored)


class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.cache = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def place(self, cell, x, y, mirrored=False):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, mirrored, pya.DVector(x, y))))

    def via(self, x, y, top="Metal2", bottom="Metal1"):
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)

        # the stack's own landing pads on the middle metals are below the minimum area
        if top in ("Metal5", "TopMetal1"):
            for layer in (METAL2, METAL3, METAL4):
                self.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(*METAL1_LABEL)).insert(
            pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        self.layout.write(os.path.join(folder, self.name + ".gds"))


# devices

def mos(canvas, model, w, l, gate, nets):
    """One MOS PCell of len(nets) - 1 fingers of width w. nets name its stripes left to right."""
    fingers = len(nets) - 1
    cell = canvas.pcell("nmos" if model == NMOS else "pmos", model=model, w=um(w * fingers),
                        l=um(l), ng=fingers)
    layout = canvas.layout
    stripes = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3), round(s.dbbox().top, 3))
                      for s in cell.shapes(layout.layer(*METAL1)).each()})
    polys = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3), round(s.dbbox().bottom, 3))
                    for s in cell.shapes(layout.layer(*GATPOLY)).each()})
    assert len(stripes) == fingers + 1 and len(polys) == fingers

    pins = [(left, right, top, net, "up") for (left, right, top), net in zip(stripes, nets)]

    # gate strap under the channel, one contact a finger
    bottom = polys[0][2]
    strap = pya.DBox(polys[0][0], bottom - 0.3, polys[-1][1], bottom)
    middle = bottom - 0.15
    centres = [(left + right) / 2 for left, right, _ in polys]
    bar = pya.DBox(centres[0] - 0.13, middle - 0.08, centres[-1] + 0.13, middle + 0.08)
    shapes = [(GATPOLY, strap), (METAL1, bar)]
    vias = [(x, middle, "GatPoly", "Metal1") for x in centres]
    centre = (centres[0] + centres[-1]) / 2
    pins.append((centre - 0.08, centre + 0.08, bar.bottom, gate, "down"))
    return Unit(cell, pins, "n" if model == NMOS else "p", shapes, vias)


def nmos(canvas, w, l, gate, nets):
    return mos(canvas, NMOS, w, l, gate, nets)


def pmos(canvas, w, l, gate, nets):
    return mos(canvas, PMOS, w, l, gate, nets)


def dummy(canvas, model, w, l, rail):
    return mos(canvas, model, w, l, rail, [rail, rail])


def tap(canvas, kind, height, net):
    if kind == "n":
        cell = canvas.pcell("ptap1", w=um(0.78), l=um(height))
    else:
        cell = canvas.pcell("ntap1", w=um(1.0), l=um(height))
    metal = max((s.dbbox() for s in cell.shapes(canvas.layout.layer(*METAL1)).each()),
                key=lambda box: box.area())
    return Unit(cell, [(metal.left, metal.right, metal.top, net, "up")], "tap")


def rppd(canvas, w, l, bottom_net, top_net):
    cell = canvas.pcell("rppd", w=um(w), l=um(l), b=0)
    heads = [s.dbbox() for s in cell.shapes(canvas.layout.layer(*METAL1)).each()]
    low = min(heads, key=lambda box: box.bottom)
    high = max(heads, key=lambda box: box.top)
    centre = w / 2
    pins = [(centre - 0.08, centre + 0.08, low.bottom, bottom_net, "down"),
            (centre - 0.08, centre + 0.08, high.top, top_net, "up")]
    return Unit(cell, pins)


def cmim(canvas, w, l, top_net, bottom_net):
    """MIM with both plates brought down to Metal1 below its bottom edge."""
    cell = canvas.pcell("cmim", w=um(w), l=um(l))
    plate = pya.DBox(1.0, -2.2, 2.0, -0.6)
    lead = pya.DBox(w - 4.0, -5.0, w - 2.0, 1.0)
    vias = [(1.5, -1.7, "Metal1", "Metal5"), (w - 3.0, -4.0, "Metal1", "TopMetal1")]
    pins = [(1.42, 1.58, -1.8, bottom_net, "down"), (w - 3.08, w - 2.92, -4.1, top_net, "down")]
    return Unit(cell, pins, None, [(METAL5, plate), (TOPMETAL1, lead)], vias)


# rows

class Row:
    def __init__(self, kind, units, flipped=False):
        self.kind = kind
        self.units = [unit.flipped() for unit in units] if flipped else units


def with_taps(canvas, kind, units, rail):
    """Ties at both ends and wherever the run since the last one passes TAP_PITCH."""
    height = max(round(max(p[2] for u in units if u.kind == kind for p in u.pins if p[4] == "up"), 3), 0.78)
    result = [tap(canvas, kind, height, rail)]
    run = 0.0
    for unit in units:
        if run + unit.width > TAP_PITCH and run > 0:
            result.append(tap(canvas, kind, height, rail))
            run = 0.0
        result.append(unit)
        run += unit.width + UNIT_GAP
    result.append(tap(canvas, kind, height, rail))
    return result


def nrow(canvas, units, rail="vss", flipped=False):
    return Row("n", with_taps(canvas, "n", units, rail), flipped)


def prow(canvas, units, rail="vdd", flipped=False):
    return Row("p", with_taps(canvas, "p", units, rail), flipped)


def passive_row(units):
    return Row(None, units)


def centroid(groups):
    """A sequence of group names that is symmetric about its middle, groups spread from the ends inwards.

    A group of odd count leaves one unit over. One of these takes the middle slot when the total is
    odd, and the rest share the innermost pairs, so their centroids sit within a slot of the middle.
    """
    remaining = dict(groups)
    total = sum(remaining.values())
    slots = [None] * total
    odd = [name for name, count in groups if count % 2]
    if total % 2:
        middle = min(odd, key=lambda name: remaining[name])
        slots[total // 2] = middle
        remaining[middle] -= 1
        odd.remove(middle)
    for name in odd:
        remaining[name] -= 1
    pairs = [(index, total - 1 - index) for index in range(total // 2)]
    shared = len(odd) // 2
    for (left, right), first, second in zip(reversed(pairs), odd[0::2], odd[1::2]):
        slots[left], slots[right] = first, second

    start = dict(remaining)
    for left, right in pairs[:len(pairs) - shared]:
        name = max((name for name, _ in groups if remaining[name] >= 2),
                   key=lambda name: remaining[name] / start[name])
        slots[left] = slots[right] = name
        remaining[name] -= 2
    return slots


def mirror_rows(canvas, model, w, l, gate, rail, groups, count):
    """Single fingers of a mirror in count rows, common centroid, a dummy at each row's ends."""
    sequence = centroid(groups)
    length = len(sequence) // count
    assert length * count == len(sequence)
    rows = []
    for index in range(count):
        fingers = [mos(canvas, model, w, l, gate, [rail, drain])
                   for drain in sequence[index * length:(index + 1) * length]]
        units = [dummy(canvas, model, w, l, rail)] + fingers + [dummy(canvas, model, w, l, rail)]
        rows.append(nrow(canvas, units, rail) if model == NMOS else prow(canvas, units, rail))
    return rows


# assembly

def order_shared(shared, below, above):
    """Tracks that both rows of a channel can reach, ordered bottom to top, and those that cannot.

    A stub from the row below runs up to its track and crosses the stubs that come down to any
    shared track under it, so a net whose rising stubs lie near another's falling stubs must sit
    below it. A net caught in a cycle of that rule gets a track in each band instead.
    """
    def near(low, high):
        return any(abs(x - other) < 0.6 for x in below.get(high, []) for other in above.get(low, []))

    remaining = list(shared)
    order, dropped = [], []
    while remaining:
        free = [net for net in remaining if not any(near(net, other) for other in remaining if other != net)]
        if free:
            order.append(free[0])
            remaining.remove(free[0])
        else:
            worst = max(remaining, key=lambda net: sum(near(net, o) + near(o, net) for o in remaining))
            dropped.append(worst)
            remaining.remove(worst)
    return order, dropped


def assemble(canvas, rows, ports):
    """Rows bottom to top, with a channel of Metal2 tracks below, between and above them."""

    # units left to right, rows centred on one axis
    placed = []
    widths = []
    for row in rows:
        x = 0.0
        positions = []
        for index, unit in enumerate(row.units):
            if index:
                previous = row.units[index - 1]
                if None in (unit.kind, previous.kind):
                    x += PASSIVE_GAP
                else:
                    x += TAP_GAP if "tap" in (unit.kind, previous.kind) else UNIT_GAP
            positions.append(x - unit.box.left)
            x += unit.width
        placed.append(positions)
        widths.append(x)
    widest = max(widths)
    placed = [[(widest - width) / 2 + x for x in positions] for positions, width in zip(placed, widths)]

    def pins(index, side):
        found = {}
        if 0 <= index < len(rows):
            for unit, x in zip(rows[index].units, placed[index]):
                for left, right, _, net, pin_side in unit.pins:
                    if pin_side == side:
                        found.setdefault(net, []).append(x + (left + right) / 2)
        return found

    # channel index: stripes of the row below, tracks both rows share, gates of the row above
    channels = []
    for index in range(len(rows) + 1):
        below, above = pins(index - 1, "up"), pins(index, "down")
        shared, _ = order_shared(sorted(set(below) & set(above)), below, above)
        bands = [(net, "lower") for net in sorted(set(below) - set(shared))]
        bands += [(net, "shared") for net in shared]
        bands += [(net, "upper") for net in sorted(set(above) - set(shared))]
        channels.append(bands)

    tracks = {}
    baselines = []
    y = 0.0
    for index in range(len(rows) + 1):
        y += CHANNEL_MARGIN
        for net, band in channels[index]:
            tracks.setdefault(net, []).append({"channel": index, "band": band, "y": y, "xs": []})
            y += TRACK_PITCH
        if index == len(rows):
            break
        units = rows[index].units
        bottom = min([unit.box.bottom for unit in units] + [p[2] for u in units for p in u.pins if p[4] == "down"])
        top = max([unit.box.top for unit in units] + [p[2] for u in units for p in u.pins if p[4] == "up"])
        baseline = y + CHANNEL_MARGIN - bottom
        baselines.append(baseline)
        y = baseline + top

    def track_of(net, channel, up):
        bands = ("lower", "shared") if up else ("upper", "shared")
        return next(t for t in tracks[net] if t["channel"] == channel and t["band"] in bands)

    # units, their stubs and wells
    labels = {}
    for index, (row, positions, baseline) in enumerate(zip(rows, placed, baselines)):
        for unit, x in zip(row.units, positions):
            canvas.place(unit.cell, x, baseline, unit.mirrored)
            for layer, shape in unit.shapes:
                moved = shape.moved(x, baseline)
                canvas.box(layer, moved.left, moved.bottom, moved.right, moved.top)
            for via_x, via_y, bottom, top in unit.vias:
                canvas.via(x + via_x, baseline + via_y, top=top, bottom=bottom)
            for left, right, end, net, side in unit.pins:
                up = side == "up"
                track = track_of(net, index + 1 if up else index, up)
                centre = x + (left + right) / 2
                canvas.box(METAL1, x + left, baseline + end + (-0.1 if up else 0.1),
                           x + right, track["y"] + (0.105 if up else -0.105))

                # a stub from the other side that lands next to one of its own net shares its via
                close = [other for other in track["xs"] if abs(other - centre) < 0.5]
                if close:
                    span = close + [centre]
                    canvas.box(METAL1, min(span) - 0.145, track["y"] - 0.105, max(span) + 0.145, track["y"] + 0.105)
                else:
                    canvas.via(centre, track["y"])
                track["xs"].append(centre)
                labels.setdefault(net, (centre, track["y"]))
        if row.kind == "p":
            well = None
            for unit, x in [(u, x) for u, x in zip(row.units, positions) if u.kind is not None]:
                box = unit.cell.dbbox().transformed(pya.DTrans(0, unit.mirrored, pya.DVector(x, baseline)))
                well = box if well is None else well + box
            canvas.box(NWELL, well.left - 0.31, well.bottom - 0.31, well.right + 0.31, well.top + 0.31)

    # columns at the sides join the tracks of a net that reaches more than one channel
    middle = widest / 2
    count = {"left": 0, "right": 0}
    for net in sorted(tracks):
        if len(tracks[net]) == 1:
            continue
        xs = [x for track in tracks[net] for x in track["xs"]]
        side = "left" if sum(xs) / len(xs) < middle else "right"
        offset = 1.5 + count[side] * COLUMN_PITCH
        count[side] += 1
        x = -offset if side == "left" else widest + offset
        ys = [track["y"] for track in tracks[net]]
        canvas.box(METAL1, x - COLUMN_WIDTH / 2, min(ys) - 0.3, x + COLUMN_WIDTH / 2, max(ys) + 0.3)
        for track in tracks[net]:
            canvas.via(x, track["y"])
            track["xs"].append(x)
        labels[net] = (x, (min(ys) + max(ys)) / 2)

    for net_tracks in tracks.values():
        for track in net_tracks:
            canvas.box(METAL2, min(track["xs"]) - 0.3, track["y"] - TRACK_WIDTH / 2,
                       max(track["xs"]) + 0.3, track["y"] + TRACK_WIDTH / 2)

    # port labels sit on a stub or a column, both drawn here
    for net in ports:
        canvas.label(net, *labels[net])
    return tracks


# cells

def pump_buffer(canvas):
    c = canvas
    wide = 10.0

    # sinks, twenty fingers in five units over two rows
    def sinks(count):
        units = [nmos(c, wide, 4.0, "nbias", ["vss", "out", "vss", "out", "vss"]) for _ in range(count)]
        return [dummy(c, NMOS, wide, 4.0, "vss")] + units + [dummy(c, NMOS, wide, 4.0, "vss")]

    # tail and input pair, common centroid
    pair = [dummy(c, NMOS, wide, 8.0, "vss"), nmos(c, wide, 8.0, "nbias", ["vss", "tail"])]
    pair += [nmos(c, wide, 1.0, "in", ["tail", "first"]), nmos(c, wide, 1.0, "minus", ["tail", "mirror"]),
             nmos(c, wide, 1.0, "minus", ["mirror", "tail"]), nmos(c, wide, 1.0, "in", ["first", "tail"])]
    pair += [nmos(c, wide, 8.0, "nbias", ["tail", "vss"]), dummy(c, NMOS, wide, 8.0, "vss")]

    # mirror load and output device
    loads = [dummy(c, PMOS, wide, 2.0, "vdd"), pmos(c, wide, 2.0, "mirror", ["vdd", "first"]),
             pmos(c, wide, 2.0, "mirror", ["mirror", "vdd"]), dummy(c, PMOS, wide, 2.0, "vdd")]
    output = pmos(c, wide, 0.5, "first", ["vdd", "out"] * 6 + ["vdd"])
    loads += [dummy(c, PMOS, wide, 0.5, "vdd"), output, dummy(c, PMOS, wide, 0.5, "vdd")]

    # miller compensation, the resistor beside the loads so that both its ends stay local
    loads = prow(c, loads)
    loads.units.append(rppd(c, 1.0, 20.0, "first", "zero"))

    rows = [nrow(c, sinks(3)), nrow(c, sinks(2)), nrow(c, pair), loads, passive_row([cmim(c, 24.0, 24.0, "zero", "out")])]
    assemble(c, rows, ["in", "minus", "out", "nbias", "vdd", "vss"])


def charge_pump(canvas):
    c = canvas
    legs = range(1, 6)

    # bias mirror from ibias, with the feed and the cascode bias source
    bias = mirror_rows(c, NMOS, 10.0, 8.0, "nbias", "vss", [("nbias", 5), ("feed", 1), ("boost", 4), ("pcas", 1)], 1)

    # down mirror: diode group and five legs, 2 um fingers
    down = mirror_rows(c, NMOS, 2.0, 20.0, "ndown", "vss",
                       [("ndiode", 10)] + [("dleg%d" % leg, 5) for leg in legs], 7)

    # up mirror: diode group, feed and five legs, 5 um fingers
    up = mirror_rows(c, PMOS, 5.0, 4.0, "pbias", "vdd",
                     [("pdiode", 10), ("pfeed", 10)] + [("uleg%d" % leg, 5) for leg in legs], 3)

    # nmos cascodes with the down switches between legs 2 and 3, then band select
    switches = [nmos(c, 2.0, 0.13, "dn", ["dsum", "out"]), nmos(c, 1.0, 0.13, "dnb", ["out", "out"]),
                nmos(c, 1.0, 0.13, "dn", ["dummy", "dummy"]), nmos(c, 2.0, 0.13, "dnb", ["dsum", "dummy"])]
    cascodes = [nmos(c, 5.0, 0.5, "ncas5" if leg == 5 else "ncas", ["dleg%d" % leg, "dsum"]) for leg in legs]
    lower = [nmos(c, 5.0, 0.5, "ncas", ["ndiode", "ndown", "ndiode"]), nmos(c, 10.0, 0.5, "ncas", ["feed", "pbias"])]
    lower += cascodes[:2] + switches + cascodes[2:]
    lower += [nmos(c, 1.0, 8.0, "ncas", ["vss", "ncas"])]
    lower += [nmos(c, 1.0, 1.0, "out", ["vss", "start"]), nmos(c, 4.0, 0.13, "start", ["boost", "feed"])]
    lower += [nmos(c, 0.3, 0.13, "band", ["vss", "bandb"]), nmos(c, 0.5, 0.13, "bandb", ["pcas", "pcas5"]),
              nmos(c, 0.5, 0.13, "bandb", ["ncas", "ncas5"]), nmos(c, 0.5, 0.13, "band", ["vss", "ncas5"])]

    # pmos cascodes with the up switches between legs 2 and 3, then band select
    switches = [pmos(c, 2.0, 0.13, "upb", ["usum", "out"]), pmos(c, 1.0, 0.13, "up", ["out", "out"]),
                pmos(c, 1.0, 0.13, "upb", ["dummy", "dummy"]), pmos(c, 2.0, 0.13, "up", ["usum", "dummy"])]
    cascodes = [pmos(c, 10.0, 0.5, "pcas5" if leg == 5 else "pcas", ["uleg%d" % leg, "usum"]) for leg in legs]
    upper = [pmos(c, 10.0, 0.5, "pcas", ["pdiode", "pbias", "pdiode"]), pmos(c, 10.0, 0.5, "pcas", ["pfeed", "ndown", "pfeed"])]
    upper += cascodes[:2] + switches + cascodes[2:]
    upper += [pmos(c, 2.0, 2.0, "pcas", ["vdd", "pcas"]), pmos(c, 2.0, 2.0, "pcas", ["vdd", "ncas"])]
    upper += [pmos(c, 0.6, 2.0, "out", ["vdd", "start"])]
    upper += [pmos(c, 0.5, 0.13, "band", ["vdd", "bandb"]), pmos(c, 0.5, 0.13, "band", ["pcas", "pcas5"]),
              pmos(c, 0.5, 0.13, "bandb", ["vdd", "pcas5"]), pmos(c, 0.5, 0.13, "band", ["ncas", "ncas5"])]

    # bias link from the pin and the dummy node reservoir
    passive = [rppd(c, 2.0, 0.5, "ibias", "nbias"), cmim(c, 26.0, 26.0, "dummy", "vss")]

    rows = bias + down + [nrow(c, lower), prow(c, upper, flipped=True)] + up + [passive_row(passive)]
    assemble(c, rows, ["up", "upb", "dn", "dnb", "band", "ibias", "nbias", "out", "dummy", "pbias", "vdd", "vss"])


def vco_amp(canvas):
    c = canvas
    wide = 10.0

    # tail, six units from nbias
    tails = [nmos(c, wide, 8.0, "nbias", ["vss", "tail"]) for _ in range(6)]
    tails = [dummy(c, NMOS, wide, 8.0, "vss")] + tails + [dummy(c, NMOS, wide, 8.0, "vss")]

    # input pair, common centroid, and the folding mirror
    pair = [dummy(c, NMOS, 4.0, 1.0, "vss"),
            nmos(c, 4.0, 1.0, "minus", ["tail", "side_a"]), nmos(c, 4.0, 1.0, "in", ["tail", "side_b"]),
            nmos(c, 4.0, 1.0, "in", ["side_b", "tail"]), nmos(c, 4.0, 1.0, "minus", ["side_a", "tail"]),
            dummy(c, NMOS, 4.0, 1.0, "vss")]
    pair += [dummy(c, NMOS, 2.0, 1.0, "vss"), nmos(c, 2.0, 1.0, "fold", ["vss", "fold"]),
             nmos(c, 2.0, 1.0, "fold", ["out", "vss"]), dummy(c, NMOS, 2.0, 1.0, "vss")]

    # pmos mirrors, each diode beside its copy
    loads = [dummy(c, PMOS, 6.0, 1.0, "vdd"),
             pmos(c, 6.0, 1.0, "side_a", ["vdd", "side_a"]), pmos(c, 6.0, 1.0, "side_a", ["out", "vdd"]),
             pmos(c, 6.0, 1.0, "side_b", ["vdd", "fold"]), pmos(c, 6.0, 1.0, "side_b", ["side_b", "vdd"]),
             dummy(c, PMOS, 6.0, 1.0, "vdd")]
    loads = prow(c, loads)
    loads.units.append(rppd(c, 0.5, 31.5, "out", "zero"))

    rows = [nrow(c, tails), nrow(c, pair), loads, passive_row([cmim(c, 27.0, 27.0, "zero", "minus")])]
    assemble(c, rows, ["in", "minus", "out", "nbias", "vdd", "vss"])


def subcanvas(canvas, name):
    """A cell of its own in the same layout, for a block that is placed more than once."""
    sub = Canvas.__new__(Canvas)
    sub.layout = canvas.layout
    sub.top = canvas.layout.create_cell(name)
    sub.name = name
    sub.cache = canvas.cache
    return sub


def take_labels(canvas, nets):
    """Where assemble labelled each of nets, on its own Metal2, with those labels removed."""
    layer = canvas.layout.layer(*METAL1_LABEL)
    tracks = [s.dbbox() for s in canvas.top.shapes(canvas.layout.layer(*METAL2)).each()]
    found = {}
    for shape in list(canvas.top.shapes(layer).each()):
        name = shape.text.string
        if name not in nets:
            continue
        x, y = shape.text.x * canvas.layout.dbu, shape.text.y * canvas.layout.dbu
        point = pya.DPoint(x, y)
        if not any(track.contains(point) for track in tracks):
            # a column: the end of one of its own tracks
            ends = [track for track in tracks
                    if abs(track.left - (x - 0.3)) < 1e-3 or abs(track.right - (x + 0.3)) < 1e-3]
            point = pya.DPoint(x, ends[0].center().y)
        found[name] = point
        canvas.top.shapes(layer).erase(shape)
    return found


def put(canvas, unit, x, y):
    """A unit with its gate strap and contacts, its baseline at y."""
    canvas.place(unit.cell, x, y, unit.mirrored)
    for layer, shape in unit.shapes:
        moved = shape.moved(x, y)
        canvas.box(layer, moved.left, moved.bottom, moved.right, moved.top)
    for via_x, via_y, bottom, top in unit.vias:
        canvas.via(x + via_x, y + via_y, top=top, bottom=bottom)
    return {(net, index): (x + (left + right) / 2, y + end)
            for index, (left, right, end, net, _) in enumerate(unit.pins)}


def vco_stage(canvas):
    """One delay stage drawn by hand, legs outside and the inverter in the middle.

    in and out meet at the middle of the cell, so the ring wires stay short. Legs tie their
    sources to Metal2 rails and their drains to Metal1 bars at the inverter's side.
    """
    c = canvas
    nlegs = nmos(c, 1.1, 0.13, "ngate", ["vss", "nsrc"] * 4 + ["vss"])
    nband = nmos(c, 1.1, 0.13, "nband", ["vss", "nsrc", "vss"])
    ninv = nmos(c, 1.0, 0.13, "in", ["nsrc", "out", "nsrc"]).flipped()
    nstop = nmos(c, 0.5, 0.13, "stop", ["vss", "out"]).flipped()
    ncopy = nmos(c, 0.3, 0.13, "out", ["vss", "copy"]).flipped()
    nload = nmos(c, 0.75, 0.13, "copy", ["vss", "load"]).flipped()
    pinv = pmos(c, 2.25, 0.13, "in", ["psrc", "out", "psrc"])
    pcopy = pmos(c, 0.6, 0.13, "out", ["vdd", "copy"])
    pload = pmos(c, 1.5, 0.13, "copy", ["vdd", "load"])
    plegs = pmos(c, 2.7, 0.13, "pgate", ["vdd", "psrc"] * 4 + ["vdd"]).flipped()
    pband = pmos(c, 2.7, 0.13, "pband", ["vdd", "psrc", "vdd"]).flipped()

    # baselines, bottom to top
    legs_n, inverter_n, inverter_p, legs_p = 0.6, 3.8, 5.8, 11.75
    pins = {}
    for unit, x, y in ((nlegs, -1.5, legs_n), (nband, 3.4, legs_n), (ninv, 0.0, inverter_n), (nstop, -1.6, inverter_n),
                       (ncopy, 2.0, inverter_n), (nload, 3.4, inverter_n), (pinv, 0.0, inverter_p),
                       (pcopy, 2.0, inverter_p), (pload, 3.4, inverter_p),
                       (plegs, -1.5, legs_p), (pband, 3.4, legs_p)):
        for (net, index), point in put(c, unit, x, y).items():
            pins.setdefault((id(unit), net), []).append(point)

    def stripes(unit, net):
        return [point for point in pins[(id(unit), net)]]

    def via(x, y, pad=False):
        c.via(x, y)
        if pad:
            c.box(METAL1, x - 0.13, y - 0.22, x + 0.13, y + 0.22)

    # leg drains to Metal1 bars beside the inverter
    for unit in (nlegs, nband):
        for x, top in stripes(unit, "nsrc"):
            c.box(METAL1, x - 0.08, top - 0.1, x + 0.08, 2.4)
    for x, bottom in stripes(ninv, "nsrc"):
        c.box(METAL1, x - 0.08, 2.2, x + 0.08, bottom + 0.1)
    c.box(METAL1, -1.0, 2.2, 4.22, 2.4)
    for unit in (plegs, pband):
        for x, bottom in stripes(unit, "psrc"):
            c.box(METAL1, x - 0.08, 8.55, x + 0.08, bottom + 0.1)
    for x, top in stripes(pinv, "psrc"):
        c.box(METAL1, x - 0.08, top - 0.1, x + 0.08, 8.75)
    c.box(METAL1, -1.0, 8.55, 4.22, 8.75)

    # leg sources to Metal2 rails, with the ties at the left
    for unit in (nlegs, nband):
        for x, _ in stripes(unit, "vss"):
            via(x, 1.15)
    c.box(METAL2, -2.75, 1.0, 4.8, 1.3)
    for unit in (plegs, pband):
        for x, _ in stripes(unit, "vdd"):
            via(x, 10.35)
    c.box(METAL2, -2.9, 10.2, 4.8, 10.5)
    ptap = tap(c, "n", 1.1, "vss")
    c.place(ptap.cell, -3.2, legs_n)
    via(-2.81, legs_n + 0.55)
    ntap = tap(c, "p", 2.7, "vdd")
    c.place(ntap.cell, -3.4, legs_p - 2.7)
    via(-2.9, 10.35)
    c.box(METAL2, -3.05, 10.2, -2.75, 10.5)
    c.box(NWELL, -3.75, 5.49, 5.05, 12.1)
    c.box(PSD, -1.68, legs_p - 3.0, 4.9, legs_p + 0.3)
    c.box(PSD, 1.82, inverter_p - 0.3, 4.39, inverter_p + 0.9)

    # out: inverter drains on Metal2, the stop device's drain beside it, the load gates by Metal1
    (x_out_p, _), = stripes(pinv, "out")
    (x_out_n, _), = stripes(ninv, "out")
    via(x_out_p, 6.2)
    via(x_out_n, 3.35)
    c.box(METAL2, x_out_p - 0.1, 3.25, x_out_p + 0.1, 6.3)
    (x_stop, _), = stripes(nstop, "out")
    via(x_stop, 3.55, True)
    c.box(METAL2, x_stop - 0.1, 3.45, x_out_p + 0.1, 3.65)
    c.box(METAL1, 2.275, 4.05, 2.435, 5.55)
    c.box(METAL1, 1.3, 4.67, 2.435, 4.93)
    via(1.45, 4.8)
    c.box(METAL2, x_out_p - 0.1, 4.7, 1.6, 4.9)

    # in: both inverter gates joined at their left ends
    c.box(METAL1, 0.275, 4.05, 0.435, 5.55)
    c.box(METAL1, -0.6, 4.67, 0.435, 4.93)
    via(-0.45, 4.8)

    # copy: the first buffer inverter's drains, across to the second one's gates
    (x_copy_n, _), = stripes(ncopy, "copy")
    (x_copy_p, _), = stripes(pcopy, "copy")
    via(x_copy_n, 3.65, True)
    via(x_copy_p, 6.1, True)
    c.box(METAL2, x_copy_n - 0.1, 3.55, x_copy_n + 0.1, 6.2)
    (x_gate, _), = stripes(nload, "copy")
    c.box(METAL1, x_gate - 0.13, 4.05, x_gate + 0.03, 5.55)
    via(x_gate - 0.05, 4.8, True)
    c.box(METAL2, x_copy_n - 0.1, 4.7, x_gate, 4.9)

    # load: the second inverter's drains, joined around the right of its gate
    (x_load_n, _), = stripes(nload, "load")
    (x_load_p, _), = stripes(pload, "load")
    x_load = x_load_n + 0.55
    via(x_load_n, 3.45)
    via(x_load_p, 6.2)
    c.box(METAL2, x_load_n - 0.1, 3.35, x_load + 0.1, 3.55)
    c.box(METAL2, x_load_n - 0.1, 6.1, x_load + 0.1, 6.3)
    c.box(METAL2, x_load - 0.1, 3.35, x_load + 0.1, 6.3)
    (x_vss_load, _), = stripes(nload, "vss")
    via(x_vss_load, 3.45)
    c.box(METAL2, x_vss_load - 0.1, 1.0, x_vss_load + 0.1, 3.55)
    (x_vdd_load, _), = stripes(pload, "vdd")
    via(x_vdd_load, 6.2)
    c.box(METAL2, x_vdd_load - 0.1, 6.1, x_vdd_load + 0.1, 10.5)

    (x_vss_n, _), = stripes(ncopy, "vss")
    via(x_vss_n, 3.65, True)
    c.box(METAL2, x_vss_n - 0.1, 1.0, x_vss_n + 0.1, 3.75)
    (x_vss_stop, _), = stripes(nstop, "vss")
    via(x_vss_stop, 3.55, True)
    c.box(METAL2, x_vss_stop - 0.1, 1.0, x_vss_stop + 0.1, 3.65)
    (x_vdd_p, _), = stripes(pcopy, "vdd")
    via(x_vdd_p, 6.1, True)
    c.box(METAL2, x_vdd_p - 0.1, 6.0, x_vdd_p + 0.1, 10.5)

    # gate ports
    ports = {"in": (-0.45, 4.8), "out": (x_out_p, 4.8), "load": (x_load, 4.8),
             "vdd": (-1.0, 10.35), "vss": (-2.0, 1.15)}
    for net, unit, y in (("stop", nstop, inverter_n + 0.33), ("ngate", nlegs, legs_n - 0.33),
                         ("nband", nband, legs_n - 0.33), ("pgate", plegs, legs_p + 0.33),
                         ("pband", pband, legs_p + 0.33)):
        (x, _), = [p for p in pins[(id(unit), net)]]
        via(x, y)
        c.box(METAL1, x - 0.25, y - 0.1, x + 0.25, y + 0.1)
        ports[net] = (x, y)
    for x, y in ports.values():
        c.box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    return {net: pya.DPoint(x, y) for net, (x, y) in ports.items()}


def vco(canvas):
    c = canvas

    # bias and enable inverter
    lower = [nmos(c, 10.0, 8.0, "nbias", ["floor_low", "floor"]), nmos(c, 10.0, 8.0, "nbias", ["floor", "floor_low"]),
             nmos(c, 2.0, 0.13, "enable", ["vss", "floor_low"]), nmos(c, 2.0, 0.13, "enable", ["vss", "low"]),
             nmos(c, 4.8, 1.0, "nmirror", ["degen", "nmirror"]), nmos(c, 4.8, 1.0, "nmirror", ["vss", "pgate"]),
             nmos(c, 0.6, 1.0, "nmirror", ["vss", "track"]),
             nmos(c, 1.1, 0.13, "ngate", ["vss", "ngate", "vss"]), nmos(c, 1.0, 0.13, "enable_b", ["vss", "ngate"]),
             nmos(c, 0.5, 0.13, "band", ["pgate", "pband"]), nmos(c, 0.5, 0.13, "band", ["ngate", "nband"]),
             nmos(c, 0.5, 0.13, "band_b", ["vss", "nband"]), nmos(c, 0.3, 0.13, "band", ["vss", "band_b"]),
             nmos(c, 0.3, 0.13, "enable", ["vss", "enable_b"])]
    upper = [pmos(c, 3.0, 1.0, "drive", ["vdd", "sense"] * 2 + ["vdd"]), pmos(c, 7.5, 1.0, "drive", ["vdd", "nmirror", "vdd"]),
             pmos(c, 3.0, 1.0, "floor", ["vdd", "floor", "vdd"]), pmos(c, 2.25, 1.0, "floor", ["vdd", "nmirror", "vdd"]),
             pmos(c, 0.2, 1.0, "floor", ["vdd", "drive"]),
             pmos(c, 2.7, 0.13, "pgate", ["vdd", "pgate", "vdd"]), pmos(c, 2.7, 0.13, "pgate", ["vdd", "ngate", "vdd"]),
             pmos(c, 1.0, 0.13, "enable", ["vdd", "drive"]), pmos(c, 1.0, 0.13, "enable", ["vdd", "floor"]),
             pmos(c, 1.0, 0.13, "enable", ["vdd", "pgate"]), pmos(c, 1.0, 0.13, "band_b", ["pgate", "pband"]),
             pmos(c, 0.5, 0.13, "band", ["vdd", "pband"]), pmos(c, 1.0, 0.13, "band_b", ["ngate", "nband"]),
             pmos(c, 0.6, 0.13, "band", ["vdd", "band_b"]), pmos(c, 0.6, 0.13, "enable", ["vdd", "enable_b"])]

    # the offset divider and the input resistor side by side, all 0.5 um wide
    resistors = [rppd(c, 0.5, 49.8, "vdd", "high"), rppd(c, 0.5, 38.8, "low", "sense"),
                 rppd(c, 0.5, 49.8, "sense", "high"), rppd(c, 0.5, 5.6, "vss", "degen")]

    ports = ["drive", "sense", "band", "enable", "nbias", "track", "vdd", "vss"]
    inner = ["pgate", "ngate", "pband", "nband", "enable_b"]
    bias_tracks = assemble(c, [nrow(c, lower), prow(c, upper, flipped=True), passive_row(resistors)], ports + inner)
    bias = take_labels(c, inner + ["vdd", "vss"])
    block = c.top.dbbox()

    # ring: five stages in a row, folded so that no wire spans more than two stages, and
    # the output buffer beside stage 5, which drives it
    stage = subcanvas(c, "vco_stage")
    pins = vco_stage(stage)
    box = stage.top.dbbox()
    pitch = round(box.width() + 1.2, 1)
    row = round(block.top + 12.0 - box.bottom, 1)
    order = [3, 2, 4, 1, 5]
    spots = {}
    stages = []
    for position, index in enumerate(order):
        trans = pya.DTrans(0, False, pya.DVector(round(position * pitch - box.left, 2), row))
        c.top.insert(pya.DCellInstArray(stage.top.cell_index(), trans))
        spots[index] = {net: trans * point for net, point in pins.items()}
        stages.append(trans)

    buffer = subcanvas(c, "vco_buffer")
    lower = [nmos(buffer, 0.9, 0.13, "buf1", ["vss", "buf2", "vss"]), nmos(buffer, 1.5, 0.13, "buf2", ["vss", "tap", "vss"]),
             nmos(buffer, 1.5, 0.13, "tap", ["vss", "clk_out"] * 2 + ["vss"])]
    upper = [pmos(buffer, 1.5, 0.13, "buf1", ["vdd", "buf2", "vdd"]), pmos(buffer, 3.0, 0.13, "buf2", ["vdd", "tap", "vdd"]),
             pmos(buffer, 3.0, 0.13, "tap", ["vdd", "clk_out"] * 2 + ["vdd"])]
    outputs = ["buf1", "tap", "clk_out", "vdd", "vss"]
    assemble(buffer, [nrow(buffer, lower), prow(buffer, upper, flipped=True)], outputs)
    buffer_pins = take_labels(buffer, outputs)
    buffer_box = buffer.top.dbbox()
    trans = pya.DTrans(0, False, pya.DVector(round(5 * pitch - box.left - buffer_box.left + 1.0, 2),
                                             round(row + box.center().y - buffer_box.center().y, 2)))
    c.top.insert(pya.DCellInstArray(buffer.top.cell_index(), trans))
    spots["buffer"] = {net: trans * point for net, point in buffer_pins.items()}
    buffer_trans = trans
    for net in ("tap", "clk_out"):
        point = spots["buffer"][net]
        c.via(point.x, point.y)
        c.label(net, point.x, point.y)

    # stage nets to Metal4 buses above and below the row and to feeds over the bias,
    # joined at the left by one Metal3 link a net
    drops = []
    strips = []

    def drop(point, y, net):
        c.via(point.x, point.y, top="Metal3", bottom="Metal2")
        c.box(METAL3, point.x - 0.15, min(point.y, y) - 0.15, point.x + 0.15, max(point.y, y) + 0.15)
        c.via(point.x, y, top="Metal4", bottom="Metal3")
        drops.append((point.x, min(point.y, y), max(point.y, y), net))

    top = row + box.top
    bottom = row + box.bottom
    taps = {}
    for index in range(1, 6):
        for net in ("pgate", "pband"):
            taps.setdefault((net, "above"), []).append(spots[index][net])
        for net in ("ngate", "nband"):
            taps.setdefault((net, "below"), []).append(spots[index][net])
        taps.setdefault(("enable_b" if index == 1 else "vss", "below"), []).append(spots[index]["stop"])

    # the supplies are drawn apart (supply_rails); vss here only ties the dummy stop gates
    nets = ["pgate", "pband", "ngate", "nband", "vss", "enable_b"]
    for net in nets:
        if net != "vss":
            taps.setdefault((net, "feed"), []).append(bias[net])

    slots = {}
    for level in ("above", "below", "feed"):
        for net in nets:
            if (net, level) in taps:
                slots[(net, level)] = len([key for key in slots if key[1] == level])
    levels = {"above": lambda slot: top + 1.5 + slot * 0.6,
              "below": lambda slot: bottom - 1.5 - slot * 0.6,
              "feed": lambda slot: block.top + 2.0 + slot * 0.6}

    link = min(point.x for points in taps.values() for point in points) - 3.0
    for count, net in enumerate(nets):
        x = link - count * 0.6
        ys = []
        for level in ("above", "below", "feed"):
            points = taps.get((net, level))
            if not points:
                continue
            y = levels[level](slots[(net, level)])
            for point in points:
                drop(point, y, net)
            strip = pya.DBox(x - 0.15, y - 0.15, max(p.x for p in points) + 0.15, y + 0.15)
            c.box(METAL4, strip.left, strip.bottom, strip.right, strip.top)
            strips.append((strip, net))
            ys.append(y)
        if len(ys) > 1:
            for y in ys:
                c.via(x, y, top="Metal4", bottom="Metal3")
            c.box(METAL3, x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)

    # ring wires, each on its own Metal4 track over the stages and padded to the longest
    wires = []
    for index in range(1, 6):
        start, end = spots[index]["out"], spots[index % 5 + 1]["in"]
        y = start.y + 0.8 + 1.0 * (index - 1)
        wires.append((start, end, y, abs(start.x - end.x) + abs(start.y - y) + abs(end.y - y)))
    longest = max(length for _, _, _, length in wires)
    for index, (start, end, y, length) in enumerate(wires):
        net = "ring%d" % (index + 1)
        drop(start, y, net)
        drop(end, y, net)
        left, right = min(start.x, end.x), max(start.x, end.x)
        if start.x < end.x:
            left -= longest - length
        else:
            right += longest - length
        strip = pya.DBox(left - 0.15, y - 0.15, right + 0.15, y + 0.15)
        c.box(METAL4, strip.left, strip.bottom, strip.right, strip.top)
        strips.append((strip, net))

    # stage 5's buffer input to the output buffer on its own track
    start, end = spots[5]["load"], spots["buffer"]["buf1"]
    y = start.y + 0.8 + 1.0 * 5
    drop(start, y, "buf1")
    drop(end, y, "buf1")
    strip = pya.DBox(min(start.x, end.x) - 0.15, y - 0.15, max(start.x, end.x) + 0.15, y + 0.15)
    c.box(METAL4, strip.left, strip.bottom, strip.right, strip.top)
    strips.append((strip, "buf1"))

    # no two nets' drops may share a Metal3 column
    for index, (x, low, high, net) in enumerate(drops):
        for other_x, other_low, other_high, other in drops[index + 1:]:
            if net != other and abs(x - other_x) < 0.55 and low < other_high + 0.5 and other_low < high + 0.5:
                raise RuntimeError("Metal3 drops of %s and %s meet at x = %.2f, y %.1f..%.1f and %.1f..%.1f" % (net, other, x, low, high, other_low, other_high))
    for index, (strip, net) in enumerate(strips):
        for other_strip, other in strips[index + 1:]:
            if net != other and strip.enlarged(0.25, 0.25).overlaps(other_strip):
                raise RuntimeError("Metal4 of %s and %s meet at y = %.2f" % (net, other, strip.center().y))

    stop_bus = next(strip for strip, net in strips if net == "vss")
    supply_rails(c, stage, pins, stages, buffer, buffer_pins, buffer_trans, bias_tracks, stop_bus)


class Rails:
    """vdd and vss shapes on Metal3 to TopMetal1, kept clear of every other net's."""

    LAYERS = (METAL3, METAL4, METAL5, TOPMETAL1)
    SPACE = 0.3
    VIA_PITCH = 0.41
    TOP_VIA = 0.42

    def __init__(self, canvas):
        self.c = canvas
        self.dbu = canvas.layout.dbu
        self.blocked = {}
        for layer in self.LAYERS:
            region = pya.Region(canvas.top.begin_shapes_rec(canvas.layout.layer(*layer)))
            region.merge()
            self.blocked[layer] = region
        self.own = {net: {layer: pya.Region() for layer in self.LAYERS} for net in ("vdd", "vss")}

    def clear(self, net, layer, box):
        other = "vss" if net == "vdd" else "vdd"
        probe = pya.Region(box.enlarged(self.SPACE, self.SPACE).to_itype(self.dbu))
        return probe.interacting(self.blocked[layer]).is_empty() and probe.interacting(self.own[other][layer]).is_empty()

    def box(self, net, layer, box):
        self.c.box(layer, box.left, box.bottom, box.right, box.top)
        if layer in self.own[net]:
            self.own[net][layer].insert(box.to_itype(self.dbu))

    def pads(self, x, y, columns, bottom, top):
        half = 0.145 + self.VIA_PITCH * (columns - 1) / 2
        names = list(STACK_LAYERS)
        layers = [STACK_LAYERS[name] for name in names[names.index(bottom) + 1:names.index(top) + 1]]
        return [(layer, pya.DBox(x - half, y - 0.2, x + half, y + 0.2)) for layer in layers]

    def along(self, net, rail, bottom="Metal2", top="Metal5", checked=None):
        """Via stacks along the middle of a rail wherever their pads clear the other nets. Returns their pads' extents."""
        y = rail.center().y
        placed = []
        left = rail.left + 0.05
        while left < rail.right:
            for columns in (4, 3, 2):
                half = 0.145 + self.VIA_PITCH * (columns - 1) / 2
                x = round(left + half, 3)
                pads = self.pads(x, y, columns, bottom, top)
                if x + half > rail.right - 0.05:
                    continue
                if all(self.clear(net, layer, pad) for layer, pad in pads if checked is None or layer in checked):
                    self.c.place(self.c.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=1), x, y)
                    for layer, pad in pads:
                        self.box(net, layer, pad)
                    placed.append(pya.DBox(x - half, y - 0.2, x + half, y + 0.2))
                    left = x + half + 0.4
                    break
            else:
                left += 0.1
        return placed

    def top_vias(self, net, strip):
        """TopVia1 in a row along a Metal5 strip, under TopMetal1 that encloses them."""
        size = self.TOP_VIA
        count = int((strip.width() - 0.2 + size) // (2 * size))
        start = strip.center().x - (count - 1) * size
        for index in range(count):
            x = start + index * 2 * size
            self.c.box(TOPVIA1, x - size / 2, strip.center().y - size / 2, x + size / 2, strip.center().y + size / 2)
        return count


def rail_of(canvas, point):
    """The widest Metal2 shape of a cell under one of its supply pins."""
    boxes = [shape.dbbox() for shape in canvas.top.shapes(canvas.layout.layer(*METAL2)).each()
             if shape.dbbox().contains(point)]
    return max(boxes, key=lambda box: box.width())


def supply_rails(c, stage, stage_pins, stages, buffer, buffer_pins, buffer_trans, bias_tracks, stop_bus):
    """vss on Metal5 and vdd on TopMetal1 from one pin each to the ring, the bias and the output buffer.

    The ring and the bias take their supplies from the same point of each strap, so that the
    ring's current leaves the starving legs' gate drive alone, and the output buffer reaches the
    pins on wires of its own.
    """
    rails = Rails(c)
    ring = {net: [trans * rail_of(stage, stage_pins[net]) for trans in stages] for net in ("vdd", "vss")}
    left = min(rail.left for rail in ring["vss"] + ring["vdd"])
    right = max(rail.right for rail in ring["vss"] + ring["vdd"])
    centre = round((left + right) / 2, 2)
    ring_bottom = min(rail.bottom for rail in ring["vss"])
    ring_top = max(rail.top for rail in ring["vdd"])
    bottom = min(trans.disp.y for trans in stages) + stage.top.dbbox().bottom
    top = min(trans.disp.y for trans in stages) + stage.top.dbbox().top

    # ring vss: stacks on every stage rail under one Metal5 strap, which also covers the stop gates' tie
    for rail in ring["vss"]:
        rails.along("vss", rail)
    strap_vss = pya.DBox(left - 0.5, bottom - 4.0, right + 0.5, ring_bottom + 0.6)
    rails.box("vss", METAL5, strap_vss)
    tie = stop_bus & pya.DBox(strap_vss.left + 0.5, stop_bus.bottom, strap_vss.right - 0.5, stop_bus.top)
    if not rails.along("vss", tie, bottom="Metal4", top="Metal5", checked=(METAL5,)):
        raise RuntimeError("no room for the stop gates' tie to the vss strap")

    # ring vdd: stacks on every stage rail, a Metal5 strip along each, TopVia1 up to one TopMetal1 strap
    for rail in ring["vdd"]:
        pads = rails.along("vdd", rail)
        strip = pya.DBox(min(pad.left for pad in pads), rail.center().y - 0.5, max(pad.right for pad in pads), rail.center().y + 0.5)
        rails.box("vdd", METAL5, strip)
        rails.top_vias("vdd", strip)
    strap_vdd = pya.DBox(left - 0.5, ring_top - 0.85, right + 0.5, top + 4.0)
    rails.box("vdd", TOPMETAL1, strap_vdd)

    # pins at the middle of the straps
    c.top.shapes(c.layout.layer(*METAL5_LABEL)).insert(pya.DText("vss", pya.DTrans(pya.DVector(centre, strap_vss.center().y))))
    c.top.shapes(c.layout.layer(*TOPMETAL1_LABEL)).insert(pya.DText("vdd", pya.DTrans(pya.DVector(centre, strap_vdd.center().y))))

    # output buffer: its own wires to the pins, vss under the vss strap and vdd over the vdd strap
    buffer_vss = buffer_trans * rail_of(buffer, buffer_pins["vss"])
    pads = rails.along("vss", buffer_vss)
    rails.box("vss", METAL5, pya.DBox(min(p.left for p in pads), buffer_vss.center().y - 0.2, max(p.right for p in pads), buffer_vss.center().y + 0.2))
    wire = pya.DBox(centre - 1.0, strap_vss.bottom - 3.0, max(p.right for p in pads), strap_vss.bottom - 1.0)
    rails.box("vss", METAL5, wire)
    rails.box("vss", METAL5, pya.DBox(min(p.left for p in pads), wire.bottom, max(p.right for p in pads), buffer_vss.center().y + 0.2))
    rails.box("vss", METAL5, pya.DBox(centre - 1.0, wire.top, centre + 1.0, strap_vss.bottom))

    buffer_vdd = buffer_trans * rail_of(buffer, buffer_pins["vdd"])
    pads = rails.along("vdd", buffer_vdd)
    strip = pya.DBox(min(p.left for p in pads), buffer_vdd.center().y - 0.5, max(p.right for p in pads), buffer_vdd.center().y + 0.5)
    rails.box("vdd", METAL5, strip)
    rails.top_vias("vdd", strip)
    wire = pya.DBox(centre - 1.0, strap_vdd.top + 2.0, strip.right + 0.5, strap_vdd.top + 4.0)
    rails.box("vdd", TOPMETAL1, wire)
    rails.box("vdd", TOPMETAL1, pya.DBox(strip.left - 0.5, strip.bottom - 0.4, strip.right + 0.5, wire.top))
    rails.box("vdd", TOPMETAL1, pya.DBox(centre - 1.0, strap_vdd.top, centre + 1.0, wire.bottom))

    # bias: a feed of each supply from the pin's point of its strap down to the bias block's tracks
    feed = 2.5
    lowest = {net: min(track["y"] for track in bias_tracks[net]) for net in ("vdd", "vss")}
    rails.box("vss", METAL5, pya.DBox(centre - feed, lowest["vss"] - 0.2, centre + feed, strap_vss.bottom - 1.0))
    for track in bias_tracks["vss"]:
        rail = pya.DBox(min(track["xs"]) - 0.3, track["y"] - 0.15, max(track["xs"]) + 0.3, track["y"] + 0.15)
        pads = rails.along("vss", rail)
        rails.box("vss", METAL5, pya.DBox(min([p.left for p in pads] + [centre - feed]), track["y"] - 0.2,
                                          max([p.right for p in pads] + [centre + feed]), track["y"] + 0.2))
    for track in bias_tracks["vdd"]:
        rail = pya.DBox(min(track["xs"]) - 0.3, track["y"] - 0.15, max(track["xs"]) + 0.3, track["y"] + 0.15)
        spots = []
        for pad in rails.along("vdd", rail):
            land = pya.DBox(pad.left, pad.bottom - 0.11, pad.right, pad.top + 0.11)
            if land.width() >= 0.62 and rails.clear("vdd", METAL5, land):
                rails.box("vdd", METAL5, land)
                rails.top_vias("vdd", land)
                spots.append(land)
        if spots:
            rails.box("vdd", TOPMETAL1, pya.DBox(min([s.left for s in spots] + [centre - feed]) - 0.5, track["y"] - 0.85,
                                                 max([s.right for s in spots] + [centre + feed]) + 0.5, track["y"] + 0.85))
    rails.box("vdd", TOPMETAL1, pya.DBox(centre - feed, lowest["vdd"] - 0.85, centre + feed, strap_vdd.bottom))


CELLS = {"pump_buffer": pump_buffer, "charge_pump": charge_pump, "vco": vco, "vco_amp": vco_amp}


def picture(gds, png, width=600, height=600):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    folder = os.path.join(root, "build", "gds")
    arguments = sys.argv[1:]
    pictures = "--pictures" in arguments
    names = [name for name in arguments if name != "--pictures"] or list(CELLS)
    for name in names:
        canvas = Canvas(name)
        CELLS[name](canvas)
        canvas.write(folder)
        if pictures:
            picture(os.path.join(folder, name + ".gds"), os.path.join(root, "doc", name + "_layout.png"))


if __name__ == "__main__":
    try:
        main()
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
