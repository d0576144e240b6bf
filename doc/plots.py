# ============================================================================
# plots.py    Generates the datasheet PNGs in doc/plots/
# ============================================================================
import argparse
import datetime
import io
import json
import math
import sys
import tempfile
from pathlib import Path

import matplotlib.image as image
import matplotlib.patches as patches
import matplotlib.ticker as ticker
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "signoff" / "outgap" / "spec" / "model"
GDS = ROOT / "build" / "gds" / "outgap.gds"
OUTPUT = ROOT / "doc" / "plots"

# ============================================================================
# Settings
# ============================================================================
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
PLOTS = ["pulse", "spectrum", "carrier", "glitch", "layout"]
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ss_hot": "#d62728", "ff_hot": "#9467bd"}

SIZE = (6.4, 4.0)
DPI = 100

BAND_GHZ = (4.0, 4.6)
SPLIT_GHZ = 2.0
REJECTION_DB = 15
SPAN_GHZ = (0.0, 10.0)
GLITCH_LIMITS_PS = {"short": (450, 600), "long": (650, 900)}
GLITCH_TICKS_PS = [200, 300, 450, 600, 900, 1500, 3000, 5000]
FIGURES = ["ook_rejection_db", "bw_error_pct", "lowband_error_db", "fit_error_pct", "jitter_fs"]

PINS = ["trigger", "enable", "range", "ring_tune", "glitch_tune", "rf_out", "vdd", "vss"]
PIN, LABEL = 2, 25

# Layer, colour, KLayout dither pattern (0 solid, 1 frame only), frame width
LAYERS = [
    ("31/0",  "#f1e4c3", 0, 1, "NWell"),
    ("1/0",   "#4f9a5a", 0, 1, "Activ"),
    ("5/0",   "#c9474f", 0, 1, "GatPoly"),
    ("30/0",  "#9a8cc8", 0, 1, "Metal3"),
    ("67/0",  "#b0b0b0", 1, 1, "Metal5"),
    ("126/0", "#707070", 1, 1, "TopMetal1"),
    ("36/0",  "#1f8fb4", 1, 2, "MIM"),
]


class PlotError(Exception):
    pass


# ============================================================================
# Model bench files
# ============================================================================
def lookup(data, keys, path):
    node = data
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise PlotError(f"{path}: no {'.'.join(keys)}")
        node = node[key]
    return node


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def number(data, keys, path):
    value = lookup(data, keys, path)
    if not is_number(value):
        raise PlotError(f"{path}: {'.'.join(keys)} is {value!r}, not a number")
    return float(value)


def series(data, keys, path, nulls=False):
    """List of numbers as an array, with NaN for each null where nulls are allowed."""
    values = lookup(data, keys, path)
    name = ".".join(keys)
    if not isinstance(values, list) or not values:
        raise PlotError(f"{path}: {name} is not a list of numbers")
    result = []
    for value in values:
        if value is None and nulls:
            result.append(math.nan)
        elif is_number(value):
            result.append(float(value))
        else:
            raise PlotError(f"{path}: {name} holds {value!r}")
    return np.array(result)


