# ============================================================================
# dco.py      Layout of the ring DCO and its banks
# ============================================================================

import os
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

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
    sys.path.append(str(KLAYOUT / "python"))
    sys.path.append(str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python"))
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
    rect(cell, "Metal1", 0.3, vss_low, drivers_x[-1] + 4.5, vss_high)    # 3 um of Metal1 for the ring current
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

    # vss strap and bottom plate, the port beside the vss bar
    rect(cell, "Metal3", 0.0, 0.0, 4.0, vss_high)
    ports["vss"] = ("Metal3", 0.0, vss_high - 4.5, 4.0, vss_high)
    stack(cell, "Metal1", "Metal3", 0.3, vss_low + 0.1, 3.9, vss_high - 0.1)
    stack(cell, "Metal3", "Metal5", 1.0, 5.0, 3.9, head_y - 5.0)

    # vdda strap to the head and the output stages
    ports["vdda"] = ("Metal3",) + rect(cell, "Metal3", width - 4.0, 0.0, width, ring_y + 6.4)
    via(cell, "Metal2", width - 3.8, head_y + 1.0, width - 0.2, head_y + 4.0)
    stack(cell, "Metal1", "Metal3", width - 3.8, head_y - 2.2, width - 0.2, head_y - 1.2)
    rect(cell, "Metal2", width - 5.5, ring_y + 4.9, width - 4.5, drivers_top + 1.7)
    via(cell, "Metal2", width - 5.5, ring_y + 4.9, width - 0.2, ring_y + 6.2)
    via(cell, "Metal1", width - 5.4, drivers_top + 0.5, width - 4.6, drivers_top + 1.6)
    return cell, ports


def band_bank():
    raise NotImplementedError("band bank")


def fine_bank():
    raise NotImplementedError("fine bank")


BUS_TRACKS = ["vss", "n2", "vss", "n1", "vss", "n0", "vss"]   # bottom to top
BUS_WIDTH = 1.0        # node and shield tracks
BUS_SPACE = 1.0        # node to shield
PART_GAP = 8.0         # between the parts, room for the supply straps
RING_SUPPLY = 4.0      # vdda and vss rings, about 4 mA each on Metal3 and Metal4
RING_SPACE = 1.0
STRAP_MAX = 10.0       # under the slit width of 30 um, and 10 mA or more


def edge_of(box, port):
    """Which edge of a part's box a port touches."""
    _, x1, y1, x2, y2 = port
    bx1, by1, bx2, by2 = box
    sides = {"left": abs(x1 - bx1), "right": abs(x2 - bx2), "bottom": abs(y1 - by1), "top": abs(y2 - by2)}
    return min(sides, key=sides.get)


def moved(port, dx, dy):
    metal, x1, y1, x2, y2 = port
    return (metal, snap(x1 + dx), snap(y1 + dy), snap(x2 + dx), snap(y2 + dy))


def bounds(cell):
    (x1, y1), (x2, y2) = cell.bounding_box()
    return snap(x1), snap(y1), snap(x2), snap(y2)


def dco():
    top = gdstk.Cell("dco")
    ring, ring_ports = ring_core()
    band, band_ports = band_bank()
    fine, fine_ports = fine_bank()

    # Floorplan: ring core below the node bus, band and fine banks above it
    rx1, ry1, rx2, ry2 = bounds(ring)
    bx1, by1, bx2, by2 = bounds(band)
    fx1, fy1, fx2, fy2 = bounds(fine)
    bus_height = len(BUS_TRACKS) * BUS_WIDTH + (len(BUS_TRACKS) - 1) * BUS_SPACE
    bus_y = snap(ry2 - ry1 + 3 * BUS_SPACE + 2 * WIDTH["Metal4"])
    bank_y = snap(bus_y + bus_height + 3 * BUS_SPACE + 2 * WIDTH["Metal4"])
    # The ring core's taps sit between the band bank's n1 and n2 taps, so the
    # bus need span no more than the bank's, and no two taps' jogs meet.
    ring_x = band_ports["n1"][3] - bx1 - ring_ports["n0"][1] + 4.0
    if band_ports["n2"][1] - bx1 < ring_x + ring_ports["n2"][3] + 4.0:
        raise SystemExit("the ring core's node taps do not fit between the band bank's n1 and n2 taps")
    offsets = {"ring": (ring_x - rx1, -ry1), "band": (-bx1, bank_y - by1),
               "fine": (bx2 - bx1 + PART_GAP - fx1, bank_y - fy1)}
    place(top, ring, *offsets["ring"])
    place(top, band, *offsets["band"])
    place(top, fine, *offsets["fine"])
    parts = {"ring": (ring, ring_ports), "band": (band, band_ports), "fine": (fine, fine_ports)}
    ports, boxes = {}, {}
    for name, (cell, own) in parts.items():
        x1, y1, x2, y2 = bounds(cell)
        dx, dy = offsets[name]
        boxes[name] = (snap(x1 + dx), snap(y1 + dy), snap(x2 + dx), snap(y2 + dy))
        ports[name] = {net: moved(port, dx, dy) for net, port in own.items()}
    left = min(box[0] for box in boxes.values())
    right = max(box[2] for box in boxes.values())

    # Ring-node bus, each node between two shields and all three as long as
    # the span of the node ports
    taps = [port for name in parts for net, port in ports[name].items() if net in ("n0", "n1", "n2")]
    bus_left = min(port[1] for port in taps) - BUS_WIDTH
    bus_right = max(port[3] for port in taps) + BUS_WIDTH
    tracks = {}
    for index, net in enumerate(BUS_TRACKS):
        y = snap(bus_y + index * (BUS_WIDTH + BUS_SPACE))
        rect(top, "Metal3", bus_left if net != "vss" else left, y, bus_right if net != "vss" else right,
             y + BUS_WIDTH)
        if net != "vss":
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
    shields = [snap(bus_y + index * (BUS_WIDTH + BUS_SPACE)) for index, net in enumerate(BUS_TRACKS)
               if net == "vss"]

    # Supply rings, vdda inside vss, with the substrate ties under vss
    margin = 2 * RING_SPACE
    inner = (left - margin - RING_SUPPLY, -margin - RING_SUPPLY,
             right + margin + RING_SUPPLY, max(box[3] for box in boxes.values()) + margin + RING_SUPPLY)
    outer = (inner[0] - RING_SPACE - RING_SUPPLY, inner[1] - RING_SPACE - RING_SUPPLY,
             inner[2] + RING_SPACE + RING_SUPPLY, inner[3] + RING_SPACE + RING_SUPPLY)
    frame(top, "Metal3", inner, RING_SUPPLY)
    substrate_ring(top, outer, RING_SUPPLY)

    # Bus shields to the vss ring at both ends, on Metal4 over the vdda ring
    for y in shields:
        for x1, x2 in ((outer[0], left), (right, outer[2])):
            rect(top, "Metal4", x1, y, x2, y + BUS_WIDTH)
        via(top, "Metal3", left - BUS_WIDTH, y, left, y + BUS_WIDTH)
        via(top, "Metal3", right, y, right + BUS_WIDTH, y + BUS_WIDTH)

    # Supply straps in the gap between the banks, for ports on the facing edges
    gap = boxes["band"][2]
    gap_vdda = (gap + 1.0, gap + 1.0 + 2.5)
    gap_vss = (gap + PART_GAP - 1.0 - 2.5, gap + PART_GAP - 1.0)
    rect(top, "Metal3", gap_vdda[0], bank_y, gap_vdda[1], inner[3])
    rect(top, "Metal4", gap_vss[0], bank_y, gap_vss[1], outer[3])
    facing = {("band", "right"), ("fine", "left")}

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
            stub = extend(top, port, side)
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
    label(top, "vdda", "Metal3", (inner[0] + inner[2]) / 2, inner[3] - RING_SUPPLY / 2)
    label(top, "vss", "Metal4", (outer[0] + outer[2]) / 2, outer[3] - RING_SUPPLY / 2)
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


def frame(cell, metal, box, width):
    for side in frame_boxes(box, width):
        rect(cell, metal, *side)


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
