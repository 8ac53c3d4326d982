# ============================================================================
# wiring.py      Supply and node-bus resistance of the drawn DCO
# ============================================================================

"""The DCO's extraction is capacitance only. This script reads the drawn top
cell and computes what that leaves out on two paths: the supply wiring from
the vdda and vss pins to the ring core, and the node bus from the ring core
to the banks. It then writes a copy of a bench deck whose DCO carries both:
its vdda lowered and its ground raised by the drops of the two supply paths
at a given current, and each ring node split where the bus joins the banks,
with the bus resistance between the parts.
"""

import argparse
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dco import LAYER  # noqa: E402

# ----------------------------------------------------------------------------
# Kit values
# ----------------------------------------------------------------------------

# Sheet resistance (ohm per square) and via resistance (ohm per cut) of the
# high-end corner in the kit's Magic extraction rules (ihp-sg13g2-extract.tech,
# "High-end corner resistances": metal1 135, metal2 to metal5 103 milliohm per
# square, via1 to via4 20000 milliohm). The rules give no temperature
# coefficient, so none is applied.
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103}
CUT   = {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0}

NODES = ("n0", "n1", "n2")
PARTS = {"dco_ring": "ring", "dco_band": "band", "dco_fine": "fine"}
TOUCH = 0.01

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------


class Top:
    """Top-level shapes of the drawn DCO: boxes by layer, labels and the parts' outlines."""

    def __init__(self, path):
        library = gdstk.read_gds(str(path))
        tops = [cell for cell in library.top_level() if cell.name == "dco"]
        if len(tops) != 1:
            raise SystemExit(f"{path}: no top cell named dco")
        top = tops[0]
        self.boxes = {}
        for polygon in top.polygons:
            if polygon.datatype != 0:
                continue
            (x1, y1), (x2, y2) = polygon.bounding_box()
            self.boxes.setdefault(polygon.layer, set()).add((round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3)))
        self.labels = {label.text: (label.layer, *label.origin) for label in top.labels}
        self.parts = {}
        for reference in top.references:
            if reference.cell.name in PARTS:
                (x1, y1), (x2, y2) = reference.bounding_box()
                self.parts[PARTS[reference.cell.name]] = (x1, y1, x2, y2)
        missing = set(PARTS.values()) - set(self.parts)
        if missing:
            raise SystemExit(f"{path}: parts {sorted(missing)} not placed in the top cell")

    def on(self, metal):
        return sorted(self.boxes.get(LAYER[metal], ()))

    def cuts(self, via, box):
        """Cuts of a via layer inside a box."""
        x1, y1, x2, y2 = box
        return sum(1 for cx1, cy1, cx2, cy2 in self.boxes.get(LAYER[via], ())
                   if cx1 >= x1 - TOUCH and cx2 <= x2 + TOUCH and cy1 >= y1 - TOUCH and cy2 <= y2 + TOUCH)

    def label(self, net, metal):
        if net not in self.labels or self.labels[net][0] != LAYER[metal]:
            raise SystemExit(f"no {net} label on {metal} in the top cell")
        return self.labels[net][1:]


def inside(point, box):
    x, y = point
    return box[0] - TOUCH <= x <= box[2] + TOUCH and box[1] - TOUCH <= y <= box[3] + TOUCH


