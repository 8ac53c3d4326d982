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


def dco():
    raise NotImplementedError("top cell")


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
