#!/usr/bin/env python3
# ============================================================================
# dco_plots.py      Makes doc/dco_layout.png, doc/dco_tuning.png and the ratio table
# ============================================================================

import argparse
import io
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kitdcsynth.limits.toml"

CORNERS = ("tt", "slow", "fast")
BANDS = 32
FINE_CODES = (0, 128, 255)
# Codes that the bench runs at every band; code 128 runs only near the targets
FULL_CODES = (0, 255)
HEADER = "band   fine 0   fine 128   fine 255   (MHz, 0 where not run)"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
# A failed measure keeps its old value, so an error ahead of the table voids it
SIMULATOR_ERROR = re.compile(r"^\s*Error\b|failed!\s*$")

TARGET_LOW_MHZ = 720
TARGET_HIGH_MHZ = 960

LAYOUT_WIDTH_PX = 900
LAYOUT_HEIGHT_MAX_PX = 1200
LAYOUT_SIZE_LIMIT = 150_000


class PlotError(RuntimeError):
    pass


@dataclass
class Tuning:
    """One corner's run: MHz by fine code and band, None where the bench did not run it."""
    log: Path
    frequency: dict

    def curve(self, code):
        return self.frequency[code]


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

def spans(numbers):
    """Sorted integers as text, runs joined: 3, 7 to 9."""
    groups = []
    for number in numbers:
        if groups and number == groups[-1][1] + 1:
            groups[-1][1] = number
        else:
            groups.append([number, number])
    return ", ".join(str(low) if low == high else f"{low} to {high}" for low, high in groups)


def parse_table(text, name="run log"):
    """The tuning table of one run log, as {fine code: [MHz or None] * 32}."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == HEADER]
    if not starts:
        raise PlotError(f"{name}: no tuning table (no line '{HEADER}')")
    if len(starts) > 1:
        raise PlotError(f"{name}: {len(starts)} tuning tables, expected one")
    start = starts[0]

    for number, line in enumerate(lines[:start], 1):
        if SIMULATOR_ERROR.search(line):
            raise PlotError(f"{name}: simulator error at line {number}, ahead of the table: {line.strip()}")

    # Rows run until the first line that does not begin with a band number
    rows = {}
    order = []
    end = "the end of the log"
    for number, line in enumerate(lines[start + 1:], start + 2):
        fields = line.split()
        if not fields or not fields[0].isdigit():
            end = f"line {number}: {line.strip()}" if line.strip() else f"the blank line {number}"
            break
        if len(fields) != 4 or not all(NUMBER.fullmatch(field) for field in fields[1:]):
            raise PlotError(f"{name}: unparsed line {number} in the tuning table: {line.strip()}")
        band = int(fields[0])
        values = [float(field) for field in fields[1:]]
        if band >= BANDS:
            raise PlotError(f"{name}: band {band} at line {number}, beyond band {BANDS - 1}")
        if band in rows:
            raise PlotError(f"{name}: band {band} twice in the tuning table (line {number})")
        if any(not math.isfinite(value) or value < 0 for value in values):
            raise PlotError(f"{name}: negative or infinite frequency at line {number}: {line.strip()}")
        rows[band] = values
        order.append(band)

    missing = [band for band in range(BANDS) if band not in rows]
    if missing:
        stop = f" (the table stops at {end})" if missing[-1] == BANDS - 1 else ""
        raise PlotError(f"{name}: tuning table lacks band{'s' if len(missing) > 1 else ''} {spans(missing)}{stop}")
    if order != sorted(order):
        raise PlotError(f"{name}: tuning table bands out of order")

    frequency = {code: [] for code in FINE_CODES}
    for band in range(BANDS):
        for code, value in zip(FINE_CODES, rows[band]):
            if value == 0 and code in FULL_CODES:
                raise PlotError(f"{name}: band {band} reads 0 MHz at fine code {code}, "
                                "a code that the bench runs at every band")
            frequency[code].append(value if value > 0 else None)
    return frequency


def read_run(log):
    log = Path(log)
    if not log.is_file():
        raise PlotError(f"{log}: run log missing")
    return Tuning(log, parse_table(log.read_text(errors="replace"), str(log)))


def corner_log(folder, corner):
    """run.log of a corner, under a dco_tuning folder or a sign-off output folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: not a folder")
    nested = folder / "spec" / "dco_tuning"
    if nested.is_dir():
        folder = nested
    return folder / corner / "run.log"


def read_runs(folder, corners=CORNERS):
    return {corner: read_run(corner_log(folder, corner)) for corner in corners}


def same_tables(schematic, extracted):
    """True where every corner's extracted table repeats the schematic one."""
    return all(schematic[corner].frequency == extracted[corner].frequency for corner in CORNERS)


