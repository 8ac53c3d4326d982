# ============================================================================
# tdc_timing.py      TDC bin edges, DNL and INL from timing
# ============================================================================

import numpy as np

from measure.checks import as_increasing, as_number, as_samples

KINDS = ("rise", "fall")


def level_crossings(t, v, level, start, stop, count):
    """Times of the crossings of level by v between start and stop, either way.

    Exactly count crossings must lie there, or ValueError is raised, since a
    tap pair crosses once for each ckv edge that passes it.
    """
    t = as_increasing("t", t)
    v = as_samples("v", v)
    if v.size != t.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    level = as_number("level", level)
    inside = np.flatnonzero((t >= start) & (t <= stop))
    if inside.size < 2:
        raise ValueError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    above = v[inside] >= level
    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size != count:
        raise ValueError(f"{changes.size} crossings of {level:.4g} between {start:.4g} and {stop:.4g} s, "
                         f"not {count}")
    k = inside[changes]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def decided_bits(levels, supply):
    """Bits from sampled q levels, which must all lie beyond vdd/4 of mid-supply.

    A level within supply/4 of supply/2 is a conversion that has not decided
    by the time it is read, and raises ValueError with its place.
    """
    levels = np.asarray(levels, dtype=float)
    supply = as_number("supply", supply, positive=True)
    if levels.size == 0:
        raise ValueError("no q levels")
    if not np.all(np.isfinite(levels)):
        raise ValueError("q levels must be finite")
    near = np.abs(levels - supply / 2) < supply / 4
    if np.any(near):
        places = np.argwhere(near)
        first = tuple(int(index) for index in places[0])
        raise ValueError(f"{places.shape[0]} bits within vdd/4 of mid-supply when read, "
                         f"the first at {first} ({levels[first]:.3f} V)")
    return (levels > supply / 2).astype(int)


def sampler_offsets(inputs, bits):
    """Input offset of each sampler from conversions on a rising differential ramp.

    inputs holds the differential input of each conversion, rising, and bits
    is conversions x samplers. Each sampler must read 0 up to one conversion
    and 1 from the next on, and its offset is the midpoint of the two inputs.
    A sampler that never turns over, or turns back, raises ValueError.
    """
    inputs = as_increasing("inputs", inputs)
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[0] != inputs.size or bits.shape[1] == 0:
        raise ValueError(f"bits must be {inputs.size} conversions x samplers, got shape {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must hold only 0 and 1")
    offsets = np.empty(bits.shape[1])
    for k in range(bits.shape[1]):
        column = bits[:, k]
        turns = np.flatnonzero(np.diff(column) != 0)
        if turns.size == 0:
            raise ValueError(f"sampler {k} read {column[0]} over the whole ramp, so its offset lies outside it")
        if turns.size > 1 or column[0] != 0:
            raise ValueError(f"sampler {k} does not turn from 0 to 1 once along the ramp: {column.tolist()}")
        offsets[k] = (inputs[turns[0]] + inputs[turns[0] + 1]) / 2
    return offsets


def bin_edges(crossings, arrivals):
    """Bin edge k: the time from a ckv edge at which sampler k turns over, less its clock arrival."""
    crossings = as_samples("crossings", crossings)
    arrivals = as_samples("arrivals", arrivals)
    if arrivals.size != crossings.size:
        raise ValueError(f"{crossings.size} crossings and {arrivals.size} arrivals")
    return crossings - arrivals


def timing_linearity(edges):
    """Widths, DNL and end-point INL (LSB) of the bins between consecutive edges.

    Bin k lies between edges k and k + 1. A bin of negative width is two
    edges out of order, which the decoder reads as a bubble, and shows as a
    DNL below -1 LSB.
    """
    edges = as_samples("edges", edges, min_length=3)
    widths = np.diff(edges)
    lsb = widths.mean()
    if lsb <= 0:
        raise ValueError(f"the edges do not advance along the chain (mean bin {lsb:.4g})")
    dnl = widths / lsb - 1
    return {"widths": widths, "lsb": float(lsb), "dnl": dnl, "inl": np.cumsum(dnl)}


