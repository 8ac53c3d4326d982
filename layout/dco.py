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
BAND_PITCH_Y = 6.6             # Metal5 plates 1.2 apart, top plates 2.82 apart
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
    unit = kit_device("cmim", w="3.6u", l="4.2u")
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
    unit = kit_device("cmim", w="3.6u", l="4.2u")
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
