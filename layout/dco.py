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


def ring_core():
    raise NotImplementedError("ring core")


def band_bank():
    raise NotImplementedError("band bank")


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
BUS_SPACE = 0.6        # node to shield, about 0.05 fF/um each side
PART_GAP = 8.0         # between the parts, room for the supply straps
RING_SUPPLY = 4.0      # vdda and vss rings, about 4 mA each on Metal3 and Metal4
RING_SPACE = 1.0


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
    offsets = {"ring": (-rx1, -ry1), "band": (-bx1, bank_y - by1),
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

    # Ring-node bus, each node between two shields and all three the full width
    tracks = {}
    for index, net in enumerate(BUS_TRACKS):
        y = snap(bus_y + index * (BUS_WIDTH + BUS_SPACE))
        rect(top, "Metal3", left, y, right, y + BUS_WIDTH)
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
