# ============================================================================
# test_measure_frequency.py      Tests of the frequency and phase error
# ============================================================================

import numpy as np
import pytest

from measure.frequency import frequency_error_ppm, phase_error_cycles

F_REF = 50e6


def clock_edges(frequency, count, start=0.37e-9, jitter=0.0, seed=1):
    rng = np.random.default_rng(seed)
    return start + np.arange(count) / frequency + jitter * rng.standard_normal(count)


# ----------------------------------------------------------------------------
# Frequency error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ppm", [+12.5, -12.5, +250.0])
def test_frequency_error_known(ppm):
    f_target = 18.0 * F_REF
    edges = clock_edges(f_target * (1 + ppm * 1e-6), 541, jitter=0.1e-12)

    f, error = frequency_error_ppm(edges, f_target)

    assert error == pytest.approx(ppm, abs=0.1)
    assert f == pytest.approx(f_target * (1 + ppm * 1e-6), rel=1e-7)


def test_fit_weighs_a_late_last_edge_lightly():
    f_target = 900e6
    edges = clock_edges(f_target, 541)
    edges[-1] += 5e-12

    _, error = frequency_error_ppm(edges, f_target)

    assert 0 > error > -0.2


@pytest.mark.parametrize(
    "edges, f_target, message",
    [
        (None, 900e6, "edges is missing"),
        ([], 900e6, "edges has 0 samples"),
        ([0.0, 1e-9], 900e6, "needs at least 3"),
        ([0.0, 2e-9, 1e-9], 900e6, "not strictly increasing"),
        ([0.0, 1e-9, 1e-9], 900e6, "not strictly increasing"),
        ([0.0, np.inf, 2e-9], 900e6, "non-finite"),
        ([0.0, 1e-9, 2e-9], 0.0, "f_target must be positive"),
        ([0.0, 1e-9, 2e-9], None, "f_target is missing"),
    ],
)
def test_frequency_bad_input_fails(edges, f_target, message):
    with pytest.raises(ValueError, match=message):
        frequency_error_ppm(edges, f_target)


# ----------------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------------

def test_phase_error_of_a_fast_output_grows():
    ref = clock_edges(F_REF, 31, start=2e-9)
    out = clock_edges(18.06 * F_REF, 600)

    error = phase_error_cycles(out, ref, 18.0)

    assert error[0] == 0
    assert np.allclose(error, 0.06 * np.arange(31), rtol=0, atol=1e-9)


def test_phase_error_of_a_slow_output_falls():
    ref = clock_edges(F_REF, 31, start=2e-9)
    out = clock_edges(17.97 * F_REF, 600)

    error = phase_error_cycles(out, ref, 18.0)

    assert np.allclose(error, -0.03 * np.arange(31), rtol=0, atol=1e-9)


def test_phase_error_follows_an_fcw_step():
    ref = clock_edges(F_REF, 21, start=2e-9)
    out = clock_edges(18.0 * F_REF, 420)
    fcw = np.r_[np.full(10, 18.0), np.full(10, 18.06)]

    error = phase_error_cycles(out, ref, fcw)

    expected = np.r_[np.zeros(11), -0.06 * np.arange(1, 11)]
    assert np.allclose(error, expected, rtol=0, atol=1e-9)


def test_phase_error_interpolates_between_output_edges():
    period = 1 / (18.0 * F_REF)
    out = 1e-9 + np.arange(400) * period
    offsets = np.array([0.0, 0.25, -0.1, 0.4])
    ref = 1e-9 + np.arange(1, 5) / F_REF + offsets * period

    error = phase_error_cycles(out, ref, 18.0)

    assert np.allclose(error, offsets - offsets[0], rtol=0, atol=1e-9)


OUT = np.arange(100) * 1e-9
REF = np.array([10e-9, 30e-9, 50e-9])


@pytest.mark.parametrize(
    "out, ref, fcw, message",
    [
        (OUT, REF + 60e-9, 18.0, "outside the output edges"),
        (OUT + 15e-9, REF, 18.0, "outside the output edges"),
        (OUT, REF[[0, 2, 1]], 18.0, "ref_edges is not strictly increasing"),
        (OUT, REF, [18.0], "1 values for 2 reference intervals"),
        (OUT, REF, [18.0, -18.0], "fcw must be positive"),
        (OUT, REF, None, "fcw is missing"),
        (OUT, REF, "18", "fcw is not a number"),
        ([], REF, 18.0, "out_edges has 0 samples"),
        (OUT, REF[:1], 18.0, "ref_edges has 1 samples"),
    ],
)
def test_phase_bad_input_fails(out, ref, fcw, message):
    with pytest.raises(ValueError, match=message):
        phase_error_cycles(out, ref, fcw)
