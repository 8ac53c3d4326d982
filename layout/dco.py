# ============================================================================
# dco.py      Layout of the ring DCO and its banks
# ============================================================================

import atexit
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Layers and rules of SG13G2 (um)
# ----------------------------------------------------------------------------

LAYER = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36, "Substrate": 40,
    "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
    "Vmim": 129, "TopVia2": 133, "TopMetal2": 134,
}
DRAWING, PIN, TEXT = 0, 2, 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
         "TopMetal1": 1.64, "TopMetal2": 2.00}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
         "TopMetal1": 1.64, "TopMetal2": 2.00}

# Cut size, cut space in an array, and enclosure by the metal below and above
CUT = {"Cont": (0.16, 0.20, 0.07, 0.05),
       "Via1": (0.19, 0.29, 0.05, 0.05), "Via2": (0.19, 0.29, 0.05, 0.05),
       "Via3": (0.19, 0.29, 0.05, 0.05), "Via4": (0.19, 0.29, 0.05, 0.05),
       "TopVia1": (0.42, 0.42, 0.10, 0.42), "TopVia2": (0.90, 1.06, 0.50, 0.50)}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------


def rect(cell, layer, x1, y1, x2, y2, datatype=DRAWING):
    """A rectangle on a named layer, snapped to the grid."""
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=LAYER[layer], datatype=datatype))
    return (x1, y1, x2, y2)