def overlap(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return box if box[0] <= box[2] + TOUCH and box[1] <= box[3] + TOUCH else None


def parallel(*resistances):
    return 1.0 / sum(1.0 / value for value in resistances)


def series_via(top, via, box):
    """Resistance of the cuts of one via layer inside a box; there must be some."""
    count = top.cuts(via, box)
    if count == 0:
        raise SystemExit(f"no {via} cut in {box}")
    return CUT[via] / count

# ----------------------------------------------------------------------------
# Supply rings
# ----------------------------------------------------------------------------


class Frame:
    """A ring of one width, as the centre line of its four sides."""

    def __init__(self, top, metal, pin):
        tops = [box for box in top.on(metal) if inside(pin, box)]
        if len(tops) != 1:
            raise SystemExit(f"the pin at {pin} lies on {len(tops)} {metal} boxes, not one ring side")
        x1, y1, x2, y2 = tops[0]
        self.width = y2 - y1
        bottoms = [box for box in top.on(metal) if abs(box[0] - x1) < TOUCH and abs(box[2] - x2) < TOUCH
                   and abs(box[3] - box[1] - self.width) < TOUCH and box[3] < y1]
        if len(bottoms) != 1:
            raise SystemExit(f"the {metal} ring through {pin} has no bottom side")
        bottom = bottoms[0][1]
        uprights = [box for box in top.on(metal)
                    if abs(box[2] - box[0] - self.width) < TOUCH and box[1] < y1 and box[3] > bottom + self.width
                    and (abs(box[0] - x1) < TOUCH or abs(box[2] - x2) < TOUCH)]
        if len(uprights) != 2:
            raise SystemExit(f"the {metal} ring through {pin} has no two upright sides")
        half = self.width / 2
        self.sides = [tops[0], bottoms[0], *uprights]
        self.loop = (x1 + half, bottom + half, x2 - half, y2 - half)
        self.box = (x1, bottom, x2, y2)

    def perimeter(self):
        x1, y1, x2, y2 = self.loop
        return 2 * (x2 - x1 + y2 - y1)

    def position(self, point):
        """Distance along the centre line, counter-clockwise from the lower-left corner."""
        x1, y1, x2, y2 = self.loop
        x, y = point
        sides = [(abs(y - y1), x - x1), (abs(x - x2), (x2 - x1) + (y - y1)),
                 (abs(y - y2), (x2 - x1) + (y2 - y1) + (x2 - x)),
                 (abs(x - x1), 2 * (x2 - x1) + (y2 - y1) + (y2 - y))]
        distance, along = min(sides)
        if distance > self.width:
            raise SystemExit(f"{point} is not on the ring {self.box}")
        return along

    def between(self, first, second, sheet):
        """Resistance between two points, both ways round in parallel."""
        length = abs(self.position(first) - self.position(second))
        other = self.perimeter() - length
        return sheet / self.width * length * other / (length + other)


def stacked_sheet(top, side, metals):
    """Sheet resistance of a ring side drawn on several metals over each other."""
    present = [metal for metal in metals
               if any(all(abs(a - b) < TOUCH for a, b in zip(box, side)) for box in top.on(metal))]
    return parallel(*(SHEET[metal] for metal in present)), present


def ring_strap(top, metal, frame, net):
    """The one strap on a metal from the ring core's side to an upright side of a ring.

    Returns the strap, its length from the ring core to the ring's centre line and the point
    where it joins that line.
    """
    ring = top.parts["ring"]
    straps = [box for box in top.on(metal) if box not in frame.sides and overlap(box, ring)
              and any(overlap(box, side) for side in frame.sides[2:])]
    if len(straps) != 1:
        raise SystemExit(f"the ring core has {len(straps)} {net} straps to the ring, not one")
    strap = straps[0]
    middle = (strap[1] + strap[3]) / 2
    if strap[2] > frame.loop[2]:
        return strap, frame.loop[2] - ring[2], (frame.loop[2], middle)
    return strap, ring[0] - frame.loop[0], (frame.loop[0], middle)


def vdda_path(top):
    """Ohms from the vdda pin to the ring core's vdda port: stacked ring, then one Metal3 strap."""
    pin = top.label("vdda", "Metal3")
    frame = Frame(top, "Metal3", pin)
    sheet, metals = stacked_sheet(top, frame.sides[0], ("Metal1", "Metal2", "Metal3"))
    strap, length, end = ring_strap(top, "Metal3", frame, "vdda")
    parts = {
        "ring": frame.between(pin, end, sheet),
        "strap": SHEET["Metal3"] * length / (strap[3] - strap[1]),
    }
    return parts, metals


def vss_path(top):
    """Ohms from the vss pin to the ring core's vss port: stacked ring, one Metal4 strap and the
    Via3 cuts of its Metal3 stub at the ring core's edge."""
    pin = top.label("vss", "Metal4")
    frame = Frame(top, "Metal4", pin)
    sheet, metals = stacked_sheet(top, frame.sides[0], ("Metal1", "Metal2", "Metal3", "Metal4"))
    strap, length, end = ring_strap(top, "Metal4", frame, "vss")
    ring = top.parts["ring"]
    stubs = [box for box in top.on("Metal3") if overlap(box, strap)
             and (abs(box[0] - ring[2]) < TOUCH or abs(box[2] - ring[0]) < TOUCH)]
    if len(stubs) != 1:
        raise SystemExit(f"the vss strap has {len(stubs)} Metal3 stubs at the ring core's edge, not one")
    parts = {
        "ring": frame.between(pin, end, sheet),
        "strap": SHEET["Metal4"] * length / (strap[3] - strap[1]),
        "stub vias": series_via(top, "Via3", overlap(stubs[0], strap)),
    }
    return parts, metals


def supply_resistance(top):
    """Total ohms of the supply wiring, vdda and vss, with its parts."""
    vdda, vdda_metals = vdda_path(top)
    vss, vss_metals = vss_path(top)
    return (sum(vdda.values()) + sum(vss.values()),
            {"vdda": vdda, "vss": vss, "vdda metals": vdda_metals, "vss metals": vss_metals})

# ----------------------------------------------------------------------------
# Node bus
# ----------------------------------------------------------------------------


def bus_taps(top, node):
    """Taps of one bus track: (x on the track, part, ohms of the tap from the track to the part's edge)."""
    point = top.label(node, "Metal3")
    tracks = [box for box in top.on("Metal3") if inside(point, box)]
    if len(tracks) != 1:
        raise SystemExit(f"the {node} label lies on {len(tracks)} Metal3 boxes, not one track")
    track = tracks[0]
    centre = (track[1] + track[3]) / 2
    taps = []
    for drop in top.on("Metal4"):
        joint = overlap(drop, track)
        beyond = drop[1] < track[1] - TOUCH or drop[3] > track[3] + TOUCH
        if not joint or not beyond or top.cuts("Via3", joint) == 0:
            continue
        far = drop[1] if drop[3] - centre < centre - drop[1] else drop[3]
        owners = [name for name, box in top.parts.items()
                  if box[0] <= drop[0] and drop[2] <= box[2] and (abs(box[3] - far) < 2 or abs(box[1] - far) < 2)]
        if len(owners) != 1:
            raise SystemExit(f"the {node} tap at x = {drop[0]} reaches {len(owners)} parts, not one")

        # Metal4 from the track to the part's edge, and the cuts at both ends
        ending = overlap(drop, (drop[0], far - 1.5, drop[2], far + 1.5))
        ohms = (SHEET["Metal4"] * abs(centre - far) / (drop[2] - drop[0])
                + series_via(top, "Via3", joint) + series_via(top, "Via3", ending))
        taps.append(((drop[0] + drop[2]) / 2, owners[0], ohms))
    parts = [part for _, part, _ in taps]
    if parts.count("ring") != 1 or parts.count("band") != 1 or len(taps) > 3:
        raise SystemExit(f"the {node} track has taps {parts}, not one of the ring core and one of the band bank")
    return sorted(taps), track[3] - track[1]


def bus_network_of(top, node):
    """Resistors of one node's bus, [(net, net, ohms)], from the ring core's net to each bank's.

    The ring core keeps the node's own name, and a bank's devices go on node_band or node_fine.
    """
    taps, width = bus_taps(top, node)
    resistors = []
    for index, (x, part, ohms) in enumerate(taps):
        joint = f"{node}_bus{index}"
        resistors.append((node if part == "ring" else f"{node}_{part}", joint, ohms))
        if index:
            resistors.append((f"{node}_bus{index - 1}", joint, SHEET["Metal3"] * (x - taps[index - 1][0]) / width))
    return resistors


def bus_network(top):
    return {node: bus_network_of(top, node) for node in NODES}


def path_ohms(resistors, start, end):
    """Resistance from one net to another along a chain of resistors without loops."""
    links = {}
    for first, second, ohms in resistors:
        links.setdefault(first, []).append((second, ohms))
        links.setdefault(second, []).append((first, ohms))
    reached, queue = {start: 0.0}, [start]
    while queue:
        net = queue.pop()
        for other, ohms in links.get(net, ()):
            if other not in reached:
                reached[other] = reached[net] + ohms
                queue.append(other)
    if end not in reached:
        raise SystemExit(f"no path from {start} to {end} through the bus")
    return reached[end]


# ----------------------------------------------------------------------------
# Copies of the netlist and the deck
# ----------------------------------------------------------------------------


def part_of(words):
    """Which bank a DCO device on a ring node belongs to: band (MIM units), fine (varactors) or ring."""
    nets = [word for word in words[1:] if "=" not in word]
    model = nets[-1]
    if model == "cap_cmim":
        return "band"
    if model.startswith("sg13_lv_") and len(nets) == 5 and nets[0] == nets[2] and nets[1] in NODES:
        return "fine"
    return "ring"


def wire_cells(lines, network):
    """The cells' lines with the dco subcircuit's ring nodes split and the bus resistors added.

    Every wiring capacitor stays on the ring core's side of its node.
    """
    out, inside_dco, moved, seen = [], False, {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1] == "dco":
            inside_dco, seen = True, True
            out.append(line)
            continue
        if inside_dco and keyword == ".ends":
            for node, resistors in network.items():
                for index, (first, second, ohms) in enumerate(resistors):
                    out.append(f"Rbus_{node}_{index} {first} {second} {ohms:.4g}\n")
            inside_dco = False
        if inside_dco and keyword.startswith("x"):
            part = part_of(words)
            if part != "ring":
                renamed = [f"{word}_{part}" if word in NODES else word for word in words]
                if renamed != words:
                    moved[part] = moved.get(part, 0) + 1
                    line = " ".join(renamed) + "\n"
        out.append(line)
    if not seen:
        raise SystemExit("no dco subcircuit in the cells")
    if not moved.get("band") or not moved.get("fine"):
        raise SystemExit(f"no band units or no varactors found on the ring nodes ({moved})")
    return out, moved


def wired_deck(text, cells, drop, rise):
    """A copy of a run's deck without its control section, on the wired cells, with the DCO's vdda
    lowered by drop through its current probe and its ground raised by rise."""
    deck = re.sub(r"\n\+", " ", text)
    deck, count = re.subn(r"^\.control\b.*?^\.endc\b[^\n]*\n", "", deck, flags=re.M | re.S | re.I)
    if count != 1:
        raise SystemExit(f"the deck has {count} control sections, not one")
    deck, count = re.subn(r"^\.include\s+\"?cells\.spice\"?\s*$", f".include {cells}", deck, flags=re.M | re.I)
    if count != 1:
        raise SystemExit("the deck does not include cells.spice once")
    deck, count = re.subn(r"^(vprobe\s+vdda\s+vdda_dco\s+)\S+", rf"\g<1>{drop:.6g}", deck, flags=re.M | re.I)
    if count != 1:
        raise SystemExit("the deck has no current probe vprobe from vdda to vdda_dco")
    deck, count = re.subn(r"^(xdco\s.*\svdda_dco\s+)0(\s+dco\s*)$", rf"\g<1>vss_dco\g<2>\nvground vss_dco 0 {rise:.6g}",
                          deck, flags=re.M | re.I)
    if count != 1:
        raise SystemExit("the deck has no DCO instance xdco on vdda_dco and ground")
    return deck


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copies a DCO bench deck with its supply drop and bus resistance")
    parser.add_argument("gds", type=Path, help="drawn DCO")
    parser.add_argument("--current-ma", type=float, required=True, help="DCO current for the supply drop")
    parser.add_argument("--droop-mv", type=float, default=0.0, help="supply droop added to the vdda drop")
    parser.add_argument("--deck", type=Path, help="deck of the run to copy, beside its cells.spice")
    parser.add_argument("--out", type=Path, help="copy of the deck")
    arguments = parser.parse_args(argv)
    if arguments.current_ma <= 0:
        raise SystemExit("the DCO current must be positive")

    top = Top(arguments.gds)
    _, parts = supply_resistance(top)
    current = arguments.current_ma * 1e-3
    drop = current * sum(parts["vdda"].values()) + arguments.droop_mv * 1e-3
    rise = current * sum(parts["vss"].values())
    for net in ("vdda", "vss"):
        for name, value in parts[net].items():
            print(f"* {net} {name}: {value:.3f} ohm")
    print(f"supply_vdda_ohm = {sum(parts['vdda'].values()):.3f}")
    print(f"supply_vss_ohm = {sum(parts['vss'].values()):.3f}")
    print(f"supply_vdda_drop_mv = {drop * 1e3:.2f}")
    print(f"supply_vss_rise_mv = {rise * 1e3:.2f}")
    network = bus_network(top)
    for node, resistors in network.items():
        for part in ("band", "fine"):
            if any(f"{node}_{part}" in (first, second) for first, second, _ in resistors):
                print(f"bus_{node}_{part}_ohm = {path_ohms(resistors, node, f'{node}_{part}'):.3f}")

    if arguments.deck:
        if not arguments.out:
            raise SystemExit("--deck needs --out")
        cells = arguments.deck.parent / "cells.spice"
        wired, moved = wire_cells(cells.read_text().splitlines(keepends=True), network)
        wired_cells = arguments.out.with_name(arguments.out.stem + "_cells.spice")
        wired_cells.write_text("".join(wired))
        arguments.out.write_text(wired_deck(arguments.deck.read_text(), wired_cells.name, drop, rise))
        print(f"* {moved.get('band', 0)} band units and {moved.get('fine', 0)} varactors moved behind the bus")
    return 0


if __name__ == "__main__":
    sys.exit(main())
