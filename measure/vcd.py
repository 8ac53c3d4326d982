# ============================================================================
# vcd.py      Reader for the logic's value-change dump
# ============================================================================

import re
from pathlib import Path

import numpy as np

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path):
    """Read a VCD of one-bit wires into {name: (times in s, values)}.

    Values are 0 and 1; an x or z bit raises, since every output of the logic
    must be known once it is dumped.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"VCD file not found: {path}")
    text = path.read_text()
    header, found, body = text.partition("$enddefinitions")
    if not found:
        raise ValueError(f"{path}: no $enddefinitions, so the header is incomplete")

    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not scale:
        raise ValueError(f"{path}: no $timescale in the header")
    tick = int(scale[1]) * UNITS[scale[2]]

    names = {}
    for width, code, name in re.findall(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", header):
        if width != "1":
            raise ValueError(f"{path}: {name} is {width} bits wide; only one-bit wires are read")
        names[code] = name
    if not names:
        raise ValueError(f"{path}: no $var in the header")

    # The $dumpvars block before the first stamp holds the values at time 0.
    changes = {code: ([], []) for code in names}
    time = 0.0
    for number, line in enumerate(body.splitlines()[1:], start=1):
        word = line.strip()
        if not word or word.startswith("$"):
            continue
        if word.startswith("#"):
            if not word[1:].isdigit():
                raise ValueError(f"{path}: bad time stamp {word!r} in body line {number}")
            time = int(word[1:]) * tick
            continue
        value, code = word[0], word[1:]
        if code not in names:
            raise ValueError(f"{path}: unknown identifier {code!r} in body line {number}")
        if value not in "01":
            raise ValueError(f"{path}: {names[code]} is {value!r} at {time} s")
        changes[code][0].append(time)
        changes[code][1].append(int(value))

    return {names[code]: (np.array(times), np.array(values)) for code, (times, values) in changes.items()}


def bus_at(signals, names, times):
    """The unsigned value of a bus, MSB first in names, at each of the given times."""
    times = np.asarray(times, dtype=float)
    value = np.zeros(times.shape, dtype=np.int64)
    for name in names:
        if name not in signals:
            raise ValueError(f"no wire {name} in the dump")
        change_times, bits = signals[name]
        if change_times.size == 0 or np.any(times < change_times[0]):
            raise ValueError(f"{name} has no value before {times.min()} s")
        index = np.searchsorted(change_times, times, side="right") - 1
        value = (value << 1) | bits[index]
    return value
