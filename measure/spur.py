# ============================================================================
# spur.py      Reference spur from the phase of output edges
# ============================================================================

import numpy as np

from measure.checks import as_increasing, as_number, as_samples
from measure.frequency import edge_fit

MIN_REFERENCE_PERIODS = 4
MIN_SETTLED_SAMPLES = 3


class NotLocked(ValueError):
    """The window's settled phase does not hold the lock point."""


def sideband_dbc(edges, f_ref):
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

    so a peak deviation of 0.02 rad gives -40 dBc. This reads any window,
    locked or not; reference_spur_dbc is the figure of a locked loop.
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


def lock_check(settled_phase, lock_point, lock_window, output_phase=None, max_move=None):
    """Mean and drift of the loop's phase error over a window, in cycles.

    settled_phase holds the loop's own phase error at each reference edge of
    the window. NotLocked is raised when its mean lies more than lock_window
    from lock_point, or when a line through the samples moves by more than
    lock_window across them, which a loop that slips or pulls in shows.
    output_phase, the output phase against FCW times the reference phase at
    the same edges (cycles), must then span at most max_move, which catches
    a slip too small for the loop's own quantised reading.
    """
    settled = as_samples("settled_phase", settled_phase, min_length=MIN_SETTLED_SAMPLES)
    lock_point = as_number("lock_point", lock_point)
    lock_window = as_number("lock_window", lock_window, positive=True)
    if (output_phase is None) != (max_move is None):
        raise ValueError("output_phase and max_move go together")

    mean = float(np.mean(settled))
    if abs(mean - lock_point) > lock_window:
        raise NotLocked(
            f"settled phase {mean:.4g} cycle lies {abs(mean - lock_point):.4g} cycle off the lock point "
            f"{lock_point:.4g}, more than {lock_window:.4g}"
        )
    index = np.arange(settled.size)
    drift = float(np.polyfit(index, settled, 1)[0] * (settled.size - 1))
    if abs(drift) > lock_window:
        raise NotLocked(
            f"settled phase moves {drift:.4g} cycle over its {settled.size} samples, more than {lock_window:.4g}"
        )
    if output_phase is not None:
        output = as_samples("output_phase", output_phase, min_length=MIN_SETTLED_SAMPLES)
        max_move = as_number("max_move", max_move, positive=True)
        move = float(np.ptp(output))
        if move > max_move:
            raise NotLocked(
                f"output phase spans {move:.4g} cycle over the window, more than {max_move:.4g}"
            )
    return mean, drift


def reference_spur_dbc(edges, f_ref, settled_phase, lock_point, lock_window, output_phase=None, max_move=None):
    """Reference spur of a locked window, in dBc (sideband_dbc of its edges).

    The figure stands only for a loop that holds its lock point, so
    lock_check runs first and raises NotLocked, with its reason, otherwise.
    """
    lock_check(settled_phase, lock_point, lock_window, output_phase, max_move)
    return sideband_dbc(edges, f_ref)
