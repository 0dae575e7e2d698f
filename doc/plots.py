"""Plots for the datasheet: VCO tuning, a lock transient, the drawn core and a picture of each drawn cell."""

import argparse
import glob
import json
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
BANDS = {0: 1.0e9, 1: 1.25e9}
DRAWN = ["vco", "vco_amp", "charge_pump", "pump_buffer"]
TABLES = ("tuning", "up", "down")
# the metals' text datatype, where layout/core.py labels the ports
LABEL_DATATYPE = 25


class PlotError(Exception):
    pass


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"git describe failed: {result.stderr.strip()}")
    name = result.stdout.strip()
    if name.endswith("-dirty"):
        return f"commit {name[:-6]} with uncommitted changes"
    return f"commit {name}"


def run_folder(out, bench, corner, band):
    """A bench's run folder under a signoff sim --out folder; --at band=0 names it band_0.0."""
    folders = [path for pattern in (f"{corner}_band_{band}", f"{corner}_band_{band}.0")
               for path in glob.glob(os.path.join(out, "spec", bench, pattern))]
    if len(folders) != 1:
        raise PlotError(f"{len(folders)} run folders of {bench} at {corner}, band {band} under {out}")
    return folders[0]


def read_params(path):
    """Scalars and the tuning, up and down tables of a model_params.txt."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    scalars, tables = {}, {}
    index = 0
    while index < len(lines):
        if len(lines[index]) != 2:
            raise PlotError(f"{path}: unreadable line '{' '.join(lines[index])}'")
        key, text = lines[index]
        try:
            if key in TABLES:
                count = int(text)
                rows = lines[index + 1:index + 1 + count]
                if len(rows) != count or any(len(row) != 2 for row in rows):
                    raise PlotError(f"{path}: table {key} is short of {count} rows")
                tables[key] = [(float(volts), float(value)) for volts, value in rows]
                index += count + 1
            else:
                scalars[key] = float(text)
                index += 1
        except ValueError as error:
            raise PlotError(f"{path}: {key}: {error}") from None
    if "tuning" not in tables:
        raise PlotError(f"{path}: no tuning table")
    volts = [point[0] for point in tables["tuning"]]
    if len(volts) < 2 or volts != sorted(volts):
        raise PlotError(f"{path}: tuning table is not sorted by vctrl")
    return scalars, tables


def pyplot():
    # imported here, because render-core runs under KLayout's Python, which has no matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def plot_tuning(model, png, run):
    plt = pyplot()

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=False)
    styles = {"tt": "-", "ss_cold": "--", "ss_hot": "-.", "ff_hot": ":"}
    for band, target in BANDS.items():
        axis = axes[band]
        for corner in CORNERS:
            _, tables = read_params(os.path.join(run_folder(model, "model", corner, band), "model_params.txt"))
            volts = [point[0] for point in tables["tuning"]]
            ghz = [point[1] / 1e9 for point in tables["tuning"]]
            axis.plot(volts, ghz, styles[corner], color="black", linewidth=1, marker=".", markersize=3, label=corner)
        axis.axhline(target / 1e9, color="grey", linewidth=0.6)
        axis.axvspan(0.40, 0.80, color="0.92", zorder=0)
        axis.set_title(f"band {band}, target {target / 1e9:g} GHz", fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("clk_out (GHz)")
    axes[0].legend(fontsize=7, frameon=False)
    figure.suptitle("VCO tuning at each corner (extracted vco and vco_amp, as read by the model bench)\n"
                    f"signoff sim model, {run}; points: the model's table, shaded: vctrl limits 0.40 to 0.80 V", fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def plot_lock(loop, png, run):
    plt = pyplot()
    import numpy as np

    import measure

    folder = run_folder(loop, "loop", "tt", 0)
    table = measure.read_table(os.path.join(folder, "loop.txt"), ["time", "v(ref)", "v(fb)", "v(vctrl)"])
    time = table["time"]
    half = max(table["v(ref)"]) / 2
    ref = measure.rising_edges(time, table["v(ref)"], half)
    fb = measure.rising_edges(time, table["v(fb)"], half)
    if ref.size < 30 or fb.size < 30:
        raise PlotError(f"{folder}: only {ref.size} ref and {fb.size} fb edges")
    errors = measure.phase_errors(ref, fb)
    settle = measure.settle_cycles(ref, fb, np.median(np.diff(ref)))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    upper.plot(time * 1e9, table["v(vctrl)"], color="black", linewidth=0.5)
    upper.set_ylabel("vctrl (V)")
    upper.grid(linewidth=0.3)
    lower.plot(ref * 1e9, errors * 1e12, ".", color="black", markersize=2.5)
    lower.axhspan(-100, 100, color="0.92", zorder=0)
    if settle is not None:
        lower.axvline(ref[settle] * 1e9, color="grey", linewidth=0.6)
        lower.text(ref[settle] * 1e9, 0.9, f" settled from cycle {settle}", fontsize=7,
                   transform=lower.get_xaxis_transform())
    lower.set_ylabel("t(fb) − t(ref) (ps)")
    lower.set_xlabel("time (ns)")
    lower.grid(linewidth=0.3)
    figure.suptitle("Lock from a preset 2% below target, tt, band 0, extracted layout (PFD, filter, divider schematic)\n"
                    f"signoff sim loop, {run}; shaded: ±100 ps settling window", fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def render_core(gds_folder, png):
    """The drawn cells side by side in one KLayout view; prints each cell's place in µm."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    places = []
    x = 0.0
    for name in DRAWN:
        source = db.Layout()
        source.read(os.path.join(gds_folder, name + ".gds"))
        cells = source.top_cells()
        if len(cells) != 1:
            raise PlotError(f"{name}.gds has {len(cells)} top cells")
        holder = layout.create_cell(name)
        holder.copy_tree(cells[0])
        box = holder.dbbox()
        offset = x - box.left
        top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(db.DVector(offset, -box.bottom))))
        places.append({"name": name, "left": x, "width": box.width(), "height": box.height()})
        x += box.width() + 20.0

    save_view(layout, png, 1500, 460, db.DBox(-5, -5, x - 15, max(place["height"] for place in places) + 5))
    print(json.dumps(places))


