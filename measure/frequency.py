# ============================================================================
# frequency.py      Frequency and phase error from edge times
# ============================================================================

import numpy as np

from measure.checks import as_increasing, as_number, as_samples


def edge_fit(edges):
    """Least-squares line t = t0 + T n through edge time against edge index."""
    n = np.arange(edges.size)
    n_offset = n - n.mean()
    period = np.sum(n_offset * (edges - edges.mean())) / np.sum(n_offset**2)
    start = edges.mean() - period * n.mean()
    return start, period


def frequency_error_ppm(edges, f_target):
    """Return (f, ppm): f = 1 / T from the edge fit, ppm = (f / f_target - 1) 1e6.

    The error is positive when the clock runs fast.
    """
    edges = as_increasing("edges", edges, min_length=3)
    f_target = as_number("f_target", f_target, positive=True)

    _, period = edge_fit(edges)
    f = 1 / period
    return float(f), float((f / f_target - 1) * 1e6)


def phase_error_cycles(out_edges, ref_edges, fcw):
    """Output phase less FCW times reference phase at each reference edge, in cycles.

    The output phase is the edge count, interpolated linearly between output
    edges, so every reference edge must lie within the output edges. Both
    phases count from the first reference edge, so the first error is 0. A
    positive error means the output leads. fcw is one number, or one per
    reference interval (len(ref_edges) - 1 values) to follow an FCW step.
    """
    out_edges = as_increasing("out_edges", out_edges)
    ref_edges = as_increasing("ref_edges", ref_edges)
    if ref_edges[0] < out_edges[0] or ref_edges[-1] > out_edges[-1]:
        raise ValueError(
            f"reference edges ({ref_edges[0]:.6g} to {ref_edges[-1]:.6g} s) run outside "
            f"the output edges ({out_edges[0]:.6g} to {out_edges[-1]:.6g} s)"
        )

    intervals = ref_edges.size - 1
    if fcw is None or np.ndim(fcw) == 0:
        fcw = np.full(intervals, as_number("fcw", fcw, positive=True))
    else:
        fcw = as_samples("fcw", fcw, min_length=1)
        if fcw.size != intervals:
            raise ValueError(f"fcw has {fcw.size} values for {intervals} reference intervals")
        if np.any(fcw <= 0):
            raise ValueError(f"fcw must be positive, got {fcw.min()}")

    out_phase = np.interp(ref_edges, out_edges, np.arange(out_edges.size))
    ideal_phase = np.concatenate(([0.0], np.cumsum(fcw)))
    return (out_phase - out_phase[0]) - ideal_phase
