# ============================================================================
# test_measure_metastability.py      Tests of the synchroniser fit and MTBF
# ============================================================================

import math

import numpy as np
import pytest

from measure.metastability import chain_resolution, fit_resolution, fleet_years, mtbf_seconds, read_records

TAU = 40e-12
T0  = 3e-8


def curve(tau=TAU, t0=T0, low=-16, high=-11, points=21):
    distances = np.logspace(low, high, points)
    return distances, tau * np.log(t0 / distances)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_known_curve():
    distances, delays = curve()
    tau, t0, points = fit_resolution(distances, delays, 1e-14, 1e-12)
    assert tau == pytest.approx(TAU, rel=1e-9)
    assert t0 == pytest.approx(T0, rel=1e-6)
    assert points == 9


def test_factor_of_two():
    distances, delays = curve(tau=2 * TAU)
    tau, t0, _ = fit_resolution(distances, delays, 1e-14, 1e-12)
    assert tau == pytest.approx(2 * TAU, rel=1e-9)
    assert t0 == pytest.approx(T0, rel=1e-6)
    distances, delays = curve(t0=2 * T0)
    _, t0, _ = fit_resolution(distances, delays, 1e-14, 1e-12)
    assert t0 == pytest.approx(2 * T0, rel=1e-6)


def test_order_of_points():
    distances, delays = curve()
    tau, t0, _ = fit_resolution(distances[::-1], delays[::-1], 1e-14, 1e-12)
    assert tau == pytest.approx(TAU, rel=1e-9)
    assert t0 == pytest.approx(T0, rel=1e-6)


def test_range_only():
    # Points outside the range follow another law and must be left out
    distances, delays = curve()
    delays = np.where(distances > 1e-12, delays + 100e-12, delays)
    delays = np.where(distances < 1e-14, delays - 100e-12, delays)
    tau, _, _ = fit_resolution(distances, delays, 1e-14, 1e-12)
    assert tau == pytest.approx(TAU, rel=1e-9)


def test_bent_curve_fails():
    # Slope of 30 ps below 1e-13 s and 60 ps above
    distances = np.logspace(-14, -12, 9)
    delays = np.where(distances < 1e-13,
                      30e-12 * np.log(1e-13 / distances),
                      60e-12 * np.log(1e-13 / distances)) + 500e-12
    with pytest.raises(ValueError, match="not exponential"):
        fit_resolution(distances, delays, 1e-14, 1e-12)


def test_rising_delay_fails():
    distances, delays = curve()
    with pytest.raises(ValueError, match="grows"):
        fit_resolution(distances, delays[::-1], 1e-14, 1e-12)


def test_garbled_input_fails():
    distances, delays = curve()
    with pytest.raises(ValueError):
        fit_resolution(distances, delays[:-1], 1e-14, 1e-12)
    with pytest.raises(ValueError):
        fit_resolution(distances, np.where(distances == distances[5], np.nan, delays), 1e-14, 1e-12)
    with pytest.raises(ValueError):
        fit_resolution(-distances, delays, 1e-14, 1e-12)
    with pytest.raises(ValueError):
        fit_resolution(None, delays, 1e-14, 1e-12)
    with pytest.raises(ValueError):
        fit_resolution(["a"] * distances.size, delays, 1e-14, 1e-12)
    with pytest.raises(ValueError, match="at least 4"):
        fit_resolution(distances, delays, 1e-20, 1e-19)
    with pytest.raises(ValueError, match="empty"):
        fit_resolution(distances, delays, 1e-12, 1e-14)
    with pytest.raises(ValueError, match="did not capture"):
        fit_resolution(distances, np.where(distances == distances[8], 0.0, delays), 1e-14, 1e-12)


# ----------------------------------------------------------------------------
# Chain and MTBF
# ----------------------------------------------------------------------------

