# ============================================================================
# metastability.py      Synchroniser time constant, window and MTBF
# ============================================================================

import math

import numpy as np

from measure.checks import as_number, as_samples

YEAR = 365.25 * 86400.0


def read_records(text):
    """Boundary and fit records of each pass from the retimer bench's log.

    A boundary line holds pass, boundary, decision, bracket, period and
    nominal delay, a fit line pass, distance from the boundary, delay and
    whether the flop captured. Returns ({pass: boundary dict}, {pass: [(distance,
    delay, captured)]}).
    """
    boundaries, fits = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("boundary", "fit"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise ValueError(f"line {number} is not a {words[0]} record: {line!r}") from None
        expected = 6 if words[0] == "boundary" else 4
        if len(values) != expected or not np.all(np.isfinite(values)):
            raise ValueError(f"line {number} is not a {words[0]} record of {expected} numbers: {line!r}")
        run = int(values[0])
        if words[0] == "boundary":
            if run in boundaries:
                raise ValueError(f"line {number} repeats the boundary of pass {run}")
            boundaries[run] = dict(zip(("boundary", "decision", "bracket", "period", "nominal"), values[1:]))
        else:
            fits.setdefault(run, []).append((values[1], values[2], values[3] != 0))
    return boundaries, fits


def fit_resolution(distances, delays, low, high, max_spread=0.25):
    """Fit delay = tau * ln(t0 / distance) over distances from low to high.

    distances are the leads from the capture boundary (s) and delays the
    flop's clock-to-output delays (s) on the capture side. Only points with
    low <= distance <= high are fitted, and at least four are needed. The
    curve must be exponential there: the slopes over the lower and upper
    halves of the points may differ from the whole fit's by max_spread at
    most, and the delay must fall as the distance grows.

    Returns (tau, t0, points).
    """
    distances = as_samples("distances", distances)
    delays = as_samples("delays", delays)
    if distances.size != delays.size:
        raise ValueError(f"{distances.size} distances against {delays.size} delays")
    low = as_number("low", low, positive=True)
    high = as_number("high", high, positive=True)
    if high <= low:
        raise ValueError(f"the fit range {low:.3g} to {high:.3g} s is empty")
    if np.any(distances <= 0):
        raise ValueError("a distance from the boundary is not positive")

    chosen = (distances >= low * (1 - 1e-9)) & (distances <= high * (1 + 1e-9))
    x = np.log(distances[chosen])
    y = delays[chosen]
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x.size < 4:
        raise ValueError(f"{x.size} points between {low:.3g} and {high:.3g} s, at least 4 needed")
    if np.any(y <= 0):
        raise ValueError("a delay in the fit range is not positive, so the flop did not capture there")
    if np.ptp(x) <= 0:
        raise ValueError("the fit range holds one distance only")

    slope, intercept = np.polyfit(x, y, 1)
    tau = -slope
    if tau <= 0:
        raise ValueError(f"the delay grows with the distance from the boundary (slope {slope:.3g} s)")

    # Exponential region: both halves share the slope
    half = x.size // 2
    for name, part in (("lower", slice(0, half + 1)), ("upper", slice(half, None))):
        part_tau = -np.polyfit(x[part], y[part], 1)[0]
        if abs(part_tau - tau) > max_spread * tau:
            raise ValueError(f"the {name} half of the fit range gives tau {part_tau * 1e12:.1f} ps against "
                             f"{tau * 1e12:.1f} ps, so the delay is not exponential there")

    t0 = math.exp(intercept / tau)
    return float(tau), float(t0), int(x.size)


def chain_resolution(tau, t0, period, decision):
    """Resolution time of a three-flop chain, in the form exp(t_r / tau) / t0.

    The first flop's output must settle within period - decision of its
    edge, and the second flop, meeting a late input, gets another
    period - decision. Its own window t0 * exp(-t / tau) maps back onto the
    first flop's leads through the slope tau / lead of the first flop's
    delay, which gives
        MTBF = tau * exp(2 (period - decision) / tau) / (t0^2 f_ckv f_data)
    or t_r = 2 (period - decision) - tau * ln(t0 / tau).
    """
    tau = as_number("tau", tau, positive=True)
    t0 = as_number("t0", t0, positive=True)
    period = as_number("period", period, positive=True)
    decision = as_number("decision", decision)
    if not 0 <= decision < period:
        raise ValueError(f"decision {decision:.3g} s lies outside one period of {period:.3g} s")
    return 2 * (period - decision) - tau * math.log(t0 / tau)


def mtbf_seconds(tau, t0, resolution, f_clock, f_data):
    """exp(resolution / tau) / (t0 f_clock f_data)."""
    tau = as_number("tau", tau, positive=True)
    t0 = as_number("t0", t0, positive=True)
    resolution = as_number("resolution", resolution)
    f_clock = as_number("f_clock", f_clock, positive=True)
    f_data = as_number("f_data", f_data, positive=True)
    return math.exp(resolution / tau) / (t0 * f_clock * f_data)


def fleet_years(mtbf, parts):
    """MTBF of a fleet of parts, in years."""
    mtbf = as_number("mtbf", mtbf, positive=True)
    parts = as_number("parts", parts, positive=True)
    return mtbf / parts / YEAR