def worst_of_kinds(result, name):
    """Largest magnitude of result[kind][name] over both kinds, with the kind and bin that hold it."""
    best = None
    for kind in KINDS:
        values = np.asarray(result[kind][name], dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"{kind} {name} is empty or not finite")
        k = int(np.argmax(np.abs(values)))
        if best is None or abs(values[k]) > abs(best[0]):
            best = (float(values[k]), kind, k)
    return best


def predicted_bits(instants, rises, falls, edges):
    """Sampler bits that the bin edges predict for fref edges at instants.

    rises and falls are the ckv edge times, and edges[kind][k] the time after
    a ckv edge of that kind at which sampler k sees it. Sampler k reads the
    ckv level of the last edge it sees, inverted at even k. Also returned is
    the distance of each instant from the nearest edge of any sampler, which
    bounds how far a bit that disagrees lies from its boundary.
    """
    instants = as_samples("instants", instants, min_length=1)
    rises = as_increasing("rises", rises, min_length=1)
    falls = as_increasing("falls", falls, min_length=1)
    rise_edges = as_samples("rise edges", edges["rise"], min_length=1)
    fall_edges = as_samples("fall edges", edges["fall"], min_length=1)
    if rise_edges.size != fall_edges.size:
        raise ValueError(f"{rise_edges.size} rise and {fall_edges.size} fall edges")
    seen_rise = instants[:, None] - rise_edges[None, :]
    seen_fall = instants[:, None] - fall_edges[None, :]
    last_rise = np.searchsorted(rises, seen_rise, side="right") - 1
    last_fall = np.searchsorted(falls, seen_fall, side="right") - 1
    if np.any(last_rise < 0) or np.any(last_fall < 0):
        raise ValueError("an fref edge comes before the first ckv edge of each kind has reached every sampler")
    if np.any(last_rise == rises.size - 1) or np.any(last_fall == falls.size - 1):
        raise ValueError("an fref edge comes after the last ckv edge of a kind that every sampler has seen")
    level = (rises[last_rise] > falls[last_fall]).astype(int)
    even = (np.arange(rise_edges.size) % 2) == 0
    bits = np.where(even[None, :], 1 - level, level)

    def distance(times, seen, last):
        after = np.minimum(last + 1, times.size - 1)
        return np.minimum(np.abs(seen - times[last]), np.where(last + 1 < times.size, np.abs(times[after] - seen), np.inf))

    margin = np.minimum(distance(rises, seen_rise, last_rise), distance(falls, seen_fall, last_fall))
    return bits, margin


def fit_aperture(instants, rises, falls, edges, bits, start, stop, resolution):
    """Common delay from fref to the sampling instant that best explains measured bits.

    The bin edges fix where each sampler turns over relative to the others,
    but not the aperture that all share, so the delay is searched from start
    to stop in steps of resolution. Returns the middle of the delays with the
    fewest bits unlike the prediction, that count, and the distance of each
    unlike bit from its boundary.
    """
    bits = np.asarray(bits)
    delays = np.arange(start, stop + resolution / 2, resolution)
    if delays.size < 2:
        raise ValueError("the aperture search holds fewer than two delays")
    counts = np.empty(delays.size, dtype=int)
    for index, delay in enumerate(delays):
        predicted, _ = predicted_bits(np.asarray(instants) + delay, rises, falls, edges)
        if predicted.shape != bits.shape:
            raise ValueError(f"bits of shape {bits.shape} against {predicted.shape} predicted")
        counts[index] = int(np.sum(predicted != bits))
    best = np.flatnonzero(counts == counts.min())
    if best[0] == 0 or best[-1] == delays.size - 1:
        raise ValueError("the best aperture lies at the end of the search")
    delay = float(delays[best[best.size // 2]])
    predicted, margin = predicted_bits(np.asarray(instants) + delay, rises, falls, edges)
    unlike = predicted != bits
    return delay, int(unlike.sum()), margin[unlike]
