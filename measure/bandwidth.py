# ============================================================================
# bandwidth.py      Closed-loop bandwidth and peaking from an FCW step
# ============================================================================

import numpy as np
from scipy.optimize import least_squares

from measure.checks import as_number, as_samples

MIN_CYCLES_AFTER = 60
GRID_POINTS = 20000
LATENCY_HALVES = (2, 3)      # code update 1.5 cycles after its sample: half a cycle each of z^-2 and z^-3
MAX_RESIDUAL = 0.25          # of the largest phase error, above which the response is no type-II loop


def loop_response(gains, reference, start=0.0):
    """Output phase of the type-II loop at each reference edge, in cycles.

    reference is the reference phase less its value before the step. The
    code is alpha e + rho sum(e) and moves the phase by half of itself in
    each of the second and third cycles after its sample.
    """
    alpha, rho = gains
    output = np.full(reference.size, float(start))
    codes = np.zeros(reference.size)
    integral = 0.0
    for n in range(reference.size - 1):
        error = reference[n] - output[n]
        integral += rho * error
        codes[n] = alpha * error + integral
        moved = sum(0.5 * codes[n + 1 - delay] for delay in LATENCY_HALVES if n + 1 - delay >= 0)
        output[n + 1] = output[n] + moved
    return output


def transfer(gains, frequency, f_ref):
    """Closed-loop phase transfer of loop_response at frequency."""
    alpha, rho = gains
    z = np.exp(2j * np.pi * np.asarray(frequency) / f_ref)
    delay = sum(0.5 * z ** -delay for delay in LATENCY_HALVES)
    loop = (alpha + rho / (1 - z ** -1)) * delay / (1 - z ** -1)
    return loop / (1 + loop)


def response_figures(frequency, magnitude_db):
    """The -3 dB frequency (first fall below -3 dB) and the peaking, in dB."""
    frequency = as_samples("frequency", frequency, min_length=3)
    magnitude_db = as_samples("magnitude_db", magnitude_db, min_length=3)
    if frequency.size != magnitude_db.size:
        raise ValueError(f"frequency and magnitude_db differ in length ({frequency.size} and {magnitude_db.size})")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not strictly increasing")
    below = np.flatnonzero(magnitude_db < -3)
    if below.size == 0:
        raise ValueError(f"the response stays above -3 dB up to {frequency[-1]:.6g} Hz")
    k = below[0]
    if k == 0:
        raise ValueError(f"the response is below -3 dB already at {frequency[0]:.6g} Hz")
    # Linear between the grid points either side
    share = (magnitude_db[k - 1] + 3) / (magnitude_db[k - 1] - magnitude_db[k])
    corner = frequency[k - 1] + share * (frequency[k] - frequency[k - 1])
    return float(corner), float(max(0.0, np.max(magnitude_db)))


def step_fit(phase, step_index, fcw_step, f_ref, max_residual=MAX_RESIDUAL):
    """Bandwidth (Hz), peaking (dB) and gains fitted to a phase step response.

    phase is the output phase less the old FCW times the reference phase, in
    cycles, at each reference edge. step_index is the first edge at which the
    reference phase has moved by fcw_step, the change of FCW. The gains of a
    type-II loop with the logic's 1.5-cycle latency are fitted to the whole
    record, and the figures are those of the fitted closed-loop transfer.
    A residual above max_residual of the largest phase error raises, unless
    max_residual is None, when the caller judges the returned residual.
    """
    phase = as_samples("phase", phase, min_length=MIN_CYCLES_AFTER + 2)
    fcw_step = as_number("fcw_step", fcw_step)
    f_ref = as_number("f_ref", f_ref, positive=True)
    if fcw_step == 0:
        raise ValueError("fcw_step is zero, so there is no step to fit")
    if isinstance(step_index, bool) or int(step_index) != step_index:
        raise ValueError(f"step_index is not an integer ({step_index!r})")
    step_index = int(step_index)
    if not 1 <= step_index <= phase.size - MIN_CYCLES_AFTER:
        raise ValueError(f"step_index {step_index} leaves under {MIN_CYCLES_AFTER} cycles after the step "
                         f"or none before it in {phase.size} samples")

    # Excess phases in units of the step
    before = np.mean(phase[:step_index])
    output = (phase - before) / fcw_step
    n = np.arange(phase.size)
    reference = np.where(n >= step_index, n - step_index + 1, 0).astype(float)

    def residual(log_gains):
        return loop_response(np.exp(log_gains), reference) - output

    starts = [np.log([0.15, 0.0025]), np.log([0.05, 0.0005]), np.log([0.5, 0.02])]
    bounds = (np.log([1e-4, 1e-7]), np.log([2.0, 0.5]))
    fits = [least_squares(residual, start, bounds=bounds) for start in starts]
    best = min(fits, key=lambda fit: fit.cost)
    gains = np.exp(best.x)

    # Fit quality against the largest phase error of the record
    error = reference - output
    rms = np.sqrt(np.mean(best.fun ** 2))
    largest = np.max(np.abs(error[step_index:]))
    if max_residual is not None and rms > max_residual * largest:
        raise ValueError(f"the step response does not fit a type-II loop: residual {rms:.3g} "
                         f"against a largest error of {largest:.3g} steps")

    frequency = np.linspace(f_ref / GRID_POINTS, f_ref / 2, GRID_POINTS)
    magnitude = 20 * np.log10(np.abs(transfer(gains, frequency, f_ref)))
    corner, peaking = response_figures(frequency, magnitude)
    return {"bandwidth_hz": corner, "peaking_db": peaking, "alpha": float(gains[0]), "rho": float(gains[1]),
            "residual": float(rms / largest)}


def step_fit_search(phase, candidates, fcw_step, f_ref, max_residual=MAX_RESIDUAL):
    """step_fit at the candidate step index that fits best, with that index.

    The logic takes an FCW write a few cycles after the host's write, so the
    bench gives the cycles where the step can be and the residual picks one.
    """
    candidates = [int(index) for index in candidates]
    if not candidates:
        raise ValueError("no candidate step index")
    fits = {}
    for index in candidates:
        try:
            fits[index] = step_fit(phase, index, fcw_step, f_ref, max_residual)
        except ValueError as error:
            if "does not fit" not in str(error):
                raise
    if not fits:
        raise ValueError(f"the step response fits a type-II loop at none of the steps {candidates}")
    best = min(fits, key=lambda index: fits[index]["residual"])
    return dict(fits[best], step_index=best)
