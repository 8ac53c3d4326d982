# ============================================================================
# parallel.py      Merges parallel devices of an extracted netlist
# ============================================================================

"""Magic extracts every finger and every unit of the DCO as a device of its
own, about 1300 in all, where the schematic has about 110 with m. Devices of
one kind and size on the same nets are joined into one instance with m, their
junction areas and perimeters averaged, so that the total on each net stays
Magic's. Magic names either diffusion of a finger its drain, so a finger
turned against the joined device brings its drain area to the joined source
and its source area to the joined drain. Devices with every terminal on one
net (dummies) are left out, as LVS drops them. Every wiring capacitance is
kept as it is.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS   = {"sg13_lv_nmos", "sg13_lv_pmos"}
AREAS = ("ad", "as", "pd", "ps")
SWAP  = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """The netlist's lines with parallel devices joined."""
    head, body, tail = [], [], []
    devices = OrderedDict()
    counts = {"read": 0, "dummies": 0}
    part = head
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".ends":
            part = tail
        if part is not body or not keyword.startswith("x"):
            part.append(line)
            if keyword == ".subckt":
                part = body
            continue
        counts["read"] += 1
        nets = [word for word in words[1:] if "=" not in word]
        model = nets.pop()
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        multiplier = int(value(parameters.pop("m", "1")))
        if len(set(nets)) == 1:
            counts["dummies"] += 1
            continue
        if model in MOS:
            if len(nets) != 4 or any(name not in parameters for name in ("w", "l", *AREAS)):
                raise ValueError(f"unreadable transistor line {line.strip()!r}")
            drain, gate, source, bulk = nets
            key = (model, gate, bulk, frozenset((drain, source)), parameters["w"], parameters["l"])
        else:
            key = (model, tuple(nets), parameters.get("w"), parameters.get("l"))
        entry = devices.setdefault(key, {"nets": nets, "model": model, "parameters": parameters, "count": 0,
                                         "areas": {name: 0.0 for name in AREAS}})
        entry["count"] += multiplier

        # Junctions follow their nets, whichever end Magic called the drain
        turned = model in MOS and nets[0] != entry["nets"][0]
        for name in AREAS:
            if name in parameters:
                target = SWAP[name] if turned else name
                entry["areas"][target] += value(parameters[name]) * multiplier
    if counts["read"] == 0:
        raise SystemExit("no device found in the netlist")

    merged = []
    for index, entry in enumerate(devices.values()):
        parameters = dict(entry["parameters"])
        for name in AREAS:
            if name in parameters:
                parameters[name] = f"{entry['areas'][name] / entry['count']:.6g}"
        words = [f"X{index}", *entry["nets"], entry["model"],
                 *(f"{name}={text}" for name, text in parameters.items())]
        if entry["count"] > 1:
            words.append(f"m={entry['count']}")
        merged.append(" ".join(words) + "\n")
    return head + merged + body + tail, counts["read"], counts["dummies"], len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Joins parallel devices of Magic's extracted netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)
    lines, read, dummies, written = merge(arguments.netlist.read_text().splitlines(keepends=True))
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("".join(lines))
    print(f"{arguments.netlist}: {read} devices, {dummies} dummies left out, {written} written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