def save_view(layout, png, width, height, box=None):
    """A PNG of the layout on white, whole or of box in µm."""
    import klayout.lay as lay

    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "view.gds")
        layout.write(path)
        view = lay.LayoutView()
        view.load_layout(path, True)
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        if box is None:
            view.zoom_fit()
        else:
            view.zoom_box(box)
        view.save_image(png, width, height)


def render_cell(gds, png):
    """One drawn cell, whole, in a square KLayout view, with the port labels and none of the PCells' own texts."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    if len(layout.top_cells()) != 1:
        raise PlotError(f"{gds} has {len(layout.top_cells())} top cells")
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == LABEL_DATATYPE:
            continue
        for cell in layout.each_cell():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)
    save_view(layout, png, 600, 600)


def plot_core(gds_folder, png, run):
    plt = pyplot()

    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    with tempfile.TemporaryDirectory() as folder:
        raw = os.path.join(folder, "core_raw.png")
        result = subprocess.run([python, os.path.abspath(__file__), "render-core", gds_folder, raw],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise PlotError(f"render-core failed: {result.stderr.strip()[-400:]}")
        places = json.loads(result.stdout.strip().splitlines()[-1])
        image = plt.imread(raw)

    right = places[-1]["left"] + places[-1]["width"] + 5
    top = max(place["height"] for place in places) + 5
    # the render keeps the requested pixel ratio, so its extent is taken from the pixels
    height_px, width_px = image.shape[:2]
    scale = max((right + 5) / width_px, (top + 5) / height_px)
    center_x, center_y = (right - 5) / 2, (top - 5) / 2
    extent = [center_x - width_px * scale / 2, center_x + width_px * scale / 2,
              center_y - height_px * scale / 2, center_y + height_px * scale / 2]

    figure, axis = plt.subplots(figsize=(7.5, 3.3))
    axis.imshow(image, extent=extent, interpolation="antialiased")
    for place in places:
        axis.text(place["left"] + place["width"] / 2, place["height"] + 3,
                  f"{place['name']}\n{place['width']:.0f} × {place['height']:.0f} µm",
                  ha="center", va="bottom", fontsize=7)
    axis.set_xlim(-5, right)
    axis.set_ylim(-5, top + 22)
    axis.set_xlabel("µm")
    axis.set_yticks([])
    axis.set_title(f"Drawn core, build/gds from layout/core.py, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def measure_error():
    import measure
    return measure.MeasurementError


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, source in (("tuning", "model"), ("lock", "loop"), ("core", "gds")):
        command = commands.add_parser(name)
        command.add_argument(source)
        command.add_argument("png")
    for name in ("render-core", "cell"):
        render = commands.add_parser(name)
        render.add_argument("gds")
        render.add_argument("png")
    arguments = parser.parse_args()

    try:
        if arguments.command == "render-core":
            render_core(arguments.gds, arguments.png)
            return 0
        if arguments.command == "cell":
            render_cell(arguments.gds, arguments.png)
            print(f"plots: wrote {arguments.png}")
            return 0
        run = revision()
        if arguments.command == "tuning":
            plot_tuning(arguments.model, arguments.png, run)
        elif arguments.command == "lock":
            plot_lock(arguments.loop, arguments.png, run)
        else:
            plot_core(arguments.gds, arguments.png, run)
    except (PlotError, measure_error()) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