def same_length(path, **arrays):
    lengths = {name: len(values) for name, values in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise PlotError(f"{path}: lists of unequal length {lengths}")


def rising(path, name, values):
    if np.any(np.diff(values) <= 0):
        raise PlotError(f"{path}: {name} does not rise monotonically")


def read_model(path, corner):
    if not path.is_file():
        raise PlotError(f"missing {path}; run the model bench first")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise PlotError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(data, dict):
        raise PlotError(f"{path}: not a JSON object")
    if lookup(data, ["corner"], path) != corner:
        raise PlotError(f"{path}: corner is {data['corner']!r}, not {corner!r}")
    model = {"vdd": number(data, ["vdd"], path)}

    # Ring table
    ring = {name: series(data, ["ring", name], path, nulls=name != "ring_tune_v")
            for name in ("ring_tune_v", "carrier_ghz", "duty", "high_v", "low_v", "start_ps")}
    same_length(path, **ring)
    if np.all(np.isnan(ring["carrier_ghz"])):
        raise PlotError(f"{path}: ring.carrier_ghz has no timed setting")
    model["ring"] = ring

    # Glitch tables
    model["glitch"] = {}
    for span in GLITCH_LIMITS_PS:
        tune = series(data, ["glitch", span, "glitch_tune_v"], path)
        width = series(data, ["glitch", span, "width_ps"], path, nulls=True)
        same_length(path, glitch_tune_v=tune, width_ps=width)
        if np.all(np.isnan(width)):
            raise PlotError(f"{path}: glitch.{span}.width_ps has no glitch inside the window")
        model["glitch"][span] = (tune, width)

    # Pulse pair
    pulse = {name: series(data, ["pulse", name], path)
             for name in ("time_ns", "model_v", "transistor_v")}
    # The model's trace may be decimated, so the transistor trace can carry
    # its own time base
    if "transistor_time_ns" in lookup(data, ["pulse"], path):
        pulse["transistor_time_ns"] = series(data, ["pulse", "transistor_time_ns"], path)
    else:
        pulse["transistor_time_ns"] = pulse["time_ns"]
    same_length(path, time_ns=pulse["time_ns"], model_v=pulse["model_v"])
    same_length(path, transistor_time_ns=pulse["transistor_time_ns"],
                transistor_v=pulse["transistor_v"])
    rising(path, "pulse.time_ns", pulse["time_ns"])
    rising(path, "pulse.transistor_time_ns", pulse["transistor_time_ns"])
    for name in ("ring_tune_v", "glitch_tune_v"):
        pulse[name] = number(data, ["pulse", name], path)
    model["pulse"] = pulse

    # OOK spectrum
    spectrum = {name: series(data, ["spectrum", name], path)
                for name in ("freq_ghz", "density_dbm_mhz")}
    same_length(path, **spectrum)
    rising(path, "spectrum.freq_ghz", spectrum["freq_ghz"])
    if spectrum["freq_ghz"][0] > SPLIT_GHZ or spectrum["freq_ghz"][-1] < SPLIT_GHZ:
        raise PlotError(f"{path}: spectrum.freq_ghz does not reach {SPLIT_GHZ} GHz")
    spectrum["glitch_ps"] = number(data, ["spectrum", "glitch_ps"], path)
    model["spectrum"] = spectrum

    model["figures"] = {name: number(data, ["figures", name], path) for name in FIGURES}
    return model


def read_models(folder):
    models = {corner: read_model(folder / corner / "model.json", corner) for corner in CORNERS}
    newest = max((folder / corner / "model.json").stat().st_mtime for corner in CORNERS)
    return models, newest


def day(stamp):
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")


# ============================================================================
# Model plots
# ============================================================================
def new_figure(columns=1):
    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    return figure, figure.subplots(1, columns, sharey=True)


def finish(axes, title, xlabel, ylabel, place):
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc=place)


def plot_pulse(models, run):
    pulse = models["tt"]["pulse"]
    figure, axes = new_figure()
    axes.plot(pulse["transistor_time_ns"], 1e3 * pulse["transistor_v"], color="#444444",
              linewidth=1.4, label="extracted layout (transistors)")
    error = models["tt"]["figures"]["bw_error_pct"]
    axes.plot(pulse["time_ns"], 1e3 * pulse["model_v"], color=COLOURS["tt"], linewidth=1.0,
              linestyle="--", label=f"model, -10 dB bandwidth error {error:.1f} %")
    finish(axes, f"Single pulse at 4.3 GHz, tt, ring_tune {pulse['ring_tune_v']:.3f} V, "
           f"glitch_tune {pulse['glitch_tune_v']:.3f} V\nmodel and extracted layout, {run}",
           "time (ns)", "rf_out into 50 ohm (mV)", "upper right")
    return figure


def plot_spectrum(models, run):
    spectrum = models["tt"]["spectrum"]
    frequency, density = spectrum["freq_ghz"], spectrum["density_dbm_mhz"]
    peak = float(np.max(density))
    rejection = models["tt"]["figures"]["ook_rejection_db"]
    figure, axes = new_figure()
    axes.plot(frequency, density, color=COLOURS["tt"], linewidth=0.5, label="random OOK, model")
    axes.axvline(SPLIT_GHZ, color="#444444", linestyle="--", linewidth=1.0,
                 label=f"{SPLIT_GHZ:.1f} GHz")
    axes.axhline(peak - REJECTION_DB, color="#d62728", linestyle="--", linewidth=1.0,
                 label=f"{REJECTION_DB} dB under the peak")
    axes.set_xlim(*SPAN_GHZ)
    axes.set_ylim(peak - 60, peak + 5)
    finish(axes, f"OOK density at 500 MHz, 4.3 GHz, {spectrum['glitch_ps']:.0f} ps glitch, tt, "
           f"rejection {rejection:.1f} dB\nmodel, 1 MHz resolution, {run}",
           "frequency (GHz)", "density (dBm/MHz)", "upper right")
    return figure


