# ============================================================================
# kick.py      Phase kick and settling of a clock after a code step
# ============================================================================

import numpy as np

from measure.checks import as_increasing, as_number, as_samples
from measure.frequency import edge_fit


def code_steps(t, code):
    """Return (times, before, after) of every change of a sampled code.

    A change is placed halfway between the last sample of the old code and
    the first sample of the new one.
    """
    t = as_increasing("t", t)
    code = as_samples("code", code)
    if code.size != t.size:
        raise ValueError(f"t and code differ in length ({t.size} and {code.size})")

    k = np.flatnonzero(np.diff(code) != 0)
    times = 0.5 * (t[k] + t[k + 1])
    return times, code[k].astype(int), code[k + 1].astype(int)


def step_response(edges, step_time, before, skip, after, lsb_period):
    """Phase kick and settling time of a clock across one step at step_time.

    Lines of edge time against edge index are fitted to the edges in
    [step_time - before, step_time) and [step_time + skip, step_time + after].
    The kick is the phase of the second line less that of the first at
    step_time, in cycles, and is positive when the clock gained phase over
    an ideal instant step. The settling time runs from step_time to the end
    of the last period that lies more than lsb_period from the second line's
    period, or is 0 if none does. Returns a dict with kick_cycles,
    period_before, period_after and settle (seconds).
    """
    edges = as_increasing("edges", edges, min_length=3)
    step_time = as_number("step_time", step_time)
    before = as_number("before", before, positive=True)
    skip = as_number("skip", skip)
    after = as_number("after", after, positive=True)
    lsb_period = as_number("lsb_period", lsb_period, positive=True)
    if not 0 <= skip < after:
        raise ValueError(f"skip must lie in [0, after), got {skip} and {after}")

    index = np.arange(edges.size)

    # Line before the step
    early = (edges >= step_time - before) & (edges < step_time)
    if np.count_nonzero(early) < 3:
        raise ValueError(f"{np.count_nonzero(early)} edges before the step at {step_time:.6g} s, needs 3")
    start_early, period_before = _line(index[early], edges[early])

    # Line after it
    late = (edges >= step_time + skip) & (edges <= step_time + after)
    if np.count_nonzero(late) < 3:
        raise ValueError(f"{np.count_nonzero(late)} edges after the step at {step_time:.6g} s, needs 3")
    start_late, period_after = _line(index[late], edges[late])

    kick = (step_time - start_late) / period_after - (step_time - start_early) / period_before

    # Last period off the final one by more than an LSB
    span = (edges > step_time) & (edges <= step_time + after)
    ends = edges[span][1:]
    periods = np.diff(edges[span])
    off = np.flatnonzero(np.abs(periods - period_after) > lsb_period)
    settle = float(ends[off[-1]] - step_time) if off.size else 0.0

    return {
        "kick_cycles": float(kick),
        "period_before": float(period_before),
        "period_after": float(period_after),
        "settle": settle,
    }


def _line(index, edges):
    """Fit t = t0 + T n on global edge indices and return (t0, T)."""
    start, period = edge_fit(edges)
    return start - period * index[0], period
