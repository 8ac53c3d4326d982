# ============================================================================
# test_measure_kick.py      Tests of the code-step kick and settling
# ============================================================================

import numpy as np
import pytest

from measure.kick import code_steps, step_response

PERIOD = 1.1e-9
STEP   = 40e-9


def clock(period_after, kick=0.0, transient=None, stop=100e-9):
    """Edge times of a clock whose period changes at STEP.

    The phase after the step is that of an ideal instant step plus kick
    cycles. transient(dt) adds a phase in cycles that dies out after the step.
    """
    phase_at_step = STEP / PERIOD
    edges = []
    n = 0
    while True:
        # Invert the phase by bisection, so the edges stay exact
        low, high = 0.0, stop * 2
        for _ in range(200):
            middle = 0.5 * (low + high)
            if _phase(middle, phase_at_step, period_after, kick, transient) < n:
                low = middle
            else:
                high = middle
        if high > stop:
            break
        edges.append(high)
        n += 1
    return np.array(edges)


def _phase(t, phase_at_step, period_after, kick, transient):
    if t < STEP:
        return t / PERIOD
    phase = phase_at_step + (t - STEP) / period_after + kick
    if transient is not None:
        phase += transient(t - STEP) - transient(0.0)
    return phase


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_instant_step_has_no_kick():
    edges = clock(1.09e-9)

    result = step_response(edges, STEP, 25e-9, 5e-9, 60e-9, 0.4e-12)

    assert result["kick_cycles"] == pytest.approx(0.0, abs=1e-9)
    assert result["period_before"] == pytest.approx(PERIOD, rel=1e-9)
    assert result["period_after"] == pytest.approx(1.09e-9, rel=1e-9)
    assert result["settle"] < 1.1e-9 + 1e-15


@pytest.mark.parametrize("kick", [0.46, -0.46, 0.23])
def test_kick_keeps_size_and_sign(kick):
    # A phase jump shortly after the step, seen from lines fitted later
    edges = clock(PERIOD, kick=0.0, transient=lambda dt: kick * (1 - np.exp(-dt / 2e-9)))

    result = step_response(edges, STEP, 25e-9, 20e-9, 60e-9, 0.4e-12)

    assert result["kick_cycles"] == pytest.approx(kick, abs=2e-4)


def test_kick_is_in_cycles_not_seconds():
    edges = clock(PERIOD, kick=0.1, transient=None)

    result = step_response(edges, STEP, 25e-9, 5e-9, 60e-9, 0.4e-12)

    assert result["kick_cycles"] == pytest.approx(0.1, abs=1e-6)


def test_settling_of_an_exponential_period():
    # Period 1.1 ns less 5 % at the step, relaxing with a 3 ns time constant
    tau, drop = 3e-9, 0.05
    edges = clock(PERIOD, transient=lambda dt: drop * tau / PERIOD * (1 - np.exp(-dt / tau)))
    lsb = 0.4e-12

    result = step_response(edges, STEP, 25e-9, 30e-9, 60e-9, lsb)

    # The period offset drop * PERIOD * exp(-dt / tau) falls below one LSB here
    expected = tau * np.log(drop * PERIOD / lsb)
    assert result["kick_cycles"] == pytest.approx(drop * tau / PERIOD, rel=1e-3)
    assert result["settle"] == pytest.approx(expected, abs=1.2 * PERIOD)


def test_code_steps_from_samples():
    t = np.arange(10) * 1e-9
    code = np.array([127, 127, 127, 128, 128, 128, 127, 127, 63, 63])

    times, before, after = code_steps(t, code)

    assert np.allclose(times, [2.5e-9, 5.5e-9, 7.5e-9], rtol=0, atol=1e-18)
    assert list(before) == [127, 128, 127]
    assert list(after) == [128, 127, 63]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_too_few_edges_before_the_step_fails():
    edges = clock(PERIOD)

    with pytest.raises(ValueError, match="edges before the step"):
        step_response(edges, 1e-9, 25e-9, 5e-9, 60e-9, 0.4e-12)


def test_skip_beyond_the_window_fails():
    edges = clock(PERIOD)

    with pytest.raises(ValueError, match="skip must lie"):
        step_response(edges, STEP, 25e-9, 70e-9, 60e-9, 0.4e-12)


def test_code_length_mismatch_fails():
    with pytest.raises(ValueError, match="differ in length"):
        code_steps([0, 1, 2], [1, 2])