def test_chain_resolution():
    # Two stages of period - decision, less tau ln(t0 / tau)
    period, decision = 1e-9, 100e-12
    expected = 2 * 900e-12 - TAU * math.log(T0 / TAU)
    assert chain_resolution(TAU, T0, period, decision) == pytest.approx(expected, rel=1e-12)

    # The same MTBF as tau exp(2 (T - d) / tau) / (t0^2 f f)
    f_clock, f_data = 1 / period, 100e6
    direct = TAU * math.exp(2 * 900e-12 / TAU) / (T0 ** 2 * f_clock * f_data)
    resolution = chain_resolution(TAU, T0, period, decision)
    assert mtbf_seconds(TAU, T0, resolution, f_clock, f_data) == pytest.approx(direct, rel=1e-9)


def test_later_decision_shortens():
    early = chain_resolution(TAU, T0, 1e-9, 50e-12)
    late = chain_resolution(TAU, T0, 1e-9, 150e-12)
    assert early - late == pytest.approx(200e-12, rel=1e-9)


def test_mtbf_known_value():
    # exp(1) / (1e-9 s * 1e9 Hz * 1 Hz) = e seconds
    assert mtbf_seconds(10e-12, 1e-9, 10e-12, 1e9, 1.0) == pytest.approx(math.e, rel=1e-12)
    # Twice the window halves the MTBF, twice tau changes it by exp
    assert mtbf_seconds(10e-12, 2e-9, 10e-12, 1e9, 1.0) == pytest.approx(math.e / 2, rel=1e-12)
    assert mtbf_seconds(20e-12, 1e-9, 10e-12, 1e9, 1.0) == pytest.approx(math.exp(0.5), rel=1e-12)


def test_fleet_years():
    year = 365.25 * 86400
    assert fleet_years(2e6 * year, 1e6) == pytest.approx(2.0, rel=1e-12)


def test_bad_numbers_fail():
    with pytest.raises(ValueError):
        chain_resolution(TAU, T0, 1e-9, 1.5e-9)
    with pytest.raises(ValueError):
        chain_resolution(-TAU, T0, 1e-9, 100e-12)
    with pytest.raises(ValueError):
        mtbf_seconds(TAU, 0.0, 1e-9, 1e9, 1e8)
    with pytest.raises(ValueError):
        mtbf_seconds(TAU, T0, float("nan"), 1e9, 1e8)
    with pytest.raises(ValueError):
        fleet_years(1.0, 0)


# ----------------------------------------------------------------------------
# Bench log
# ----------------------------------------------------------------------------

LOG = """run 46 pass 0 phase 2 lead 6.9751E-11 delay 7.84974E-10 edge 1 ckr 4.05561E-10
boundary 0 7.00725E-11 7.00728E-11 6.35783E-16 1.04167E-09 2.41494E-10
fit 0 1E-15 7.19399E-10 1
fit 0 1.77828E-15 6.93013E-10 1
boundary 1 6.45116E-11 6.45119E-11 6.35783E-16 1.04167E-09 2.40198E-10
fit 1 1E-15 8.47678E-10 1
fit 1 1E-11 0 0
"""


def test_log_records():
    boundaries, fits = read_records(LOG)
    assert sorted(boundaries) == [0, 1]
    assert boundaries[0]["decision"] == pytest.approx(7.00728e-11)
    assert boundaries[1]["period"] == pytest.approx(1.04167e-9)
    assert boundaries[1]["nominal"] == pytest.approx(2.40198e-10)
    assert fits[0] == [(1e-15, 7.19399e-10, True), (1.77828e-15, 6.93013e-10, True)]
    assert fits[1][1] == (1e-11, 0.0, False)


def test_garbled_log_fails():
    with pytest.raises(ValueError, match="line 3"):
        read_records(LOG.replace("fit 0 1E-15 7.19399E-10 1", "fit 0 1E-15 7.19399E-10"))
    with pytest.raises(ValueError, match="line 2"):
        read_records(LOG.replace("boundary 0 7.00725E-11", "boundary 0 7.00725E-11x"))
    with pytest.raises(ValueError, match="line 4"):
        read_records(LOG.replace("fit 0 1.77828E-15", "fit 0 nan"))
    with pytest.raises(ValueError, match="repeats"):
        read_records(LOG.replace("boundary 1", "boundary 0"))