def git(folder, *arguments):
    return subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True,
                          check=True).stdout.strip()


def run_label(given, path, files, option):
    """The name of the run that made some files: as given, or the commit of the work tree that holds them.

    A commit made after the newest of the files did not make them, so it is not taken.
    """
    if given:
        return given
    folder = Path(path)
    folder = folder if folder.is_dir() else folder.parent
    try:
        commit = git(folder, "rev-parse", "--short", "HEAD")
        committed = int(git(folder, "log", "-1", "--format=%ct", "HEAD"))
        changes = git(folder, "status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError, ValueError):
        raise PlotError(f"{path} is not in a git work tree, so name its run with {option}") from None
    newest = max(Path(file).stat().st_mtime for file in files)
    if newest < committed:
        raise PlotError(f"{path} holds files older than its work tree's commit {commit}, "
                        f"so name their run with {option}")
    return f"commit {commit}" + (" with uncommitted changes" if changes else "")


def corner_titles():
    """Corner name with its process, supply and temperature, where the limits file gives them."""
    try:
        corners = tomllib.loads(LIMITS.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError):
        corners = []
    titles = {corner: corner for corner in CORNERS}
    for corner in corners:
        if corner.get("name") in titles and {"process", "vdd", "temp"} <= corner.keys():
            process = "" if corner["process"] == corner["name"] else f"{corner['process']}, "
            titles[corner["name"]] = f"{corner['name']} ({process}{corner['vdd']:.2f} V, {corner['temp']} °C)"
    return titles


# ----------------------------------------------------------------------------
# Layout view
# ----------------------------------------------------------------------------

def kit_sources(properties):
    """Layer and datatype of every entry of a KLayout layer properties file."""
    return {(int(layer), int(datatype))
            for layer, datatype in re.findall(r"<source>\s*(\d+)/(\d+)", properties.read_text())}


def scale_length(width_um):
    """A round length near a fifth of the width (1, 2 or 5 times a power of ten)."""
    target = width_um / 5
    power = 10 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


def kit_layer_properties():
    """The kit's KLayout layer properties, under $PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise PlotError("PDK_ROOT is not set, so the kit's layer properties can't be found")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def plot_layout(gds, png, label, cell_name=None, properties=None):
    import klayout.lay as lay
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image, PngImagePlugin

    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise PlotError(f"{gds}: layout missing")
    properties = Path(properties) if properties else kit_layer_properties()
    if not properties.is_file():
        raise PlotError(f"{properties}: the kit's layer properties are missing")

    view = lay.LayoutView()
    for key, value in (("grid-visible", "false"), ("grid-show-ruler", "false"),
                       ("background-color", "#000000"), ("drop-small-cells", "false"),
                       ("text-visible", "true"), ("bitmap-oversampling", "1")):
        view.set_config(key, value)
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()

    if cell_name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise PlotError(f"{gds}: {len(tops)} top cells ({', '.join(tops)}), so name one with --cell")
        cell_name = tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise PlotError(f"{gds}: no cell {cell_name}")
    if cell.bbox().empty():
        raise PlotError(f"{gds}: cell {cell_name} is empty")
    view.cellview(index).cell = cell

    # Layers that the kit hides by default (PolyRes, NoRCX) are shown as well
    view.load_layer_props(str(properties), True)
    layer = view.begin_layers()
    while not layer.at_end():
        layer.current().visible = True
        layer.next()
    kit = kit_sources(properties)
    foreign = []
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        if (info.layer, info.datatype) not in kit and not cell.bbox(layer_index).empty():
            foreign.append(f"{info.layer}/{info.datatype}")
    if foreign:
        print(f"dco_plots.py: layers outside the kit's properties, drawn in KLayout's colours: {', '.join(foreign)}",
              file=sys.stderr)
    view.max_hier()

    box = cell.dbbox()
    width_um, height_um = box.width(), box.height()
    frame = box.enlarged(0.02 * max(width_um, height_um))
    width_px = LAYOUT_WIDTH_PX
    height_px = round(width_px * frame.height() / frame.width())
    if height_px > LAYOUT_HEIGHT_MAX_PX:
        height_px = LAYOUT_HEIGHT_MAX_PX
        width_px = round(height_px * frame.width() / frame.height())
    um_per_px = frame.width() / width_px
    pixels = view.get_pixels_with_options(width_px, height_px, 1, 1, 0, frame)
    image = plt.imread(io.BytesIO(pixels.to_png_data()), format="png")

    # Title band above and scale bar below, with the view placed pixel for pixel
    title_px, scale_px = 44, 36
    figure = plt.figure(figsize=(width_px / 100, (height_px + title_px + scale_px) / 100), dpi=100,
                        facecolor="white")
    figure.figimage(image, 0, scale_px)
    total_px = height_px + title_px + scale_px
    figure.text(0.5, 1 - 16 / total_px, f"DCO layout, cell {cell_name}: {width_um:.1f} um x {height_um:.1f} um",
                ha="center", va="center", fontsize=12)
    figure.text(0.5, 1 - 34 / total_px, f"{gds.name}, {label}, every level of hierarchy, kit layer colours",
                ha="center", va="center", fontsize=8.5, color="0.3")
    length = scale_length(width_um)
    bar_px = length / um_per_px
    left, bottom = 12 / width_px, 14 / total_px
    figure.add_artist(matplotlib.patches.Rectangle((left, bottom), bar_px / width_px, 6 / total_px,
                                                   transform=figure.transFigure, color="black"))
    figure.text(left + bar_px / width_px + 8 / width_px, bottom + 3 / total_px, f"{length:g} um",
                ha="left", va="center", fontsize=9)

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)

    # A palette PNG keeps the view's flat colours and stays small. Fewer
    # colours are tried only while the file is over the size limit.
    rendered = Image.open(io.BytesIO(buffer.getvalue())).convert("RGB")
    information = PngImagePlugin.PngInfo()
    information.add_text("Software", "doc/dco_plots.py layout")
    information.add_text("Source", f"{gds}, cell {cell_name}, {label}")
    png.parent.mkdir(parents=True, exist_ok=True)
    for colours in (64, 32, 16):
        picture = rendered.quantize(colors=colours, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
        picture.save(png, optimize=True, pnginfo=information)
        size = png.stat().st_size
        if size <= LAYOUT_SIZE_LIMIT:
            break
    print(f"{png}: {picture.width} x {picture.height} px, {size / 1000:.0f} kB, "
          f"cell {cell_name} {width_um:.1f} um x {height_um:.1f} um")
    if size > LAYOUT_SIZE_LIMIT:
        print(f"dco_plots.py: {png} is {size / 1000:.0f} kB, over {LAYOUT_SIZE_LIMIT / 1000:.0f} kB", file=sys.stderr)
    return png


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------

STYLE = {
    0:   {"color": "tab:blue",  "label": "fine 0"},
    128: {"color": "tab:green", "label": "fine 128"},
    255: {"color": "tab:red",   "label": "fine 255"},
}


def plot_tuning(schematic, extracted, png, schematic_label, extracted_label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch

    titles = corner_titles()
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3.6), dpi=100, sharey=True)
    bands = list(range(BANDS))
    for axis, corner in zip(axes, CORNERS):
        axis.axhspan(TARGET_LOW_MHZ, TARGET_HIGH_MHZ, color="0.85", zorder=0)
        for source, runs, line, marker in (("schematic", schematic, "-", "o"),
                                           ("extracted", extracted, "--", "s")):
            tuning = runs[corner]
            for code in FINE_CODES:
                curve = tuning.curve(code)
                points = [(band, value) for band, value in zip(bands, curve) if value is not None]
                if not points:
                    continue
                x, y = zip(*points)
                if code in FULL_CODES:
                    axis.plot(x, y, line, color=STYLE[code]["color"], linewidth=1.3)
                else:
                    axis.plot(x, y, marker, color=STYLE[code]["color"], markersize=4,
                              fillstyle="full" if source == "schematic" else "none", linestyle="none")
        axis.set_title(titles[corner], fontsize=9.5)
        axis.set_xlabel("band code", fontsize=9)
        axis.set_xlim(0, BANDS - 1)
        axis.set_xticks([0, 8, 16, 24, 31])
        axis.grid(True, color="0.9", linewidth=0.6)
        axis.tick_params(labelsize=8.5)
    axes[0].set_ylabel("frequency (MHz)", fontsize=9)

    handles = [Line2D([], [], color=STYLE[code]["color"], linewidth=1.3) for code in FULL_CODES]
    handles += [Line2D([], [], color=STYLE[128]["color"], marker="o", linestyle="none", markersize=4),
                Line2D([], [], color="0.3", linestyle="-"), Line2D([], [], color="0.3", linestyle="--"),
                Patch(color="0.85")]
    names = ["fine 0", "fine 255", "fine 128 (where run)", "schematic", "extracted", "720 to 960 MHz"]
    figure.legend(handles, names, loc="lower center", ncol=len(names), fontsize=8.5, frameon=False)
    title = f"DCO tuning, dco_tuning bench: schematic {schematic_label}, extracted {extracted_label}"
    if same_tables(schematic, extracted):
        title += " (same tables as the schematic)"
    figure.suptitle(title, fontsize=9.5)
    figure.tight_layout(rect=(0, 0.07, 1, 0.97))
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100, metadata={"Software": "doc/dco_plots.py tuning",
                                           "Source": f"dco_tuning schematic {schematic_label}, "
                                                     f"extracted {extracted_label}"})
    plt.close(figure)
    print(f"{png}: tuning curves at {', '.join(CORNERS)}")
    return png


# ----------------------------------------------------------------------------
# Ratio table
# ----------------------------------------------------------------------------

def ratios(schematic, extracted):
    """{corner: {fine code: [extracted / schematic] * 32}} at the codes run at every band."""
    return {corner: {code: [drawn_mhz / schematic_mhz for drawn_mhz, schematic_mhz in
                            zip(extracted[corner].curve(code), schematic[corner].curve(code))]
                     for code in FULL_CODES}
            for corner in CORNERS}


def ratio_table(schematic, extracted, schematic_label, extracted_label):
    table = ratios(schematic, extracted)
    columns = [(corner, code) for corner in CORNERS for code in FULL_CODES]
    lines = [
        "The ratio of the extracted to the schematic frequency of each band is listed",
        f"below, from the dco_tuning runs of {extracted_label} (extracted) and",
        f"{schematic_label} (schematic).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Band",
    ]
    lines += [f"     - {corner}, fine {code}" for corner, code in columns]
    for band in range(BANDS):
        lines.append(f"   * - {band}")
        lines += [f"     - {table[corner][code][band]:.4f}" for corner, code in columns]

    lines += [
        "",
        "The mean and range of the ratio at each corner, over every band at fine codes",
        "0 and 255, are listed below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Mean",
        "     - Lowest",
        "     - Highest",
    ]
    for corner in CORNERS:
        points = [(value, band, code) for code in FULL_CODES for band, value in enumerate(table[corner][code])]
        mean = sum(value for value, _, _ in points) / len(points)
        low, high = min(points), max(points)
        lines += [
            f"   * - {corner}",
            f"     - {mean:.4f}",
            f"     - {low[0]:.4f} (band {low[1]}, fine {low[2]})",
            f"     - {high[0]:.4f} (band {high[1]}, fine {high[2]})",
        ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="dco_plots.py",
        description="Makes the committed figures doc/dco_layout.png (layout) and doc/dco_tuning.png "
                    "(tuning), and prints the extracted-to-schematic ratio table (ratio). A DIR is a "
                    "dco_tuning folder with tt, slow and fast runs (build/signoff/kitdcsynth/spec/dco_tuning) "
                    "or the sign-off output folder above it.")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="view of the drawn DCO, for doc/dco_layout.png")
    layout.add_argument("gds", help="the DCO's GDS, build/layout/dco.gds")
    layout.add_argument("png", help="the PNG to write, doc/dco_layout.png")
    layout.add_argument("--cell", help="top cell to show (default: the file's only top cell)")
    layout.add_argument("--run", help="run named in the subtitle (default: the GDS folder's commit)")

    for name, text in (("tuning", "tuning curves, for doc/dco_tuning.png"),
                       ("ratio", "reStructuredText table of extracted over schematic frequency")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--schematic", required=True, metavar="DIR", help="dco_tuning runs on the schematic")
        command.add_argument("--extracted", required=True, metavar="DIR", help="dco_tuning runs on the extracted DCO")
        command.add_argument("--schematic-run", help="schematic run's name (default: DIR's commit)")
        command.add_argument("--extracted-run", help="extracted run's name (default: DIR's commit)")
        if name == "tuning":
            command.add_argument("png", help="the PNG to write, doc/dco_tuning.png")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "layout":
            if not Path(arguments.gds).is_file():
                raise PlotError(f"{arguments.gds}: layout missing")
            label = run_label(arguments.run, arguments.gds, [arguments.gds], "--run")
            plot_layout(arguments.gds, arguments.png, label, arguments.cell)
            return 0
        schematic = read_runs(arguments.schematic)
        extracted = read_runs(arguments.extracted)
        schematic_label = run_label(arguments.schematic_run, arguments.schematic,
                                    [run.log for run in schematic.values()], "--schematic-run")
        extracted_label = run_label(arguments.extracted_run, arguments.extracted,
                                    [run.log for run in extracted.values()], "--extracted-run")
        # An extracted netlist never repeats the schematic to six digits
        if same_tables(schematic, extracted):
            print("dco_plots.py: the extracted runs read exactly the schematic frequencies at every corner, "
                  "so they are not runs of the extracted DCO", file=sys.stderr)
        if arguments.command == "tuning":
            plot_tuning(schematic, extracted, arguments.png, schematic_label, extracted_label)
        else:
            sys.stdout.write(ratio_table(schematic, extracted, schematic_label, extracted_label))
        return 0
    except PlotError as error:
        print(f"dco_plots.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
