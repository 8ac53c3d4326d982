# ============================================================================
# test_measure_agreement.py      Tests of model against transistor agreement
# ============================================================================

import numpy as np
import pytest

from measure.agreement import agreement_pct

CYCLES = np.arange(30)


def step_response(peak, undershoot, final=0.0):
    """Phase error that rises to peak, swings to undershoot and settles at final."""
    rise = peak * np.sin(np.pi * CYCLES / 10) * (CYCLES < 10)
    swing = undershoot * np.sin(np.pi * (CYCLES - 10) / 10) * ((CYCLES >= 10) & (CYCLES < 20))
    return final + rise + swing


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_constant_offset():
    model = step_response(0.2, -0.05)

    assert agreement_pct(model, model + 0.01) == pytest.approx(5.0, rel=1e-12)
    assert agreement_pct(model, model - 0.01) == pytest.approx(5.0, rel=1e-12)


def test_identical_trajectories_agree_fully():
    model = step_response(0.2, -0.05)

    assert agreement_pct(model, model.copy()) == 0.0


def test_peak_is_taken_from_the_final_value():
    model = step_response(0.2, -0.05, final=0.3)

    assert agreement_pct(model, model + 0.01) == pytest.approx(5.0, rel=1e-12)


def test_scaled_response():
    model = step_response(0.2, -0.05)
    transistor = 1.2 * model
    expected = 100 * 0.2 * np.sqrt(np.mean(model**2)) / 0.2

    assert agreement_pct(model, transistor) == pytest.approx(expected, rel=1e-12)


# ----------------------------------------------------------------------------
# Peak of either sign, in both orders
# ----------------------------------------------------------------------------

def test_positive_peak_larger_than_undershoot():
    model = step_response(0.2, -0.1)

    assert agreement_pct(model, model + 0.01) == pytest.approx(5.0, rel=1e-12)


def test_negative_peak_larger_than_overshoot():
    model = step_response(-0.2, 0.1)

    assert agreement_pct(model, model + 0.01) == pytest.approx(5.0, rel=1e-12)


def test_late_peak_larger_than_early_one():
    model = step_response(0.1, -0.2)

    assert agreement_pct(model, model + 0.01) == pytest.approx(5.0, rel=1e-12)


def test_model_is_the_reference():
    model = step_response(0.2, -0.05)
    transistor = step_response(0.1, -0.05)
    rms = np.sqrt(np.mean((model - transistor) ** 2))

    assert agreement_pct(model, transistor) == pytest.approx(100 * rms / 0.2, rel=1e-12)
    assert agreement_pct(transistor, model) == pytest.approx(100 * rms / 0.1, rel=1e-12)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(
    "model, transistor, message",
    [
        (None, [0.1, 0.2, 0.0], "model_phase is missing"),
        ([0.1, 0.2, 0.0], None, "transistor_phase is missing"),
        ([], [], "model_phase has 0 samples"),
        ([0.1, 0.0], [0.1, 0.0], "needs at least 3"),
        ([0.1, 0.2, 0.0, 0.0], [0.1, 0.2, 0.0], "differ in length"),
        ([0.1, np.nan, 0.0], [0.1, 0.2, 0.0], "model_phase has a non-finite value"),
        ([0.1, 0.2, 0.0], ["a", "b", "c"], "transistor_phase is not numeric"),
        ([0.3, 0.3, 0.3], [0.1, 0.2, 0.0], "model_phase is flat"),
    ],
)
def test_bad_input_fails(model, transistor, message):
    with pytest.raises(ValueError, match=message):
        agreement_pct(model, transistor)
