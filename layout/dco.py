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