def plot_carrier(models, run):
    figure, axes = new_figure()
    axes.axhspan(*BAND_GHZ, color="#f2c14e", alpha=0.35, label="4.0 to 4.6 GHz")
    for corner in CORNERS:
        ring = models[corner]["ring"]
        order = np.argsort(ring["ring_tune_v"])
        axes.plot(ring["ring_tune_v"][order], ring["carrier_ghz"][order], marker=".",
                  color=COLOURS[corner], label=corner)
    finish(axes, f"Carrier against ring_tune at four corners\nextracted layout, ring table, {run}",
           "ring_tune (V)", "carrier (GHz)", "upper left")
    return figure


def plot_glitch(models, run):
    figure, panels = new_figure(2)
    for axes, span in zip(panels, GLITCH_LIMITS_PS):
        shortest, longest = GLITCH_LIMITS_PS[span]
        axes.axhline(shortest, color="#444444", linestyle="--", linewidth=1.0)
        axes.axhline(longest, color="#444444", linestyle=":", linewidth=1.0)
        for corner in CORNERS:
            tune, width = models[corner]["glitch"][span]
            order = np.argsort(tune)
            axes.plot(tune[order], width[order], marker=".", color=COLOURS[corner], label=corner)
        note = f"min {shortest} ps or less (dashed)\nmax {longest} ps or more (dotted)"
        axes.text(0.98, 0.97, note, transform=axes.transAxes, ha="right", va="top", fontsize=7)
        axes.set_yscale("log")
        axes.yaxis.set_major_locator(ticker.FixedLocator(GLITCH_TICKS_PS))
        axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%d"))
        axes.yaxis.set_minor_formatter(ticker.NullFormatter())
        axes.set_title(f"{span} range", fontsize=9)
        axes.set_xlabel("glitch_tune (V)")
        axes.grid(alpha=0.3, which="both")
    panels[0].set_ylabel("glitch at half supply (ps)")
    panels[0].legend(fontsize=7, loc="lower left")
    figure.suptitle(f"Glitch against glitch_tune at four corners\n"
                    f"extracted layout, glitch table, {run}", fontsize=9)
    figure.tight_layout()
    return figure