def label(cell, text, metal, x, y):
    """A port label on a metal's text purpose, over a drawn shape of that metal."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[metal], texttype=TEXT))


def cuts(cell, cut, x1, y1, x2, y2):
    """The largest regular array of cuts that fits in a box with both metals' enclosure."""
    size, space, below, above = CUT[cut]
    enclosure = max(below, above)
    count_x = max(1, int((x2 - x1 - 2 * enclosure + space + 1e-6) // (size + space)))
    count_y = max(1, int((y2 - y1 - 2 * enclosure + space + 1e-6) // (size + space)))
    start_x = snap((x1 + x2 - count_x * size - (count_x - 1) * space) / 2)
    start_y = snap((y1 + y2 - count_y * size - (count_y - 1) * space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x, y = start_x + i * (size + space), start_y + j * (size + space)
            rect(cell, cut, x, y, x + size, y + size)
    return count_x * count_y


def via(cell, lower, x1, y1, x2, y2):
    """Cuts between a metal and the one above it over a box, with both metals drawn over it.

    The box must leave room for each metal's enclosure of the cuts.
    """
    level = METALS.index(lower)
    upper, cut = METALS[level + 1], VIAS[level]
    rect(cell, lower, x1, y1, x2, y2)
    rect(cell, upper, x1, y1, x2, y2)
    return cuts(cell, cut, x1, y1, x2, y2)


def stack(cell, bottom, top, x1, y1, x2, y2):
    """Cuts on every level from one metal up to another over a box."""
    levels = METALS[METALS.index(bottom):METALS.index(top)]
    for lower in levels:
        via(cell, lower, x1, y1, x2, y2)

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

_DEVICES = {}


def kit_device(kind, **parameters):
    """A device of the kit's PCell library SG13_dev, drawn by KLayout and read into gdstk.

    Parameters are given as the PCell takes them, as strings ("16.8u").
    """
    key = (kind, tuple(sorted(parameters.items())))
    if key in _DEVICES:
        return _DEVICES[key]
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set, so the kit's PCell library can't be found")
    klayout = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    sys.path.append(str(klayout / "python"))
    sys.path.append(str(klayout / "python" / "pycell4klayout-api" / "source" / "python"))
    # The kit's library writes each PCell module to a fixed name in the
    # temporary folder and removes it after loading, so two runs at once
    # (fault builds) read each other's half-written files. Each run gets a
    # folder of its own.
    if not _DEVICES:
        private = tempfile.mkdtemp(prefix="dco_pcells_")
        atexit.register(shutil.rmtree, private, True)
        tempfile.tempdir = private
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    device = layout.create_cell(kind, "SG13_dev", {name: str(value) for name, value in parameters.items()})
    if device is None:
        raise SystemExit(f"the kit has no PCell {kind} with {parameters}")
    name = kind + "_" + "_".join(f"{name}{value}".replace(".", "p") for name, value in sorted(parameters.items()))
    flat = layout.create_cell(name)
    flat.copy_tree(device)
    flat.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "device.gds"
        layout.write(str(path), db.SaveLayoutOptions())
        library = gdstk.read_gds(str(path))
    cell = next(cell for cell in library.cells if cell.name == name)
    _DEVICES[key] = cell
    return cell


def shapes_on(cell, layer, datatype=DRAWING):
    """Bounding boxes (x1, y1, x2, y2) of a cell's polygons on one layer, left to right."""
    boxes = []
    for polygon in cell.get_polygons(layer=LAYER[layer], datatype=datatype):
        (x1, y1), (x2, y2) = polygon.bounding_box()
        boxes.append((snap(x1), snap(y1), snap(x2), snap(y2)))
    return sorted(set(boxes))


def place(parent, cell, x, y, rotation=0.0, x_reflection=False):
    """An instance of a cell, with every cell it uses kept for the library."""
    parent.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection))

# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

# Each part returns its cell and its ports, {name: (metal, x1, y1, x2, y2)} in
# the part's own coordinates, every port a rectangle on the part's edge.


# Ring core geometry (um)
RING_PITCH   = 7.4    # column pitch of the three stages, also the node port pitch
RING_X0      = 7.0    # first column, clear of the vss strap
RING_WIDTH   = 48.0   # decap plate and the two supply straps
RING_GAP     = 1.0    # Activ to Activ across a gate strap, the strap 0.3 um from the stripe ends
RING_TRACK   = 1.4    # pitch of the node tracks and the vss shields between them, 0.95 um apart
RING_WIRE    = 0.6    # input risers and node tracks, 1.4 mA/um for the next stage's gate at the fast corner
RING_RISER   = 1.0    # output risers, which also carry the banks' current
RING_SHIELD  = 0.3    # vss shields beside the node tracks


def ring_fingers(cell, kind, w, l, ng, x, y):
    """A kit MOS placed at (x, y), with its stripes split into sources (even) and drains (odd)."""
    device = kit_device(kind, w=w, l=l, ng=str(ng))
    place(cell, device, x, y)
    stripes = [(x1 + x, y1 + y, x2 + x, y2 + y) for x1, y1, x2, y2 in shapes_on(device, "Metal1")]
    gates = [(x1 + x, y1 + y, x2 + x, y2 + y) for x1, y1, x2, y2 in shapes_on(device, "GatPoly")]
    return stripes[0::2], stripes[1::2], gates


def ring_gate_strap(cell, lower_gates, upper_gates, y_low, y_high, x_start):
    """Poly from the lower device's gates to the upper one's, a contacted poly bar between, and Metal1 over it."""
    for (x1, _, x2, top), (_, bottom, _, _) in zip(lower_gates, upper_gates):
        rect(cell, "GatPoly", x1, top - 0.1, x2, bottom + 0.1)
    middle = (y_low + y_high) / 2
    x1, x2 = lower_gates[0][0], lower_gates[-1][2]
    if x2 - x1 < 0.3:
        x1, x2 = (x1 + x2) / 2 - 0.15, (x1 + x2) / 2 + 0.15
    rect(cell, "GatPoly", x1, middle - 0.2, x2, middle + 0.2)
    cuts(cell, "Cont", x1, middle - 0.2, x2, middle + 0.2)
    rect(cell, "Metal1", min(x1, x_start), middle - 0.2, x2, middle + 0.2)
    return middle


def ring_drain_bar(cell, drains, y1, y2):
    """Via1 on every drain stripe and a Metal2 bar across them, tall enough for two Via2 to the riser."""
    for x1, _, x2, _ in drains:
        middle = (x1 + x2) / 2
        via(cell, "Metal1", middle - 0.145, y1, middle + 0.145, y2)
    middle = (y1 + y2) / 2
    rect(cell, "Metal2", drains[0][0] - 0.065, middle - 0.4, drains[-1][2] + 0.065, middle + 0.4)
    return middle - 0.4, middle + 0.4


def ring_inverter(name, lower, upper, l, ng, extension=0.6, riser_drain=None):
    """Two stacked rows of fingers sharing their gates, with the input on a Metal3 stack at the left
    and the output on a Metal3 riser, over the middle or over one drain.

    lower and upper are (kind, w, finger width); sources run out of the cell by extension.
    """
    cell = gdstk.Cell(name)
    height_low, height_up = lower[2], upper[2]
    base = height_low + RING_GAP
    sources_low, drains_low, gates_low = ring_fingers(cell, lower[0], lower[1], l, ng, 0, 0)
    sources_up, drains_up, gates_up = ring_fingers(cell, upper[0], upper[1], l, ng, 0, base)

    # sources out to the rails, 0.3 um wide to carry 0.3 mA a stripe
    for x1, y1, x2, _ in sources_low:
        rect(cell, "Metal1", (x1 + x2) / 2 - 0.15, -extension, (x1 + x2) / 2 + 0.15, y1)
    for x1, _, x2, y2 in sources_up:
        rect(cell, "Metal1", (x1 + x2) / 2 - 0.15, y2, (x1 + x2) / 2 + 0.15, y2 + extension)

    # gates and input
    middle = ring_gate_strap(cell, gates_low, gates_up, height_low, base, -1.3)
    stack(cell, "Metal1", "Metal3", -1.3, middle - 0.35, -0.5, middle + 0.35)

    # output
    bar_low = ring_drain_bar(cell, drains_low, 0.2 * height_low, 0.8 * height_low)
    bar_up = ring_drain_bar(cell, drains_up, base + 0.2 * height_up, base + 0.8 * height_up)
    riser = (drains_low[0][0] + drains_low[-1][2]) / 2
    if riser_drain is not None:
        riser = (drains_low[riser_drain][0] + drains_low[riser_drain][2]) / 2
    for y1, y2 in (bar_low, bar_up):
        via(cell, "Metal2", riser - RING_RISER / 2, y1, riser + RING_RISER / 2, y2)
    rect(cell, "Metal3", riser - RING_RISER / 2, bar_low[0], riser + RING_RISER / 2, bar_up[1])
    return cell, {"input": (-1.15, middle), "output": riser, "base": base, "top": base + height_up,
                  "output_span": (bar_low[0], bar_up[1])}


def ring_load(riser):
    """Three first tap stages (NMOS below, PMOS above) on one gate strap, tied to the node riser at x = riser.

    The stages sit right of the riser, so the tap wires leave without crossing the node.
    """
    cell = gdstk.Cell("ring_load")
    offsets = [riser + RING_RISER / 2 + 0.36 + 1.2 * k for k in range(3)]
    base = 2.0 + RING_GAP
    gates_low, gates_up, outputs = [], [], []
    for offset in offsets:
        sources_n, drains_n, gates_n = ring_fingers(cell, "nmos", "2u", "0.13u", 1, offset, 0)
        sources_p, drains_p, gates_p = ring_fingers(cell, "pmos", "2.5u", "0.13u", 1, offset, base)
        rect(cell, "Metal1", sources_n[0][0], -0.6, sources_n[0][2], 0)
        rect(cell, "Metal1", sources_p[0][0], base + 2.5, sources_p[0][2], base + 2.5 + 0.6)
        middle = (drains_n[0][0] + drains_n[0][2]) / 2
        via(cell, "Metal1", middle - 0.145, 0.5, middle + 0.145, 1.5)
        via(cell, "Metal1", middle - 0.145, base + 0.7, middle + 0.145, base + 1.7)
        rect(cell, "Metal2", middle - 0.145, 0.5, middle + 0.145, base + 1.7)
        outputs.append(middle)
        gates_low += gates_n
        gates_up += gates_p
    middle = 0
    for low, up in zip(gates_low, gates_up):
        middle = ring_gate_strap(cell, [low], [up], 2.0, base, low[0])
    rect(cell, "Metal1", riser - RING_RISER / 2, middle - 0.2, gates_low[-1][2] + 0.1, middle + 0.2)
    stack(cell, "Metal1", "Metal3", riser - RING_RISER / 2, middle - 0.3, riser + RING_RISER / 2, middle + 0.3)

    # one pSD over the three PMOS, which sit closer than the pSD space
    rect(cell, "pSD", offsets[0] - 0.18, base - 0.3, offsets[-1] + 0.99, base + 2.8)
    return cell, {"outputs": outputs, "base": base, "top": base + 2.5}


def ring_riser_tap(cell, x, y, width):
    """Via3 and Via4 from a Metal3 riser at x to a Metal5 track centred at y, two rows of each."""
    for metal in ("Metal3", "Metal4"):
        via(cell, metal, x - width / 2, y - 0.385, x + width / 2, y + 0.385)


def ring_tie(cell, kind, x1, y1, x2, y2):
    """A substrate or well tie filling a box, with Metal1 over all of it."""
    place(cell, kit_device(kind, w=f"{snap(x2 - x1)}u", l=f"{snap(y2 - y1)}u"), x1, y1)
    rect(cell, "Metal1", x1, y1 - 0.1, x2, y2 + 0.1)


def ring_core():
    cell = gdstk.Cell("dco_ring")
    ports = {}
    width = RING_WIDTH
    columns = [RING_X0 + k * RING_PITCH for k in range(3)]
    ring_right = columns[-1] + 5.73                  # NWell edge of the last stage
    drivers_x = [columns[-1] + RING_PITCH + 1.3 + 4.4 * k for k in range(3)]   # room for the vring strap

    # decap
    place(cell, kit_device("cmim", w="45u", l="45u"), 1.5, 1.5)
    plate_top = 47.1                                 # Metal5 plate, 0.6 um beyond the MIM

    # head, 40 fingers of 5 um under the top of the decap
    head_x, head_y = 6.0, plate_top - 6.1            # NWell 0.8 um below the vring NWell
    head_sources, head_drains, head_gates = ring_fingers(cell, "pmos", "200u", "0.5u", 40, head_x, head_y)
    head_right = head_sources[-1][2] + 0.07
    for x1, y1, x2, _ in head_gates:
        rect(cell, "GatPoly", x1, y1 - 0.4, x2, y1 + 0.1)
    rect(cell, "GatPoly", head_gates[0][0], head_y - 0.75, head_gates[-1][2], head_y - 0.35)
    cuts(cell, "Cont", head_gates[0][0], head_y - 0.75, head_gates[-1][2], head_y - 0.35)
    rect(cell, "Metal1", head_x, head_y - 0.75, head_right, head_y - 0.35)
    for x1, _, x2, _ in head_sources:
        via(cell, "Metal1", (x1 + x2) / 2 - 0.145, head_y + 0.8, (x1 + x2) / 2 + 0.145, head_y + 4.2)
    rect(cell, "Metal2", head_x, head_y + 1.0, width - 0.2, head_y + 4.0)   # 3 um for the whole ring current
    ring_tie(cell, "ntap1", head_x, head_y - 2.2, head_right, head_y - 1.2)
    rect(cell, "Metal1", head_right, head_y - 2.3, width - 0.2, head_y - 1.1)
    rect(cell, "NWell", head_x - 0.5, head_y - 2.5, head_right + 0.3, head_y + 5.31)

    # vbp, a narrow wire under the plate to a port at the edge
    stack(cell, "Metal1", "Metal3", 20.0, head_y - 0.85, 21.0, head_y - 0.25)
    rect(cell, "Metal3", 20.25, 0.0, 20.75, head_y - 0.25)
    ports["vbp"] = ("Metal3",) + rect(cell, "Metal3", 20.0, 0.0, 21.0, 1.0)

    # vring from the head drains to the stages and the top plate
    ring_y = plate_top + 2.5                         # stage PMOS pSD 0.3 um clear of the vring tie
    bar_low, bar_high = plate_top + 0.2, ring_y - 0.5
    for x1, _, x2, y2 in head_drains:
        rect(cell, "Metal1", (x1 + x2) / 2 - 0.15, y2, (x1 + x2) / 2 + 0.15, bar_low + 0.1)
    rect(cell, "Metal1", head_x, bar_low, head_right, bar_high)
    via(cell, "Metal1", head_x, bar_low + 0.1, head_right, bar_high - 0.1)
    ring_tie(cell, "ntap1", head_x + 0.2, bar_low + 0.1, ring_right - 0.3, bar_high - 0.1)
    rect(cell, "NWell", head_x - 0.4, plate_top, ring_right + 0.3, ring_y + 4.51)
    for k in range(6):
        x = columns[0] + 6.5 * k                     # TopVia1 stacks spread along the bar
        stack(cell, "Metal2", "TopMetal1", x, bar_low + 0.1, x + 1.7, bar_high - 0.1)
    rect(cell, "TopMetal1", 1.95, head_y, 46.05, bar_high + 0.05)   # top plate carried up over the bar

    # stages and their loads
    stage, stage_pins = ring_inverter("ring_stage", ("pmos", "33.6u", 4.2), ("nmos", "16.8u", 2.1), "0.26u", 8,
                                      riser_drain=0)
    load, load_pins = ring_load(stage_pins["output"])
    load_outputs = load_pins["outputs"]
    load_y = ring_y + stage_pins["top"] + 3.8        # 3 um vss bar between the NMOS rows
    for x in columns:
        place(cell, stage, x, ring_y)
        place(cell, load, x, load_y)
    top_low = load_y + load_pins["top"] + 0.4
    top_high = top_low + 1.4

    # vss across the stages and drivers
    vss_low, vss_high = ring_y + stage_pins["top"] + 0.3, load_y - 0.5
    rect(cell, "Metal1", 0.3, vss_low, width - 0.2, vss_high)            # 3 um of Metal1 for the ring current
    ring_tie(cell, "ptap1", 5.0, vss_low + 0.1, drivers_x[-1] + 4.5, vss_high - 0.1)

    # vring over the loads, with one strap down to the head 1.5 um clear of the last column
    strap = drivers_x[0] - 2.2
    ring_tie(cell, "ntap1", 6.2, top_low + 0.1, ring_right - 0.9, top_high - 0.1)
    rect(cell, "Metal1", 5.7, top_low, strap + 0.5, top_high)
    rect(cell, "NWell", 5.7, load_y + load_pins["base"] - 0.31, ring_right - 0.5, top_high + 0.2)
    rect(cell, "Metal2", strap, bar_low + 0.1, strap + 0.5, top_high - 0.1)
    via(cell, "Metal1", strap, top_low + 0.1, strap + 0.5, top_high - 0.1)

    # dummies tie their outputs
    for x in columns[:2]:
        rect(cell, "Metal2", x + load_outputs[0] - 0.145, load_y + 0.5, x + load_outputs[-1] + 0.145, load_y + 0.9)

    # node tracks on Metal5, each between two vss shields
    top = top_high + 1.25                            # NWell 1 um inside the edge
    inputs = [x + stage_pins["input"][0] for x in columns]
    outputs = [x + stage_pins["output"] for x in columns]
    track_left, track_right = inputs[0] - RING_WIRE / 2, outputs[-1] + RING_RISER / 2
    levels = [ring_y + 2.2 + k * RING_TRACK for k in range(7)]
    for level in levels[0::2]:
        rect(cell, "Metal5", 0.3, level - RING_SHIELD / 2, track_right, level + RING_SHIELD / 2)
        stack(cell, "Metal3", "Metal5", 0.3, level - RING_SHIELD / 2, 3.7, level + RING_SHIELD / 2)
    # n2, whose stage and input riser sit at the two ends of the row, takes the middle track, which
    # sees the least, so the three nodes agree within 1 %.
    tracks = [levels[1], levels[5], levels[3]]

    # node risers and ports
    for k, name in enumerate(("n0", "n1", "n2")):
        rect(cell, "Metal5", track_left, tracks[k] - RING_WIRE / 2, track_right, tracks[k] + RING_WIRE / 2)
        out_x, in_x = outputs[k], inputs[(k + 1) % 3]
        rect(cell, "Metal3", out_x - RING_RISER / 2, ring_y + stage_pins["output_span"][1], out_x + RING_RISER / 2, top)
        rect(cell, "Metal3", in_x - RING_WIRE / 2, min(tracks) - 0.385, in_x + RING_WIRE / 2, max(tracks) + 0.385)
        ring_riser_tap(cell, out_x, tracks[k], RING_RISER)
        ring_riser_tap(cell, in_x, tracks[k], RING_WIRE)
        ports[name] = ("Metal3",) + rect(cell, "Metal3", out_x - 0.5, top - 1.0, out_x + 0.5, top)

    # tap output stages, five fingers in both rows so that they share gates and stay below the
    # loads' height
    driver, driver_pins = ring_inverter("ring_driver", ("nmos", "8u", 1.6), ("pmos", "12u", 2.4), "0.13u", 5)
    for k, name in enumerate(("tdc", "cnt", "out")):
        x = drivers_x[k]
        place(cell, driver, x, load_y)

        # tap wire from the first stage
        source = columns[2] + load_outputs[k]
        level = load_y + 0.6 + 0.7 * k               # 0.3 um apart, all below the output stage inputs
        stack(cell, "Metal2", "Metal4", source - 0.2, level, source + 0.2, level + 0.4)
        entry = x + driver_pins["input"][0]
        rect(cell, "Metal3", entry - 0.25, level, entry + 0.25, load_y + driver_pins["input"][1])
        via(cell, "Metal3", entry - 0.25, level, entry + 0.25, level + 0.4)
        rect(cell, "Metal4", source - 0.2, level, entry + 0.25, level + 0.4)

        # clock out to the right edge, ports 1 um tall and 0.3 um apart
        riser = x + driver_pins["output"]
        level = load_y + 3.4 + 1.3 * k
        rect(cell, "Metal3", riser - 0.25, load_y + driver_pins["output_span"][0], riser + 0.25, level + 0.4)
        via(cell, "Metal3", riser - 0.25, level, riser + 0.25, level + 0.4)
        rect(cell, "Metal4", riser - 0.25, level, width - 0.2, level + 0.4)
        via(cell, "Metal3", width - 2.0, level - 0.3, width, level + 0.7)
        ports["ckv_" + name] = ("Metal3",) + rect(cell, "Metal3", width - 2.0, level - 0.3, width, level + 0.7)

    # vdda tie of the output stages
    drivers_top = load_y + driver_pins["top"]
    ring_tie(cell, "ntap1", drivers_x[0] - 0.3, drivers_top + 0.5, drivers_x[-1] + 3.1, drivers_top + 1.6)
    rect(cell, "Metal1", drivers_x[0] - 1.3, drivers_top + 0.4, width - 4.5, drivers_top + 1.7)
    rect(cell, "NWell", drivers_x[0] - 0.6, load_y + driver_pins["base"] - 0.31, drivers_x[-1] + 3.4, drivers_top + 2.0)

    # vss strap to the bottom plate
    rect(cell, "Metal3", 0.0, 0.0, 4.0, vss_high)
    stack(cell, "Metal1", "Metal3", 0.3, vss_low + 0.1, 3.9, vss_high - 0.1)
    stack(cell, "Metal3", "Metal5", 1.0, 5.0, 3.9, head_y - 5.0)

    # vss port at the right end of the vss bar, 0.6 um clear of the vdda and clock ports. The
    # ring current leaves on the side that faces the near edge of the supply rings.
    ports["vss"] = ("Metal3",) + rect(cell, "Metal3", width - 4.0, ring_y + 7.0, width, load_y + 2.5)
    stack(cell, "Metal1", "Metal3", width - 3.8, ring_y + 7.1, width - 0.2, load_y + 2.4)

    # vdda strap to the head and the output stages
    ports["vdda"] = ("Metal3",) + rect(cell, "Metal3", width - 4.0, 0.0, width, ring_y + 6.4)
    via(cell, "Metal2", width - 3.8, head_y + 1.0, width - 0.2, head_y + 4.0)
    stack(cell, "Metal1", "Metal3", width - 3.8, head_y - 2.2, width - 0.2, head_y - 1.2)
    rect(cell, "Metal2", width - 5.5, ring_y + 4.9, width - 4.5, drivers_top + 1.7)
    via(cell, "Metal2", width - 5.5, ring_y + 4.9, width - 0.2, ring_y + 6.2)
    via(cell, "Metal1", width - 5.4, drivers_top + 0.5, width - 4.6, drivers_top + 1.6)
    return cell, ports


# Band bank: one node block, drawn once and placed three times side by side.
# Units sit on a 9 x 7 grid, the outer ring and the four corners of the inner
# 7 x 5 array being dummies with both plates on vss. Rows of the inner array,
# bottom to top, give each unit's bit (D a dummy). Every bit is symmetric
# about both axes of the array, so its centroid is the array's centre. Of
# the symmetric assignments this one leaves the least error from a quadratic
# gradient at any carry.
BAND_PATTERN = ["D43434D",
                "4241424",
                "3340433",
                "4241424",
                "D43434D"]
BAND_COLUMNS, BAND_ROWS = 9, 7
BAND_PITCH_X = 6.0             # Metal5 plates 1.2 apart: bits' coupling sets the band steps
BAND_UNIT_L = 3.4              # MIM unit length, so that adjacent bands overlap by 25 % at slow
BAND_PITCH_Y = BAND_UNIT_L + 2.4   # Metal5 plates 1.2 apart
BAND_ORIGIN = (3.6, 16.4)      # MIM of the lower-left dummy, above the switch row and buses
BAND_SWITCHES = {0: 4, 1: 4, 2: 6, 3: 5, 4: 1}   # bit: grid column whose track runs down to the switch
BAND_SWITCH_Y = 2.6            # switch Activ, 0.57 above the tie's pSD
BAND_RAIL = (1.2, 2.0)         # vss rail over the substrate tie, its pSD outside the 1 um margin
BAND_BON_Y = 6.0               # gate lines
BAND_BUS_Y = 10.2              # bottom-plate buses
BAND_LINE_PITCH = 0.8
BAND_BUS_PITCH = 1.2           # five bus rows, the three buses 2.0 apart
BAND_LEAD = 2.4                # node lead on TopMetal2 and its port, room for the landing's TopVia2
BAND_DRIVER_X = 5.5            # first driver, right of the supply straps
BAND_DRIVER_PITCH = 2.2
BAND_DRIVERS = 16.5            # width of the driver column
BAND_PORT_Y = 10.2             # band0, 1.4 apart


def band_bit(column, row):
    """The bit of a unit of the node block's grid, or None for a dummy."""
    if 1 <= column <= BAND_COLUMNS - 2 and 1 <= row <= BAND_ROWS - 2:
        bit = BAND_PATTERN[row - 1][column - 1]
        return None if bit == "D" else int(bit)
    return None


def band_unit_origin(column, row):
    return BAND_ORIGIN[0] + column * BAND_PITCH_X, BAND_ORIGIN[1] + row * BAND_PITCH_Y


def band_bus_y(bit):
    """A bit's bus. Bits 0 and 1 have one track each and no bus, so the three buses are spread over five rows."""
    return BAND_BUS_Y + BAND_BUS_PITCH * [1, 3, 0, 2, 4][bit]


def band_track_x(column, bit):
    """A bit's bottom-plate track under a column, the column's tracks spread evenly under the plates."""
    bits = sorted({band_bit(column, row) for row in range(BAND_ROWS)} - {None})
    slot = (bits.index(bit) + 0.5) / len(bits)
    return band_unit_origin(column, 0)[0] - 0.6 + 4.8 * slot


def band_switch(cell, bit, track_x):
    """One bit's switch left of its track: drains to the track, sources down to the rail, gate up to its line."""
    width, fingers = [(1, 1), (2, 1), (4, 2), (8, 4), (16, 8)][bit]
    device = kit_device("nmos", w=f"{width}u", l="0.13u", ng=str(fingers))
    x = track_x - 0.45 - device.bounding_box()[1][0]   # track clear of the gate's pad
    place(cell, device, x, BAND_SWITCH_Y)
    stripes = [(x + x1, BAND_SWITCH_Y + y1, x + x2, BAND_SWITCH_Y + y2) for x1, y1, x2, y2 in shapes_on(device, "Metal1")]
    gates = [(x + x1, x + x2) for x1, _, x2, _ in shapes_on(device, "GatPoly")]
    top = BAND_SWITCH_Y + width / fingers
    middle = (BAND_SWITCH_Y + top) / 2

    # sources
    for x1, y1, x2, _ in stripes[0::2]:
        rect(cell, "Metal1", x1, BAND_RAIL[1] - 0.1, x2, y1)

    # drains
    centres = [(x1 + x2) / 2 for x1, _, x2, _ in stripes[1::2]]
    for centre in centres:
        via(cell, "Metal1", centre - 0.145, middle - 0.2, centre + 0.145, middle + 0.2)
    rect(cell, "Metal2", centres[0] - 0.145, middle - 0.2, track_x + 0.15, middle + 0.2)
    rect(cell, "Metal2", track_x - 0.15, middle - 0.2, track_x + 0.15, band_bus_y(bit))

    # gate bar and line
    centre = (gates[0][0] + gates[-1][1]) / 2
    rect(cell, "GatPoly", min(gates[0][0], centre - 0.15), top + 0.1, max(gates[-1][1], centre + 0.15), top + 0.58)
    rect(cell, "Cont", centre - 0.08, top + 0.30, centre + 0.08, top + 0.46)
    stack(cell, "Metal1", "Metal3", centre - 0.18, top + 0.2, centre + 0.18, top + 0.7)
    line = BAND_BON_Y + BAND_LINE_PITCH * bit
    rect(cell, "Metal3", centre - 0.18, top + 0.2, centre + 0.18, line + 0.45)
    via(cell, "Metal3", centre - 0.18, line - 0.05, centre + 0.18, line + 0.45)


def band_tie(cell, x):
    """The dummy ring's tie to vss: a Metal5 and TopMetal1 column left of the grid column at x, down to the rail."""
    unit = kit_device("cmim", w="3.6u", l=f"{BAND_UNIT_L}u")
    plate = shapes_on(unit, "Metal5")[0]
    top = shapes_on(unit, "TopMetal1")[0]
    y0 = BAND_ORIGIN[1]
    y_top = band_unit_origin(0, BAND_ROWS - 1)[1]
    via(cell, "Metal5", x - 2.6, y0 + top[1], x + plate[0] + 0.1, y_top + top[3])   # two TopVia1 across, 0.9 from the MIM
    rect(cell, "TopMetal1", x - 2.6, y0 + top[1], x + top[0] + 0.3, y_top + top[3])
    stack(cell, "Metal1", "Metal5", x - 2.6, y0 + plate[1], x + plate[0], y0 + plate[1] + 2.0)
    rect(cell, "Metal2", x - 2.4, BAND_RAIL[0], x - 0.8, y0 + plate[1] + 2.0)


def band_node():
    """One ring node's 31 units, dummies, switches and lead; returns the cell, the node port and the width."""
    cell = gdstk.Cell("band_node")
    unit = kit_device("cmim", w="3.6u", l=f"{BAND_UNIT_L}u")
    plate = shapes_on(unit, "Metal5")[0]
    top = shapes_on(unit, "TopMetal1")[0]
    lead_x = band_unit_origin(BAND_COLUMNS - 1, 0)[0] + plate[2] + 1.0
    width = lead_x + BAND_LEAD + 1.0

    # units
    for column in range(BAND_COLUMNS):
        for row in range(BAND_ROWS):
            place(cell, unit, *band_unit_origin(column, row))

    # dummy plates joined on Metal5, and on TopMetal1 by strips on the side away from the live units
    def dummy(column, row):
        return 0 <= column < BAND_COLUMNS and 0 <= row < BAND_ROWS and band_bit(column, row) is None

    strip = WIDTH["TopMetal1"]
    for column in range(BAND_COLUMNS):
        for row in range(BAND_ROWS):
            if not dummy(column, row):
                continue
            x, y = band_unit_origin(column, row)
            x1, y1, x2, y2 = plate
            if dummy(column + 1, row):
                rect(cell, "Metal5", x + x1, y + y1, x + BAND_PITCH_X + x2, y + y2)
                low = y + top[1] if row < BAND_ROWS / 2 else y + top[3] - strip
                rect(cell, "TopMetal1", x + top[0], low, x + BAND_PITCH_X + top[2], low + strip)
            if dummy(column, row + 1):
                rect(cell, "Metal5", x + x1, y + y1, x + x2, y + BAND_PITCH_Y + y2)
                left = x + top[0] if column < BAND_COLUMNS / 2 else x + top[2] - strip
                rect(cell, "TopMetal1", left, y + top[1], left + strip, y + BAND_PITCH_Y + top[3])
            if dummy(column + 1, row) and dummy(column, row + 1) and dummy(column + 1, row + 1):
                rect(cell, "Metal5", x + x1, y + y1, x + BAND_PITCH_X + x2, y + BAND_PITCH_Y + y2)

    # dummy ring to vss
    band_tie(cell, BAND_ORIGIN[0])

    # top plates joined on TopMetal1, rows and three spines
    for row in range(1, BAND_ROWS - 1):
        live = [column for column in range(BAND_COLUMNS) if band_bit(column, row) is not None]
        (x1, y), (x2, _) = band_unit_origin(live[0], row), band_unit_origin(live[-1], row)
        rect(cell, "TopMetal1", x1 + top[0], y + top[1], x2 + top[2], y + top[3])
    for column in (2, 4, 6):
        (x, y1), (_, y2) = band_unit_origin(column, 1), band_unit_origin(column, BAND_ROWS - 2)
        rect(cell, "TopMetal1", x + top[0], y1 + top[1], x + top[2], y2 + top[3])

    # bottom plates down to their bit's track on Metal2, far from the plates above
    spans = {}
    for column in range(1, BAND_COLUMNS - 1):
        highest = {}
        for row in range(1, BAND_ROWS - 1):
            bit = band_bit(column, row)
            if bit is None:
                continue
            x, y = band_unit_origin(column, row)
            track = band_track_x(column, bit)
            stack(cell, "Metal2", "Metal5", track - 0.18, y - 0.55, track + 0.18, y - 0.05)
            highest[bit] = y
        for bit, y in highest.items():
            track = band_track_x(column, bit)
            bus = band_bus_y(bit)
            rect(cell, "Metal2", track - 0.15, bus, track + 0.15, y - 0.05)
            spans.setdefault(bit, []).append(track)

    # tracks joined on each bit's bus
    for bit, tracks in spans.items():
        if len(tracks) == 1:
            continue
        bus = band_bus_y(bit)
        for track in tracks:
            via(cell, "Metal2", track - 0.15, bus, track + 0.15, bus + 0.4)
        rect(cell, "Metal3", min(tracks) - 0.15, bus, max(tracks) + 0.15, bus + 0.4)

    # switches
    for bit, column in BAND_SWITCHES.items():
        band_switch(cell, bit, band_track_x(column, bit))

    # gate lines, run through for the next block
    for bit in range(5):
        line = BAND_BON_Y + BAND_LINE_PITCH * bit
        rect(cell, "Metal4", 0, line, width, line + 0.4)

    # substrate tie and vss rail
    place(cell, kit_device("ptap1", w=f"{width - 2.0:.2f}u", l="0.8u"), 1.0, BAND_RAIL[0])
    via(cell, "Metal1", 0, BAND_RAIL[0], width, BAND_RAIL[1])

    # node lead: the dummy ring's TopMetal1 closes the array, so the lead
    # leaves the right column of units on TopMetal2 and drops to the port
    x, _ = band_unit_origin(BAND_COLUMNS - 2, 0)
    _, y_middle = band_unit_origin(BAND_COLUMNS - 2, 3)
    for row in (2, 3, 4):
        _, y = band_unit_origin(BAND_COLUMNS - 2, row)
        cuts(cell, "TopVia2", x + top[0], y + top[1], x + top[2], y + top[3])
    rect(cell, "TopMetal2", x + top[0], band_unit_origin(0, 2)[1] + top[1], x + top[2], band_unit_origin(0, 4)[1] + top[3])
    rect(cell, "TopMetal2", x + top[0], y_middle + 0.9, lead_x + BAND_LEAD, y_middle + 0.9 + BAND_LEAD)
    rect(cell, "TopMetal2", lead_x, BAND_RAIL[0], lead_x + BAND_LEAD, y_middle + 0.9 + BAND_LEAD)
    stack(cell, "Metal3", "TopMetal2", lead_x, BAND_RAIL[0], lead_x + BAND_LEAD, BAND_RAIL[0] + BAND_LEAD)
    port = rect(cell, "Metal3", lead_x, 0, lead_x + BAND_LEAD, BAND_RAIL[0])
    return cell, port, width


def band_driver(cell, bit, x):
    """One bank driver at x: band pin in on the gate, bon out to its gate line."""
    nmos = kit_device("nmos", w="1u", l="0.13u", ng="1")
    pmos = kit_device("pmos", w="2u", l="0.13u", ng="1")
    place(cell, nmos, x, BAND_SWITCH_Y)
    place(cell, pmos, x, 5.0)   # 1.4 above the NMOS, room for the gate contact

    # gate join and contact left of the pair
    rect(cell, "GatPoly", x + 0.34, BAND_SWITCH_Y + 1.1, x + 0.47, 4.9)
    rect(cell, "GatPoly", x - 0.55, 4.15, x + 0.47, 4.45)
    rect(cell, "Cont", x - 0.48, 4.22, x - 0.32, 4.38)
    via(cell, "Metal1", x - 0.55, 4.13, x - 0.25, 4.47)
    pin = BAND_PORT_Y + 1.4 * bit
    rect(cell, "Metal2", x - 0.55, 4.13, x - 0.25, pin + 0.7)
    via(cell, "Metal2", x - 0.55, pin + 0.3, x - 0.25, pin + 0.7)

    # sources to the rails
    rect(cell, "Metal1", x + 0.07, BAND_RAIL[1] - 0.1, x + 0.23, BAND_SWITCH_Y)
    rect(cell, "Metal1", x + 0.07, 6.9, x + 0.23, 7.9)

    # drains to the gate line
    via(cell, "Metal1", x + 0.515, 2.9, x + 0.805, 3.3)
    via(cell, "Metal1", x + 0.515, 5.8, x + 0.805, 6.2)
    line = BAND_BON_Y + BAND_LINE_PITCH * bit
    rect(cell, "Metal2", x + 0.515, 2.9, x + 0.805, line + 0.45)
    stack(cell, "Metal2", "Metal4", x + 0.48, line - 0.05, x + 0.84, line + 0.45)
    rect(cell, "Metal4", x + 0.48, line, BAND_DRIVERS, line + 0.4)
    return pin


def band_bank():
    cell = gdstk.Cell("dco_band")
    node, port, pitch = band_node()
    ports = {}

    # node blocks
    for index in range(3):
        x = BAND_DRIVERS + index * pitch
        place(cell, node, x, 0)
        ports[f"n{index}"] = ("Metal3", snap(x + port[0]), port[1], snap(x + port[2]), port[3])

    # tie after the last block, so that n2's lead has the same neighbour as n0's and n1's
    x = BAND_DRIVERS + 3 * pitch
    band_tie(cell, x + BAND_ORIGIN[0])
    via(cell, "Metal1", x, BAND_RAIL[0], x + BAND_ORIGIN[0] - 0.5, BAND_RAIL[1])

    # drivers
    last = BAND_DRIVER_X + 4 * BAND_DRIVER_PITCH
    for bit in range(5):
        x = BAND_DRIVER_X + bit * BAND_DRIVER_PITCH
        pin = band_driver(cell, bit, x)
        rect(cell, "Metal3", 0, pin, x - 0.25, pin + 1.0)
        ports[f"band{bit}"] = ("Metal3", 0.0, snap(pin), 2.0, snap(pin + 1.0))

    # driver ties and rails
    place(cell, kit_device("ptap1", w=f"{BAND_DRIVERS - 2.1:.2f}u", l="0.8u"), 1.1, BAND_RAIL[0])  # pSD 1 um inside the edge
    via(cell, "Metal1", 0, BAND_RAIL[0], BAND_DRIVERS, BAND_RAIL[1])
    place(cell, kit_device("ntap1", w=f"{last + 0.9 - 3.0:.2f}u", l="1u"), 3.0, 7.8)
    rect(cell, "NWell", 2.76, 4.69, last + 1.12, 9.04)
    via(cell, "Metal1", 3.0, 7.8, 4.0, 8.8)

    # supply ports
    rect(cell, "Metal2", 1.0, BAND_RAIL[0], 2.4, 22.8)
    via(cell, "Metal2", 1.0, 19.2, 2.4, 22.8)
    ports["vss"] = ("Metal3", *rect(cell, "Metal3", 0, 19.0, 5.0, 23.0))
    rect(cell, "Metal2", 3.0, 7.8, 4.0, 27.8)
    via(cell, "Metal2", 3.0, 24.2, 4.0, 27.8)
    ports["vdda"] = ("Metal3", *rect(cell, "Metal3", 0, 24.0, 5.0, 28.0))
    return cell, ports


# Varactor row along n1, dummies at both ends. Bit 7 takes every second
# finger and the other bits mirror about the centre finger (bit 2), so every
# bit but 1 and 0 has its centroid on the centre under a linear gradient:
#   D 6 7 5 7 6 7 4 7 6 7 5 7 6 7 3 7 6 7 5 7 6 7 4 7 6 7 5 7 6 7 1 7
#   2 7 0 7 6 7 5 7 6 7 4 7 6 7 5 7 6 7 3 7 6 7 5 7 6 7 4 7 6 7 5 7 6 D
FINE_RULER = [6, 5, 6, 4, 6, 5, 6, 3, 6, 5, 6, 4, 6, 5, 6]
FINE_FINGER_W = {7: "1.9u", 6: "1.9u", 5: "1.9u", 4: "1.9u", 3: "1.9u", 2: "1.9u", 1: "0.95u", 0: "0.475u"}

# Unit rows from the bottom, each with a dummy unit at both ends
FINE_ROWS = ([[7] * 16] * 8 + [[6] * 16] * 4 + [[5] * 16] * 2 + [[4] * 16]
             + [[3] * 8 + [2] * 4 + [1] * 2 + [0] + [None]])

# Track order in the mixed row, from the bottom of each band. The fa tracks
# run left and the fs tracks right, and each order puts bit 3 between two
# bits that share only a short run with it.
FINE_FA_ORDER = [7, 6, 5, 4, 0, 3, 2, 1]
FINE_FS_ORDER = [7, 6, 5, 4, 3, 0, 2, 1]

FINE_UNIT_X = 4.2      # MIM 3.6 plus MIM space
FINE_UNIT_Y = 6.5      # TopMetal1 space from a plate to the contact tab of the unit above
FINE_TRACK = 0.54      # 0.3 track, wide enough for a via, plus the wide-line space (M3.e)
FINE_FS_BAND = 1.95    # fs tracks (Metal4) in a unit, above the contact island
FINE_FA_BAND = 4.1     # fa tracks (Metal3), above the fs tracks' stubs
FINE_FINGER = 1.2      # finger pitch, Activ 0.94 plus space

FINE_BUFFER_X = 1.2    # Activ 1 um inside the edge, with margin
FINE_VSS_X = 9.0       # 1 um supply buses on Metal2
FINE_VDDA_X = 10.4
FINE_FA_X = 11.9       # fa verticals (Metal2) between vss shields
FINE_VARACTOR_X = 17.0 # last stub 1.2 clear of the fs shields
FINE_ARRAY_X = 21.7    # right of the last fa shield
FINE_ARRAY_Y = 14.8    # above the top varactor shield
FINE_VARACTOR_Y = 1.7  # n1 strip below, clear of the bus edge
FINE_TRACK_Y = 5.5     # varactor fs tracks (Metal4) between vss shields
FINE_LINE = 0.54       # pitch of a wire and its shield, wide-line space


def fine_pattern():
    """Bits of the varactor fingers left to right, None for a dummy."""
    others = FINE_RULER[::-1] + [1, 2, 0] + FINE_RULER
    row = [None]
    for index, bit in enumerate(others):
        row.append(bit)
        if index < len(others) - 1:
            row.append(7)
    return row + [None]


def fine_fa_x(bit):
    return FINE_FA_X + FINE_LINE * (2 * bit + 1)


def fine_track_y(bit):
    # bit 7 lowest, so that the stubs of the widest bits, side by side along the row, are short
    return FINE_TRACK_Y + FINE_LINE * (2 * (7 - bit) + 1)


def fine_pin_x(bit):
    return FINE_BUFFER_X + 0.15 + 1.3 * bit  # 1 um ports with wide-line space


def fine_fs_x(bit):
    return FINE_ARRAY_X + 18 * FINE_UNIT_X + 0.7 + FINE_LINE * (2 * bit + 1)


_FINE_CELLS = {}


def fine_mim_tab(cell):
    """The unit's MIM and the tab that takes its top plate down beside it."""
    place(cell, kit_device("cmim", w="3.6u", l="3.6u"), 0.3, 2.5)
    stack(cell, "Metal1", "Metal5", 1.79, 1.05, 2.41, 1.67)  # Metal5 island 0.23 below the bottom plate
    rect(cell, "TopVia1", 1.89, 1.15, 2.31, 1.57)
    rect(cell, "TopMetal1", 1.28, 0.73, 2.92, 3.1)


def fine_unit(fa_slot, fs_slot):
    """One driver unit under its MIM, gate to fa track fa_slot, output to fs track fs_slot."""
    key = ("unit", fa_slot, fs_slot)
    if key in _FINE_CELLS:
        return _FINE_CELLS[key]
    cell = gdstk.Cell(f"fine_unit_{fa_slot}{fs_slot}")

    # devices
    place(cell, kit_device("nmos", w="0.15u", l="0.13u", ng="1"), 0.5, 0.9)
    place(cell, kit_device("pmos", w="0.4u", l="0.13u", ng="1"), 0.53, 2.0)  # gates in line, NWell 0.49 from the NMOS
    place(cell, kit_device("ptap1"), 2.8, 0.0)
    place(cell, kit_device("ntap1", w="1u", l="1u"), 2.8, 2.4)

    # sources and output
    rect(cell, "Metal1", 0.57, 0.55, 0.73, 0.92)
    rect(cell, "Metal1", 0.60, 2.4, 0.76, 2.7)
    rect(cell, "Metal1", 1.11, 1.05, 1.30, 2.4)
    rect(cell, "Metal1", 1.14, 1.05, 1.79, 1.21)

    # gate
    rect(cell, "GatPoly", 0.87, 1.305, 1.0, 1.82)
    rect(cell, "GatPoly", 0.59, 1.40, 1.0, 1.70)
    rect(cell, "Cont", 0.66, 1.47, 0.82, 1.63)
    rect(cell, "Metal1", 0.35, 1.40, 0.87, 1.70)
    rect(cell, "Via1", 0.40, 1.455, 0.59, 1.645)
    fa_y = FINE_FA_BAND + FINE_TRACK * fa_slot
    rect(cell, "Metal2", 0.35, 1.40, 0.65, fa_y + 0.3)
    cuts(cell, "Via2", 0.35, fa_y, 0.65, fa_y + 0.3)

    # MIM, and the output up to its top plate and to the fs track
    fine_mim_tab(cell)
    fs_y = FINE_FS_BAND + FINE_TRACK * fs_slot
    rect(cell, "Metal3", 1.95, 1.05, 2.25, fs_y + 0.3)
    cuts(cell, "Via3", 1.95, fs_y, 2.25, fs_y + 0.3)
    _FINE_CELLS[key] = cell
    return cell


def fine_dummy():
    """A MIM unit with both plates on vss, its tab joined to the bottom plate and the vss rail."""
    if "dummy" in _FINE_CELLS:
        return _FINE_CELLS["dummy"]
    cell = gdstk.Cell("fine_dummy")
    fine_mim_tab(cell)
    rect(cell, "Metal5", 1.79, 1.6, 2.41, 1.95)
    rect(cell, "Metal1", 1.79, 0.55, 2.41, 1.05)
    _FINE_CELLS["dummy"] = cell
    return cell


def fine_buffer():
    """Pin buffer: input stack at (2.75, 3.19), output on Metal3 at (5.25, 1.8), rails at y 0.15 and 3.75."""
    if "buffer" in _FINE_CELLS:
        return _FINE_CELLS["buffer"]
    cell = gdstk.Cell("fine_buffer")

    # devices and ties
    place(cell, kit_device("ptap1"), 0.0, 1.6)
    place(cell, kit_device("nmos", w="4u", l="0.13u", ng="2"), 1.2, 1.0)
    place(cell, kit_device("pmos", w="8u", l="0.13u", ng="4"), 3.3, 1.0)
    place(cell, kit_device("ntap1", w="1u", l="1u"), 6.2, 1.5)
    rect(cell, "NWell", 2.99, 0.69, 7.44, 3.31)  # joins the PMOS and tie wells, 0.47 from the NMOS

    # supplies
    rect(cell, "Metal1", 0.14, 0.55, 0.64, 1.69)
    for x in (1.27, 2.29):
        rect(cell, "Metal1", x, 0.55, x + 0.16, 1.0)
    for x in (3.37, 4.39, 5.41):
        rect(cell, "Metal1", x, 3.0, x + 0.16, 3.75)
    rect(cell, "Metal1", 6.28, 2.47, 7.12, 3.75)

    # gates
    rect(cell, "GatPoly", 1.54, 3.18, 5.30, 3.48)
    rect(cell, "Cont", 2.82, 3.25, 2.98, 3.41)
    stack(cell, "Metal1", "Metal3", 2.75, 3.19, 3.05, 3.49)
    rect(cell, "Metal2", 2.75, 3.19, 3.05, 3.69)

    # drains
    for x in (1.715, 3.815, 4.835):
        via(cell, "Metal1", x, 1.8, x + 0.29, 2.1)
    rect(cell, "Metal2", 1.715, 1.8, 5.55, 2.1)
    via(cell, "Metal2", 5.25, 1.8, 5.55, 2.1)
    _FINE_CELLS["buffer"] = cell
    return cell


def fine_varactors(cell):
    """Varactor fingers with their n1 strip and ptap line. Returns the fs stub x of each finger by bit."""
    stubs = {bit: [] for bit in range(8)}
    pattern = fine_pattern()
    top = FINE_VARACTOR_Y + 2.2
    for index, bit in enumerate(pattern):
        x = FINE_VARACTOR_X + FINE_FINGER * index
        width = FINE_FINGER_W.get(bit, "1.9u")
        place(cell, kit_device("nmos", w=width, l="0.26u", ng="1"), x, FINE_VARACTOR_Y)
        active_top = FINE_VARACTOR_Y + float(width[:-1])

        # source and drain joined over the gate
        rect(cell, "Metal1", x + 0.07, active_top, x + 0.23, top)
        rect(cell, "Metal1", x + 0.71, active_top, x + 0.87, top)
        rect(cell, "Metal1", x + 0.07, top, x + 0.87, top + 0.3)
        if bit is None:
            # dummy: gate to the bridge, bridge to the ptap line
            rect(cell, "GatPoly", x + 0.32, FINE_VARACTOR_Y + 2.08, x + 0.62, top + 0.3)
            rect(cell, "Cont", x + 0.39, top + 0.07, x + 0.55, top + 0.23)
            rect(cell, "Metal1", x + 0.07, top + 0.3, x + 0.87, top + 0.7)
            continue

        # gate down to n1
        rect(cell, "GatPoly", x + 0.32, FINE_VARACTOR_Y - 0.6, x + 0.62, FINE_VARACTOR_Y - 0.18)
        rect(cell, "Cont", x + 0.39, FINE_VARACTOR_Y - 0.53, x + 0.55, FINE_VARACTOR_Y - 0.37)

        # bridge up to the bit's track
        track = fine_track_y(bit)
        rect(cell, "Via1", x + 0.375, top + 0.055, x + 0.565, top + 0.245)
        rect(cell, "Metal2", x + 0.32, top, x + 0.62, track + 0.3)
        stack(cell, "Metal2", "Metal4", x + 0.32, track, x + 0.62, track + 0.3)
        rect(cell, "Metal3", x + 0.32, track - 0.2, x + 0.62, track + 0.3)
        stubs[bit].append(x + 0.32)

    # n1 strip
    first = FINE_VARACTOR_X + FINE_FINGER
    last = FINE_VARACTOR_X + FINE_FINGER * (len(pattern) - 2)
    rect(cell, "Metal1", first + 0.32, FINE_VARACTOR_Y - 0.53, last + 0.62, FINE_VARACTOR_Y - 0.37)

    # ptap line, a tie every eight fingers
    line_y = top + 0.7
    rect(cell, "Metal1", FINE_VSS_X, line_y, last + FINE_FINGER + 0.87, line_y + 0.4)
    via(cell, "Metal1", FINE_VSS_X, line_y, FINE_VSS_X + 1.0, line_y + 0.4)
    for index in range(0, len(pattern), 8):
        place(cell, kit_device("ptap1"), FINE_VARACTOR_X + FINE_FINGER * index + 0.08, line_y - 0.2)
    return stubs, line_y


def fine_bank():
    cell = gdstk.Cell("dco_fine")
    ports = {}
    right = FINE_ARRAY_X + 18 * FINE_UNIT_X
    top = FINE_ARRAY_Y + (len(FINE_ROWS) + 2) * FINE_UNIT_Y + 0.8
    fa_span = {bit: [] for bit in range(8)}
    fs_span = {bit: [] for bit in range(8)}

    # varactors and their tracks
    stubs, vss_y = fine_varactors(cell)
    center = FINE_VARACTOR_X + FINE_FINGER * (len(fine_pattern()) // 2) + 0.47
    stack(cell, "Metal1", "Metal3", center - 0.5, FINE_VARACTOR_Y - 0.6, center + 0.5, FINE_VARACTOR_Y - 0.3)
    rect(cell, "Metal3", center - 0.5, 0.0, center + 0.5, FINE_VARACTOR_Y - 0.3)
    ports["n1"] = ("Metal3", center - 0.5, 0.0, center + 0.5, FINE_VARACTOR_Y - 0.3)
    for bit in range(8):
        y = fine_track_y(bit)
        rect(cell, "Metal4", min(stubs[bit]), y, fine_fs_x(bit) + 0.3, y + 0.3)
        via(cell, "Metal3", fine_fs_x(bit), y, fine_fs_x(bit) + 0.3, y + 0.3)
        fs_span[bit].append(y)

    # unit rows, a dummy row below and above
    rows = [[None] * 16] + FINE_ROWS + [[None] * 16]
    for row, bits in enumerate(rows):
        y = FINE_ARRAY_Y + FINE_UNIT_Y * row
        slots = [bit for bit in FINE_FA_ORDER if bit in bits]
        fs_slots = [bit for bit in FINE_FS_ORDER if bit in bits]
        units = [None] + bits + [None]
        for column, bit in enumerate(units):
            x = FINE_ARRAY_X + FINE_UNIT_X * column
            if bit is None:
                place(cell, fine_dummy(), x, y)
            else:
                place(cell, fine_unit(slots.index(bit), fs_slots.index(bit)), x, y)

        # rails
        rect(cell, "Metal1", FINE_VSS_X, y + 0.15, right, y + 0.55)
        via(cell, "Metal1", FINE_VSS_X, y + 0.15, FINE_VSS_X + 1.0, y + 0.55)
        if not slots:
            continue
        rect(cell, "Metal1", FINE_VDDA_X, y + 2.7, right, y + 3.1)
        via(cell, "Metal1", FINE_VDDA_X, y + 2.7, FINE_VDDA_X + 1.0, y + 3.1)
        live = [column for column, bit in enumerate(units) if bit is not None]
        rect(cell, "NWell", FINE_ARRAY_X + FINE_UNIT_X * live[0] + 0.2, y + 1.69,
             FINE_ARRAY_X + FINE_UNIT_X * live[-1] + 4.05, y + 3.64)  # one well a row, the units' wells 0.35 apart

        # fa and fs tracks of each bit in the row
        for slot, bit in enumerate(slots):
            columns = [column for column, unit in enumerate(units) if unit == bit]
            fa_y = y + FINE_FA_BAND + FINE_TRACK * slot
            rect(cell, "Metal3", fine_fa_x(bit), fa_y, FINE_ARRAY_X + FINE_UNIT_X * columns[-1] + 0.65, fa_y + 0.3)
            via(cell, "Metal2", fine_fa_x(bit), fa_y, fine_fa_x(bit) + 0.3, fa_y + 0.3)
            fa_span[bit].append(fa_y + 0.3)
            fs_y = y + FINE_FS_BAND + FINE_TRACK * fs_slots.index(bit)
            rect(cell, "Metal4", FINE_ARRAY_X + FINE_UNIT_X * columns[0] + 1.95, fs_y, fine_fs_x(bit) + 0.3, fs_y + 0.3)
            via(cell, "Metal3", fine_fs_x(bit), fs_y, fine_fs_x(bit) + 0.3, fs_y + 0.3)
            fs_span[bit].append(fs_y + 0.3)

    # pin buffers beside every second row, bit 7 lowest, each fed from the top edge on Metal4
    # because the left edge faces the band bank
    for bit in range(8):
        y = FINE_ARRAY_Y + FINE_UNIT_Y * (1 + 2 * (7 - bit))
        place(cell, fine_buffer(), FINE_BUFFER_X, y)
        rect(cell, "Metal1", FINE_BUFFER_X + 0.14, y + 0.15, FINE_VSS_X + 1.0, y + 0.55)
        rect(cell, "Metal1", FINE_BUFFER_X + 3.37, y + 3.75, FINE_VDDA_X + 1.0, y + 4.15)
        via(cell, "Metal1", FINE_VDDA_X, y + 3.75, FINE_VDDA_X + 1.0, y + 4.15)
        rect(cell, "Metal3", FINE_BUFFER_X + 5.25, y + 1.8, fine_fa_x(bit) + 0.3, y + 2.1)
        via(cell, "Metal2", fine_fa_x(bit), y + 1.8, fine_fa_x(bit) + 0.3, y + 2.1)
        fa_span[bit].append(y + 1.8)
        x = fine_pin_x(bit)
        rect(cell, "Metal3", min(x, FINE_BUFFER_X + 2.75), y + 3.04, max(x + 0.3, FINE_BUFFER_X + 3.05), y + 3.64)
        via(cell, "Metal3", x, y + 3.04, x + 0.3, y + 3.64)
        rect(cell, "Metal4", x, y + 3.04, x + 0.3, top)
        ports[f"fine{bit}"] = ("Metal3", x - 0.35, top - 1.0, x + 0.65, top)
        via(cell, "Metal3", *ports[f"fine{bit}"][1:])

    # verticals
    for bit in range(8):
        rect(cell, "Metal2", fine_fa_x(bit), min(fa_span[bit]), fine_fa_x(bit) + 0.3, max(fa_span[bit]))
        rect(cell, "Metal3", fine_fs_x(bit), min(fs_span[bit]), fine_fs_x(bit) + 0.3, max(fs_span[bit]))

    # vss shields between the fa verticals, tied to the row rails
    fa_low = min(min(span) for span in fa_span.values())
    fa_high = max(max(span) for span in fa_span.values())
    for index in range(9):
        x = FINE_FA_X + 2 * FINE_LINE * index
        rect(cell, "Metal2", x, fa_low, x + 0.3, fa_high)
        for row in range(len(FINE_ROWS) + 2):
            y = FINE_ARRAY_Y + FINE_UNIT_Y * row
            if fa_low < y + 0.15 and y + 0.55 < fa_high:
                via(cell, "Metal1", x, y + 0.15, x + 0.3, y + 0.55)

    # vss shields between the fs tracks and verticals, tied to the ptap line
    fs_base = fine_fs_x(0) - FINE_LINE
    fs_high = max(max(span) for span in fs_span.values())
    rect(cell, "Metal1", FINE_VARACTOR_X, vss_y, fs_base + 16 * FINE_LINE + 0.3, vss_y + 0.4)
    for index in range(9):
        x = fs_base + 2 * FINE_LINE * index
        y = FINE_TRACK_Y + 2 * FINE_LINE * index
        rect(cell, "Metal3", x, vss_y, x + 0.3, fs_high)
        stack(cell, "Metal1", "Metal3", x, vss_y, x + 0.3, vss_y + 0.5)
        rect(cell, "Metal4", FINE_VARACTOR_X, y, fs_base + 16 * FINE_LINE + 0.3, y + 0.3)
        for column in range(9):
            x = fs_base + 2 * FINE_LINE * column
            via(cell, "Metal3", x, y, x + 0.3, y + 0.3)

    # supply buses, with their ports on the left edge below the buffers
    rect(cell, "Metal2", FINE_VSS_X, vss_y, FINE_VSS_X + 1.0, top - 1.5)
    rect(cell, "Metal2", FINE_VDDA_X, FINE_ARRAY_Y, FINE_VDDA_X + 1.0, top - 1.5)
    ports["vss"] = ("Metal3", 0.0, vss_y + 1.5, FINE_VSS_X + 1.0, vss_y + 7.5)
    ports["vdda"] = ("Metal3", 0.0, FINE_ARRAY_Y + 0.4, FINE_VDDA_X + 1.0, FINE_ARRAY_Y + 5.4)
    for name, x in (("vss", FINE_VSS_X), ("vdda", FINE_VDDA_X)):
        rect(cell, *ports[name])
        via(cell, "Metal2", x, ports[name][2], x + 1.0, ports[name][4])
    return cell, {name: (metal, *map(snap, box)) for name, (metal, *box) in ports.items()}


BUS_TRACKS = ["vss", "n2", "vss", "n1", "vss", "n0", "vss"]   # bottom to top
BUS_WIDTH = 1.0        # node and shield tracks
BUS_SPACE = 1.0        # node to shield
PART_GAP = 8.0         # between the parts, room for the supply straps
SUPPLY_WIDTH = 4.0     # vdda and vss rings, about 4 mA each on Metal3 and Metal4
SUPPLY_SPACE = 1.0
STRAP_MAX = 10.0       # under the slit width of 30 um, and 10 mA or more
RING_STUB = 6.0        # the ring core's vss stub, 168 Via3 for the whole ring current


def edge_of(box, port):
    """Which edge of a part's box a port touches."""
    _, x1, y1, x2, y2 = port
    bx1, by1, bx2, by2 = box
    sides = {"left": abs(x1 - bx1), "right": abs(x2 - bx2), "bottom": abs(y1 - by1), "top": abs(y2 - by2)}
    return min(sides, key=sides.get)


def moved(port, dx, dy):
    metal, x1, y1, x2, y2 = port
    return (metal, snap(x1 + dx), snap(y1 + dy), snap(x2 + dx), snap(y2 + dy))


def turned(port, dx, dy):
    """A port of a part placed turned over (180 degrees) at (dx, dy)."""
    metal, x1, y1, x2, y2 = port
    return (metal, snap(dx - x2), snap(dy - y2), snap(dx - x1), snap(dy - y1))


def bounds(cell):
    (x1, y1), (x2, y2) = cell.bounding_box()
    return snap(x1), snap(y1), snap(x2), snap(y2)


def dco():
    top = gdstk.Cell("dco")
    ring, ring_ports = ring_core()
    band, band_ports = band_bank()
    fine, fine_ports = fine_bank()

    # Floorplan: the band bank above the node bus, and below it the ring core
    # and the fine bank turned over, so that its n1 tap faces the bus. The
    # ring core's taps sit between the band bank's n1 and n2 taps and the
    # fine bank's tap left of them all, so the bus need span no more than the
    # band bank, and no two taps' jogs meet.
    rx1, ry1, rx2, ry2 = bounds(ring)
    bx1, by1, bx2, by2 = bounds(band)
    fx1, fy1, fx2, fy2 = bounds(fine)
    row = max(ry2 - ry1, fy2 - fy1)
    bus_height = len(BUS_TRACKS) * BUS_WIDTH + (len(BUS_TRACKS) - 1) * BUS_SPACE
    bus_y = snap(row + 3 * BUS_SPACE + 2 * WIDTH["Metal4"])
    bank_y = snap(bus_y + bus_height + 3 * BUS_SPACE + 2 * WIDTH["Metal4"])
    ring_x = band_ports["n1"][3] - bx1 - ring_ports["n0"][1] + 4.0
    if band_ports["n2"][1] - bx1 < ring_x + ring_ports["n2"][3] + 4.0:
        raise SystemExit("the ring core's node taps do not fit between the band bank's n1 and n2 taps")
    fine_right = ring_x - PART_GAP
    if fine_right - (fx2 - fx1) < 0:
        raise SystemExit("the fine bank does not fit left of the ring core under the band bank")
    offsets = {"ring": (ring_x - rx1, row - ry2), "band": (-bx1, bank_y - by1),
               "fine": (fine_right + fx1, row + fy1)}
    place(top, ring, *offsets["ring"])
    place(top, band, *offsets["band"])
    place(top, fine, *offsets["fine"], rotation=math.pi)
    parts = {"ring": (ring, ring_ports), "band": (band, band_ports), "fine": (fine, fine_ports)}
    ports, boxes = {}, {}
    for name, (cell, own) in parts.items():
        x1, y1, x2, y2 = bounds(cell)
        dx, dy = offsets[name]
        if name == "fine":
            boxes[name] = (snap(dx - x2), snap(dy - y2), snap(dx - x1), snap(dy - y1))
            ports[name] = {net: turned(port, dx, dy) for net, port in own.items()}
        else:
            boxes[name] = (snap(x1 + dx), snap(y1 + dy), snap(x2 + dx), snap(y2 + dy))
            ports[name] = {net: moved(port, dx, dy) for net, port in own.items()}
    left = min(box[0] for box in boxes.values())
    right = max(box[2] for box in boxes.values())

    # Ring-node bus, each node between two shields and all three as long as
    # the span of the node ports
    taps = [port for name in parts for net, port in ports[name].items() if net in ("n0", "n1", "n2")]
    bus_left = min(port[1] for port in taps) - BUS_WIDTH
    bus_right = max(port[3] for port in taps) + BUS_WIDTH
    tracks, shields = {}, []
    for index, net in enumerate(BUS_TRACKS):
        y = snap(bus_y + index * (BUS_WIDTH + BUS_SPACE))
        if net == "vss":
            rect(top, "Metal3", left, y, right, y + BUS_WIDTH)
            shields.append(y)
        else:
            rect(top, "Metal3", bus_left, y, bus_right, y + BUS_WIDTH)
            tracks[net] = y
    for name in parts:
        for net, port in ports[name].items():
            if net not in tracks:
                continue
            x1, y1, x2, y2 = extend(top, port, edge_of(boxes[name], port))
            y = tracks[net]
            rect(top, "Metal4", x1, min(y, y1), x2, max(y + BUS_WIDTH, y2))
            via(top, "Metal3", x1, y, x2, y + BUS_WIDTH)
            via(top, "Metal3", x1, y1, x2, y2)

    # Supply rings, vdda on Metal1 to Metal3 inside vss, with the substrate ties under vss
    margin = 2 * SUPPLY_SPACE
    inner = (left - margin - SUPPLY_WIDTH, min(box[1] for box in boxes.values()) - margin - SUPPLY_WIDTH,
             right + margin + SUPPLY_WIDTH, max(box[3] for box in boxes.values()) + margin + SUPPLY_WIDTH)
    outer = (inner[0] - SUPPLY_SPACE - SUPPLY_WIDTH, inner[1] - SUPPLY_SPACE - SUPPLY_WIDTH,
             inner[2] + SUPPLY_SPACE + SUPPLY_WIDTH, inner[3] + SUPPLY_SPACE + SUPPLY_WIDTH)
    for side in frame_boxes(inner, SUPPLY_WIDTH):
        stack(top, "Metal1", "Metal3", *side)
    substrate_ring(top, outer, SUPPLY_WIDTH)

    # Bus shields to the vss ring at both ends, on Metal4 over the vdda ring
    for y in shields:
        for x1, x2 in ((outer[0], left), (right, outer[2])):
            rect(top, "Metal4", x1, y, x2, y + BUS_WIDTH)
        via(top, "Metal3", left - BUS_WIDTH, y, left, y + BUS_WIDTH)
        via(top, "Metal3", right, y, right + BUS_WIDTH, y + BUS_WIDTH)

    # Supply columns in the gap between the fine bank and the ring core, down
    # to the rings, for the ports on the facing edges. The vdda column stands
    # clear of the fine bank's stubs.
    gap = boxes["fine"][2]
    gap_vdda = (gap + 2.0, gap + 4.0)
    gap_vss = (gap + 4.5, gap + PART_GAP - 1.5)
    rect(top, "Metal3", gap_vdda[0], inner[1], gap_vdda[1], row)
    rect(top, "Metal4", gap_vss[0], outer[1], gap_vss[1], row)
    facing = {("fine", "right"), ("ring", "left")}

    # Part supplies to the rings, and signals out past the rings on Metal5.
    # Every cut is placed on a stub just outside the part, clear of the
    # part's own wiring under its port.
    for name in parts:
        for net, port in ports[name].items():
            if net in tracks:
                continue
            side = edge_of(boxes[name], port)
            if (name, side) in facing and net not in ("vdda", "vss"):
                raise SystemExit(f"{name} port {net} faces the other bank, where only supplies can run")
            if net == "vdda":
                _, x1, y1, x2, y2 = port
                if (name, side) in facing:
                    rect(top, "Metal3", min(x1, gap_vdda[0]), y1, max(x2, gap_vdda[1]), y2)
                else:
                    strap(top, "Metal3", port, side, inner)
                continue
            stub = extend(top, port, side, RING_STUB if (name, net) == ("ring", "vss") else 1.5)
            if net == "vss":
                via(top, "Metal3", *stub)
                if (name, side) in facing:
                    x1, y1, x2, y2 = stub
                    rect(top, "Metal4", min(x1, gap_vss[0]), y1, max(x2, gap_vss[1]), y2)
                else:
                    strap(top, "Metal4", ("Metal4", *stub), side, outer)
            else:
                stack(top, "Metal3", "Metal5", *stub)
                end = strap(top, "Metal5", ("Metal5", *stub), side, outer, beyond=True)
                label(top, net, "Metal5", *end)
    label(top, "vdda", "Metal3", (inner[0] + inner[2]) / 2, inner[3] - SUPPLY_WIDTH / 2)
    label(top, "vss", "Metal4", (outer[0] + outer[2]) / 2, outer[3] - SUPPLY_WIDTH / 2)
    for net, y in tracks.items():
        label(top, net, "Metal3", (left + right) / 2, y + BUS_WIDTH / 2)
    return top, {}


def extend(cell, port, side, length=1.5):
    """A Metal3 stub from a port out of its part's edge. Returns the stub's box."""
    _, x1, y1, x2, y2 = port
    box = {"left": (x1 - length, y1, x1, y2), "right": (x2, y1, x2 + length, y2),
           "bottom": (x1, y1 - length, x2, y1), "top": (x1, y2, x2, y2 + length)}[side]
    return rect(cell, "Metal3", *box)


def frame_boxes(box, width):
    x1, y1, x2, y2 = box
    return [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
            (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]


def strap(cell, metal, port, side, box, beyond=False):
    """A strap from a port straight out of its part's edge to a ring, or past it.

    Returns the centre of the strap's far end.
    """
    _, x1, y1, x2, y2 = port
    if side in ("left", "right") and y2 - y1 > STRAP_MAX:
        y1 = snap((y1 + y2 - STRAP_MAX) / 2)
        y2 = y1 + STRAP_MAX
    if side in ("top", "bottom") and x2 - x1 > STRAP_MAX:
        x1 = snap((x1 + x2 - STRAP_MAX) / 2)
        x2 = x1 + STRAP_MAX
    reach = {"left": box[0], "right": box[2], "bottom": box[1], "top": box[3]}[side]
    if beyond:
        reach += {"left": -1.0, "right": 1.0, "bottom": -1.0, "top": 1.0}[side]
    if side == "left":
        rect(cell, metal, reach, y1, x2, y2)
        return reach + 0.5, (y1 + y2) / 2
    if side == "right":
        rect(cell, metal, x1, y1, reach, y2)
        return reach - 0.5, (y1 + y2) / 2
    if side == "bottom":
        rect(cell, metal, x1, reach, x2, y2)
        return (x1 + x2) / 2, reach + 0.5
    rect(cell, metal, x1, y1, x2, reach)
    return (x1 + x2) / 2, reach - 0.5


def substrate_ring(cell, box, width):
    """The vss ring: ptap strips under Metal1 to Metal4, stacked all along."""
    x1, y1, x2, y2 = box
    gap = 0.6
    strips = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
              (x1, y1 + width + gap, x1 + width, y2 - width - gap),
              (x2 - width, y1 + width + gap, x2, y2 - width - gap)]
    for sx1, sy1, sx2, sy2 in strips:
        tie = kit_device("ptap1", w=f"{snap(sx2 - sx1)}u", l=f"{snap(sy2 - sy1)}u")
        place(cell, tie, sx1, sy1)
    for side in frame_boxes(box, width):
        stack(cell, "Metal1", "Metal4", *side)


PARTS = {"ring": ring_core, "band": band_bank, "fine": fine_bank, "dco": dco}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------


def labelled(cell, ports):
    """A part with its ports labelled, so that it can be checked on its own."""
    for name, (metal, x1, y1, x2, y2) in ports.items():
        label(cell, name, metal, (x1 + x2) / 2, (y1 + y2) / 2)
    return cell


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Draws the DCO, or one of its parts, into a GDS file")
    parser.add_argument("--part", choices=sorted(PARTS), default="dco")
    parser.add_argument("--out", type=Path)
    arguments = parser.parse_args(argv)
    cell, ports = PARTS[arguments.part]()
    if arguments.part != "dco":
        labelled(cell, ports)
    write(cell, arguments.out or ROOT / "build" / "layout" / f"{cell.name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
