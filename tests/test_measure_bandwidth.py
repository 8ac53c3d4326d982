# ============================================================================
# test_measure_bandwidth.py      Tests of the bandwidth and peaking fit
# ============================================================================

import numpy as np
import pytest

from measure.bandwidth import loop_response, response_figures, step_fit, step_fit_search, transfer

F_REF = 50e6
NOMINAL = (0.149, 0.00245)


def step_response(gains, step=0.06, step_index=20, cycles=200, noise=0.02, offset=0.31):
    """Output phase after an FCW step, with a deterministic quantisation-like noise."""
    n = np.arange(cycles)
    reference = np.where(n >= step_index, n - step_index + 1, 0).astype(float)
    phase = loop_response(gains, reference) * step + offset
    return phase + np.random.default_rng(7).uniform(-noise, noise, cycles)


def grid_figures(gains):
    frequency = np.linspace(1e3, F_REF / 2, 200000)
    return response_figures(frequency, 20 * np.log10(np.abs(transfer(gains, frequency, F_REF))))

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------


def test_nominal_loop_matches_plan():
    corner, peaking = grid_figures(NOMINAL)

    assert corner == pytest.approx(2.0e6, rel=0.02)
    assert peaking == pytest.approx(0.77, abs=0.05)


@pytest.mark.parametrize("scale", [0.8, 1.0, 1.25])
def test_fit_recovers_known_loop(scale):
    gains = (NOMINAL[0] * scale, NOMINAL[1] * scale)
    corner, peaking = grid_figures(gains)

    fitted = step_fit(step_response(gains), 20, 0.06, F_REF)

    assert fitted["bandwidth_hz"] == pytest.approx(corner, rel=0.03)
    assert fitted["peaking_db"] == pytest.approx(peaking, abs=0.1)


def test_factor_of_two_in_gain_is_seen():
    nominal = step_fit(step_response(NOMINAL), 20, 0.06, F_REF)
    doubled = step_fit(step_response((2 * NOMINAL[0], 2 * NOMINAL[1])), 20, 0.06, F_REF)

    assert doubled["alpha"] == pytest.approx(2 * nominal["alpha"], rel=0.05)
    assert doubled["bandwidth_hz"] > 1.5 * nominal["bandwidth_hz"]


def test_negative_step_gives_same_figures():
    up = step_fit(step_response(NOMINAL, step=0.06), 20, 0.06, F_REF)
    down = step_fit(step_response(NOMINAL, step=-0.06), 20, -0.06, F_REF)

    assert down["bandwidth_hz"] == pytest.approx(up["bandwidth_hz"], rel=0.03)


def test_step_a_cycle_late_is_worse_than_on_time():
    phase = step_response(NOMINAL, noise=0.0)
    on_time = step_fit(phase, 20, 0.06, F_REF)
    late = step_fit(phase, 21, 0.06, F_REF)

    assert late["residual"] > 5 * on_time["residual"]

# ----------------------------------------------------------------------------
# Broken loops
# ----------------------------------------------------------------------------


def test_open_loop_reads_far_below_the_limit():
    phase = 0.31 + np.random.default_rng(3).uniform(-0.02, 0.02, 200)
    fitted = step_fit(phase, 20, 0.06, F_REF)

    assert fitted["bandwidth_hz"] < 0.2e6


def test_slow_loop_reads_far_below_the_limit():
    fitted = step_fit(step_response((0.02, 0.00005)), 20, 0.06, F_REF)

    assert fitted["bandwidth_hz"] < 0.5e6


def test_wrong_sign_fails():
    phase = 0.62 - step_response(NOMINAL, noise=0.005)
    with pytest.raises(ValueError, match="does not fit"):
        step_fit(phase, 20, 0.06, F_REF)


def test_wrong_sign_gives_large_residual_when_judged_by_caller():
    good = step_fit(step_response(NOMINAL, noise=0.005), 20, 0.06, F_REF, max_residual=None)
    bad = step_fit(0.62 - step_response(NOMINAL, noise=0.005), 20, 0.06, F_REF, max_residual=None)

    assert good["residual"] < 0.05
    assert bad["residual"] > 0.25

# ----------------------------------------------------------------------------
# Worst pick, both orders
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("first, second", [(1.2, 0.4), (0.4, 1.2)])
def test_peaking_is_the_larger_peak(first, second):
    frequency = np.linspace(0.1e6, 10e6, 1000)
    magnitude = first * np.exp(-((frequency - 1e6) / 0.2e6) ** 2) \
        + second * np.exp(-((frequency - 2e6) / 0.2e6) ** 2) \
        - 6 * np.clip((frequency - 3e6) / 1e6, 0, None)

    corner, peaking = response_figures(frequency, magnitude)

    assert peaking == pytest.approx(max(first, second), abs=0.01)
    assert corner == pytest.approx(3.5e6, rel=0.01)


@pytest.mark.parametrize("dip_first", [True, False])
def test_corner_is_first_fall_below_3db(dip_first):
    frequency = np.linspace(0.1e6, 10e6, 1000)
    early, late = (2e6, 6e6) if dip_first else (6e6, 2e6)
    magnitude = np.where(frequency < early, 0.0, -4.0)
    magnitude = np.where(frequency >= late, -10.0, magnitude)

    corner, _ = response_figures(frequency, magnitude)

    assert corner == pytest.approx(min(early, late), rel=0.01)

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------


def test_garbled_phase_fails():
    phase = step_response(NOMINAL)
    phase[50] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        step_fit(phase, 20, 0.06, F_REF)


def test_short_record_fails():
    with pytest.raises(ValueError, match="cycles after the step"):
        step_fit(step_response(NOMINAL)[:70], 20, 0.06, F_REF)


def test_step_index_outside_fails():
    with pytest.raises(ValueError, match="step_index"):
        step_fit(step_response(NOMINAL), 0, 0.06, F_REF)
    with pytest.raises(ValueError, match="step_index"):
        step_fit(step_response(NOMINAL), 2.5, 0.06, F_REF)


def test_zero_step_fails():
    with pytest.raises(ValueError, match="no step"):
        step_fit(step_response(NOMINAL), 20, 0.0, F_REF)


def test_response_that_never_falls_fails():
    frequency = np.linspace(0.1e6, 10e6, 100)
    with pytest.raises(ValueError, match="stays above"):
        response_figures(frequency, np.zeros(100))
    with pytest.raises(ValueError, match="increasing"):
        response_figures(frequency[::-1], np.linspace(0, -10, 100))


@pytest.mark.parametrize("candidates", [range(16, 25), range(24, 15, -1)])
def test_search_finds_the_step_in_either_order(candidates):
    fitted = step_fit_search(step_response(NOMINAL, step_index=21), candidates, 0.06, F_REF)

    assert fitted["step_index"] == 21
    assert fitted["bandwidth_hz"] == pytest.approx(grid_figures(NOMINAL)[0], rel=0.03)


def test_search_with_no_candidate_fails():
    with pytest.raises(ValueError, match="no candidate"):
        step_fit_search(step_response(NOMINAL), [], 0.06, F_REF)
