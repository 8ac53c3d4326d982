# ============================================================================
# edges.py      Threshold crossing times of a sampled waveform
# ============================================================================

import numpy as np

from measure.checks import as_increasing, as_number, as_samples


def edge_times(t, v, level, edge="rise", hysteresis=0.0):
    """Times at which v crosses level, interpolated linearly between samples.

    With hysteresis h, an edge counts only once v has gone from below
    level - h/2 to at least level + h/2 (the mirror for a falling edge), and
    its time is the last crossing of level on the way. Noise inside the band
    then gives no extra edges. An array with no edge is a valid answer.
    """
    t = as_increasing("t", t)
    v = as_samples("v", v)
    if v.size != t.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    level = as_number("level", level)
    hysteresis = as_number("hysteresis", hysteresis)
    if hysteresis < 0:
        raise ValueError(f"hysteresis must not be negative, got {hysteresis}")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # Falling edges as rising edges of -v
    if edge == "fall":
        v, level = -v, -level
    low = level - hysteresis / 2
    high = level + hysteresis / 2

    # Armed state, held through the band
    state = np.where(v < low, -1, np.where(v >= high, 1, 0))
    known = np.flatnonzero(state)
    if known.size == 0:
        return np.empty(0)
    held = state[known]
    arrivals = known[1:][(held[:-1] == -1) & (held[1:] == 1)]

    # Last crossing of level before each arrival
    above = v >= level
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    k = crossings[np.searchsorted(crossings, arrivals) - 1]

    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
