# ============================================================================
# tone.py      Largest phase tone of a clock between two offsets
# ============================================================================

import numpy as np

from measure.checks import as_increasing, as_number, as_samples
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


# ----------------------------------------------------------------------------
# Phase sampled at the reference rate
# ----------------------------------------------------------------------------

# A tone at f_low must sit at least four bins from zero, so that its Hann
# main lobe (two bins either side) stays clear of the fitted line.
MIN_LOW_PERIODS = 4


def line_residual(phase):
    """Phase less a least-squares line through it (mean and mean frequency)."""
    index = np.arange(phase.size) - (phase.size - 1) / 2
    slope = np.sum(index * (phase - phase.mean())) / np.sum(index**2)
    return phase - phase.mean() - slope * index


def largest_sampled_tone_dbc(phase, f_sample, f_low, f_high=None):
    """Largest phase tone from f_low to f_high, in dBc, and its offset in Hz.

    phase holds the carrier's phase in cycles at uniform samples f_sample
    apart (the DCO phase at each reference edge less FCW times the
    reference phase). After the line is removed, a Hann-windowed spectrum
    zero-padded to OVERSAMPLING points a bin gives the peak deviation of
    each offset. Only local peaks count, so the skirt of a tone below f_low
    is never read as one above it. f_high defaults to f_sample / 2.
    """
    phase = as_samples("phase", phase, min_length=16)
    f_sample = as_number("f_sample", f_sample, positive=True)
    f_low = as_number("f_low", f_low, positive=True)
    f_high = f_sample / 2 if f_high is None else as_number("f_high", f_high, positive=True)
    if f_high <= f_low:
        raise ValueError(f"f_high ({f_high:.6g} Hz) is not above f_low ({f_low:.6g} Hz)")
    if f_high > f_sample / 2:
        raise ValueError(f"f_high ({f_high:.6g} Hz) lies above half the sample rate ({f_sample / 2:.6g} Hz)")
    span = phase.size / f_sample
    if span * f_low < MIN_LOW_PERIODS:
        raise ValueError(f"the record of {phase.size} samples spans {span * f_low:.3g} periods of f_low "
                         f"({f_low:.6g} Hz), under {MIN_LOW_PERIODS}")

    # Hann-windowed spectrum, peak deviation in radians
    window = np.hanning(phase.size)
    size = OVERSAMPLING * phase.size
    spectrum = np.abs(np.fft.rfft(2 * np.pi * line_residual(phase) * window, size))
    offsets = np.fft.rfftfreq(size, 1 / f_sample)
    peaks = 2 / np.sum(window) * spectrum
    if size % 2 == 0:
        peaks[-1] /= 2

    # Local peaks inside the band
    left = np.concatenate(([np.inf], peaks[:-1]))
    right = np.concatenate((peaks[1:], [-np.inf]))
    local = (peaks >= left) & (peaks > right) & (offsets >= f_low) & (offsets <= f_high)
    if not np.any(local):
        raise ValueError(f"no spectral peak from {f_low:.6g} to {f_high:.6g} Hz")
    best = np.flatnonzero(local)[np.argmax(peaks[local])]
    # Rounding of the phase of a clean clock leaves far less than this.
    if peaks[best] < 1e-9:
        raise ValueError("the phase holds no modulation, so no tone")
    return float(20 * np.log10(peaks[best] / 2)), float(offsets[best])
