# ============================================================================
# histogram.py      Code-density DNL and INL of the TDC
# ============================================================================

import numpy as np

KINDS = ("rise", "fall")


def ckv_levels(q):
    """ckv level seen at each tap, from sampler bits that alternate in polarity.

    q holds one row a conversion and one column a sampler (0 or 1). Sampler k
    reads tap k, which is ckv after k + 1 inversions, so the even bits are
    inverted to give ckv.
    """
    q = np.asarray(q)
    if q.ndim != 2 or q.shape[0] < 1 or q.shape[1] < 3:
        raise ValueError(f"q must be conversions x samplers with at least 3 samplers, got shape {q.shape}")
    if not np.all((q == 0) | (q == 1)):
        raise ValueError("q must hold only 0 and 1")
    q = q.astype(int)
    even = (np.arange(q.shape[1]) % 2) == 0
    return np.where(even, 1 - q, q)


def edge_codes(levels, kind):
    """Where each conversion shows a ckv edge of one kind, conversions x codes.

    Code j lies between taps j and j + 1. A later tap shows older ckv, so a
    rising edge is tap j high with tap j + 1 low.
    """
    levels = np.asarray(levels)
    if levels.ndim != 2 or levels.shape[1] < 3:
        raise ValueError(f"levels must be conversions x taps with at least 3 taps, got shape {levels.shape}")
    if kind not in KINDS:
        raise ValueError(f"kind must be 'rise' or 'fall', got {kind!r}")
    newer, older = levels[:, :-1], levels[:, 1:]
    if kind == "rise":
        return (newer == 1) & (older == 0)
    return (newer == 0) & (older == 1)


def runs(column):
    """Start and length of each run of True in a boolean column."""
    padded = np.concatenate(([False], column, [False])).astype(int)
    change = np.diff(padded)
    starts = np.flatnonzero(change == 1)
    ends = np.flatnonzero(change == -1)
    return starts, ends - starts


def code_widths(codes):
    """Width of each code in ramp steps, from the code histogram of a ramp.

    The ramp moves the sampling instant by one step a conversion, so an edge
    holds each code for as many conversions as the code is wide. Only runs
    that start and end inside the ramp count, and a code held by more than one
    complete run gets their mean. A code that no edge ever held while its
    neighbours were crossed is missing and has width 0. A code that the ramp
    did not cross is an error.
    """
    codes = np.asarray(codes, dtype=bool)
    if codes.ndim != 2 or codes.shape[0] < 3 or codes.shape[1] < 2:
        raise ValueError(f"codes must be conversions x codes, got shape {codes.shape}")
    count, width = codes.shape

    complete = []
    for j in range(width):
        starts, lengths = runs(codes[:, j])
        inside = (starts > 0) & (starts + lengths < count)
        complete.append(lengths[inside])

    widths = np.empty(width)
    for j in range(width):
        if complete[j].size:
            widths[j] = complete[j].mean()
            continue
        neighbours = [complete[i].size > 0 for i in (j - 1, j + 1) if 0 <= i < width]
        if not codes[:, j].any() and all(neighbours):
            widths[j] = 0.0
            continue
        raise ValueError(f"code {j} was not crossed from end to end by the ramp")
    return widths


def dnl_inl(widths):
    """DNL and end-point INL in LSB from code widths.

    The LSB is the mean width. INL at code j is the sum of DNL up to and
    including j, which is the error of the upper boundary of code j against
    the straight line through the first and last boundaries.
    """
    widths = np.asarray(widths, dtype=float)
    if widths.ndim != 1 or widths.size < 2:
        raise ValueError("widths must be a list of at least two codes")
    if not np.all(np.isfinite(widths)) or np.any(widths < 0):
        raise ValueError("widths must be finite and not negative")
    lsb = widths.mean()
    if lsb <= 0:
        raise ValueError("every code has width 0")
    dnl = widths / lsb - 1
    inl = np.cumsum(dnl)
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("values must be finite")
    return float(values[np.argmax(np.abs(values))])


def tdc_linearity(q):
    """DNL and INL of each edge kind from the sampler bits of a ramp.

    Returns a dict by kind, each with widths (ramp steps), dnl and inl (LSB).
    """
    levels = ckv_levels(q)
    result = {}
    for kind in KINDS:
        widths = code_widths(edge_codes(levels, kind))
        dnl, inl = dnl_inl(widths)
        result[kind] = {"widths": widths, "dnl": dnl, "inl": inl}
    return result