# ============================================================================
# Drawn core
# ============================================================================
def read_layout(path):
    import klayout.db as db

    if not path.is_file():
        raise PlotError(f"missing {path}; run make gds first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PlotError(f"{path}: not readable as GDS ({error})") from None
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise PlotError(f"{path}: {len(tops)} top cells, expected one")
    top = layout.cell(tops[0])

    # Pins
    boxes, texts = [], []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if info.datatype == PIN and shape.is_box():
                boxes.append((info.layer, shape.dbox))
            elif info.datatype == LABEL and shape.is_text():
                texts.append((info.layer, shape.text.string, shape.dtext.x, shape.dtext.y))
    pins = {}
    for layer, name, x, y in texts:
        for box_layer, box in boxes:
            if box_layer == layer and box.contains(db.DPoint(x, y)):
                pins[name] = (x, y)
    missing = [name for name in PINS if name not in pins]
    if missing:
        raise PlotError(f"{path}: no pin box and label for {', '.join(missing)}")

    # Blocks
    blocks = [(instance.cell.name, instance.dbbox()) for instance in top.each_inst()
              if instance.cell.name != "cmim"]
    return top.name, top.dbbox(), pins, blocks


def render(path, bound, width, height):
    """Pixels of a few main layers over bound, drawn by KLayout's own view."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(path), False)
    view.clear_layers()
    for source, colour, dither, frame, _ in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = dither
        node.width = frame
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    pixels = image.imread(io.BytesIO(
        view.get_pixels_with_options(width, height, 0, 1, 0.0, bound).to_png_data()))
    if pixels.shape[:2] != (height, width):
        raise PlotError(f"{path}: KLayout drew {pixels.shape[1]} by {pixels.shape[0]} pixels, "
                        f"not {width} by {height}")
    return pixels


def spread(wanted, gap, low, high):
    """Label heights near wanted, at least gap apart, inside low to high."""
    order = np.argsort(wanted)
    placed = np.array(wanted, dtype=float)[order]
    for index in range(1, len(placed)):
        placed[index] = max(placed[index], placed[index - 1] + gap)
    overflow = placed[-1] - high
    if overflow > 0:
        placed -= overflow
    for index in range(len(placed) - 2, -1, -1):
        placed[index] = min(placed[index], placed[index + 1] - gap)
    placed = np.maximum(placed, low)
    result = np.empty_like(placed)
    result[order] = placed
    return result


def plot_layout(path, run):
    name, bound, pins, blocks = read_layout(path)
    figure, axes = new_figure()
    figure.subplots_adjust(left=0.08, right=0.8, top=0.87, bottom=0.11)
    margin = 0.05 * bound.width()
    axes.set_xlim(bound.left - 4.4 * margin, bound.right + 4.6 * margin)
    axes.set_ylim(bound.bottom - 0.02 * bound.height(), bound.top + 0.02 * bound.height())
    axes.set_aspect("equal")

    # Layers at the drawn scale, so every pixel is one of the layer colours
    figure.canvas.draw()
    extent = axes.get_window_extent()
    scale = extent.width / (axes.get_xlim()[1] - axes.get_xlim()[0])
    pixels = render(path, bound, round(scale * bound.width()), round(scale * bound.height()))
    axes.imshow(pixels, extent=(bound.left, bound.right, bound.bottom, bound.top),
                interpolation="none")

    # Blocks
    for block, box in blocks:
        axes.add_patch(patches.Rectangle((box.left, box.bottom), box.width(), box.height(),
                                         fill=False, edgecolor="#222222", linewidth=0.8,
                                         linestyle="--"))
        axes.text(box.left + 1.5, box.top - 1.5, block.replace("_", " "), fontsize=7,
                  ha="left", va="top", color="#222222",
                  bbox={"facecolor": "white", "alpha": 0.8, "edgecolor": "none", "pad": 0.8})

    # Pins, labelled beside the core
    for side in ("west", "east"):
        names = [one for one in PINS if (pins[one][0] < bound.center().x) == (side == "west")]
        if not names:
            continue
        heights = spread([pins[one][1] for one in names], 0.07 * bound.height(),
                         bound.bottom, bound.top)
        for one, height in zip(names, heights):
            x, y = pins[one]
            label_x = bound.left - 0.6 * margin if side == "west" else bound.right + 0.6 * margin
            axes.plot([x], [y], marker="s", markersize=3, color="#d62728")
            axes.annotate(one, (x, y), (label_x, height), fontsize=7, va="center",
                          ha="right" if side == "west" else "left",
                          arrowprops={"arrowstyle": "-", "color": "#d62728", "linewidth": 0.6})

    # Layer key
    handles = [patches.Patch(facecolor=colour if not dither else "none", edgecolor=colour,
                             label=title) for _, colour, dither, _, title in LAYERS]
    axes.legend(handles=handles, fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5),
                frameon=False)
    axes.set_title(f"Drawn core {name}, {bound.width():.1f} by {bound.height():.1f} um\n"
                   f"drawn layout, {run}", fontsize=9)
    axes.set_xlabel("x (um)", fontsize=8)
    axes.set_ylabel("y (um)", fontsize=8)
    axes.tick_params(labelsize=7)
    return figure


# ============================================================================
# Main
# ============================================================================
def arguments():
    parser = argparse.ArgumentParser(description="Generates the datasheet PNGs in doc/plots/.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to make, of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--model", type=Path, default=MODEL,
                        help="folder holding CORNER/model.json of the model bench")
    parser.add_argument("--gds", type=Path, default=GDS, help="GDS of the drawn core")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="folder for the PNGs")
    parser.add_argument("--run", help="name of the model run in the titles "
                                      "(default: the model bench and the files' date)")
    options = parser.parse_args()
    unknown = [plot for plot in options.plots if plot not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    return options


def generate(options):
    wanted = options.plots or PLOTS
    makers = {}

    # Read and check every input before any plot is drawn
    if set(wanted) & {"pulse", "spectrum", "carrier", "glitch"}:
        models, stamp = read_models(options.model)
        run = options.run or f"model bench of {day(stamp)}"
        makers.update({"pulse": lambda: plot_pulse(models, run),
                       "spectrum": lambda: plot_spectrum(models, run),
                       "carrier": lambda: plot_carrier(models, run),
                       "glitch": lambda: plot_glitch(models, run)})
    if "layout" in wanted:
        read_layout(options.gds)
        build = f"layout/outgap.py, GDS of {day(options.gds.stat().st_mtime)}"
        makers["layout"] = lambda: plot_layout(options.gds, build)

    # Draw into a scratch folder, then move the whole set
    options.out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=options.out) as scratch:
        for plot in wanted:
            figure = makers[plot]()
            figure.savefig(Path(scratch) / f"{plot}.png", dpi=DPI)
        for plot in wanted:
            (Path(scratch) / f"{plot}.png").replace(options.out / f"{plot}.png")
            print(f"wrote {options.out / f'{plot}.png'}")


def main():
    options = arguments()
    try:
        generate(options)
    except PlotError as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
