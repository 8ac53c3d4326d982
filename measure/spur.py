# ============================================================================
# spur.py      Reference spur from the phase of output edges
# ============================================================================

import numpy as np

from measure.checks import as_increasing, as_number
from measure.frequency import edge_fit

MIN_REFERENCE_PERIODS = 4


def reference_spur_dbc(edges, f_ref):
    """Sideband at the reference offset, in dBc, from output edge times.

    The edges are cut to the longest run of whole reference periods from the
    first edge and fitted with a line t0 + T k. Each edge's time error against
    the line gives the carrier phase

        phi_k = -2 pi (t_k - t0 - T k) / T                         (rad)

    and a single-frequency DFT at f_ref, taken at the exact edge times t_k,
    gives the peak phase deviation

        phi_peak = (2 / N) | sum_k phi_k exp(-j 2 pi f_ref t_k) |  (rad)

    over the N edges of the window. For narrowband phase modulation each
    sideband stands at

        sideband = 20 log10(phi_peak / 2)                          (dBc)

    so a peak deviation of 0.02 rad gives -40 dBc.
    """
    edges = as_increasing("edges", edges, min_length=3)
    f_ref = as_number("f_ref", f_ref, positive=True)

    # Whole reference periods
    _, period = edge_fit(edges)
    if f_ref * period >= 0.5:
        raise ValueError(
            f"f_ref ({f_ref:.6g} Hz) is not below half the edge rate ({0.5 / period:.6g} Hz)"
        )
    periods = int(np.floor((edges.size + 0.5) * period * f_ref))
    if periods < MIN_REFERENCE_PERIODS:
        raise ValueError(
            f"edges span {periods} whole reference periods, needs at least {MIN_REFERENCE_PERIODS}"
        )

    # The window ends half an edge early, so an edge that falls on its end
    # by rounding is left out.
    window_end = edges[0] + periods / f_ref - 0.5 * period
    window = edges[edges < window_end]

    # Phase against the fitted line
    start, period = edge_fit(window)
    k = np.arange(window.size)
    phase = -2 * np.pi * (window - start - period * k) / period

    # Single-frequency DFT
    phi_peak = 2 / window.size * abs(np.sum(phase * np.exp(-2j * np.pi * f_ref * window)))
    if phi_peak == 0:
        raise ValueError(f"no phase modulation at {f_ref:.6g} Hz in the edges, so no sideband")
    return float(20 * np.log10(phi_peak / 2))
