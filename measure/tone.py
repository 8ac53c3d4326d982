# ============================================================================
# tone.py      Largest phase tone of a clock between two offsets
# ============================================================================

import numpy as np

from measure.checks import as_increasing, as_number
from measure.frequency import edge_fit

OVERSAMPLING = 8


def largest_tone_dbc(edges, f_low, f_high):
    """Largest sideband from f_low to f_high, in dBc, and its offset in Hz.

    The edges are fitted with a line t0 + T k, and each edge's time error
    against it gives the carrier phase phi_k in radians. A Hann-windowed DFT
    at the exact edge times, on a grid of OVERSAMPLING points a resolution
    bin, gives the peak phase deviation of each offset, and a narrowband
    sideband stands at 20 log10(phi_peak / 2). The window must hold at least
    two periods of f_low.
    """
    edges = as_increasing("edges", edges, min_length=16)
    f_low = as_number("f_low", f_low, positive=True)
    f_high = as_number("f_high", f_high, positive=True)
    if f_high <= f_low:
        raise ValueError(f"f_high ({f_high:.6g} Hz) is not above f_low ({f_low:.6g} Hz)")
    start, period = edge_fit(edges)
    if f_high >= 0.5 / period:
        raise ValueError(f"f_high ({f_high:.6g} Hz) is not below half the edge rate ({0.5 / period:.6g} Hz)")
    span = edges[-1] - edges[0]
    if span * f_low < 2:
        raise ValueError(f"the edges span {span:.4g} s, under two periods of f_low ({f_low:.6g} Hz)")

    # Phase against the fitted line
    k = np.arange(edges.size)
    phase = -2 * np.pi * (edges - start - period * k) / period

    # Hann-windowed DFT on a fine grid
    window = 0.5 * (1 - np.cos(2 * np.pi * (edges - edges[0]) / span))
    gain = np.sum(window)
    offsets = np.arange(f_low, f_high, 1 / (OVERSAMPLING * span))
    offsets = np.append(offsets, f_high)
    kernel = np.exp(-2j * np.pi * np.outer(offsets, edges - edges[0]))
    peaks = 2 / gain * np.abs(kernel @ (phase * window))
    best = int(np.argmax(peaks))
    # Rounding of a clean clock's edge times leaves about 1e-12 rad
    if peaks[best] < 1e-9:
        raise ValueError("the edges hold no phase modulation, so no tone")
    return float(20 * np.log10(peaks[best] / 2)), float(offsets[best])
