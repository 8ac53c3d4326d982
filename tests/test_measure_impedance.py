# ============================================================================
# test_measure_impedance.py      Resonance of a supply impedance sweep
# ============================================================================

import numpy as np
import pytest

from measure.impedance import resonance

BAND = (720e6, 960e6)


def tank(frequency, inductance, capacitance, resistance):
    omega = 2 * np.pi * frequency
    series = resistance + 1j * omega * inductance
    return np.abs(1 / (1 / series + 1j * omega * capacitance))


def test_undamped_tank_peaks_at_its_resonance_with_its_q():
    frequency = np.logspace(7, 10, 6001)
    found = resonance(frequency, tank(frequency, 1e-9, 50e-12, 0.2), BAND)
    f0 = 1 / (2 * np.pi * np.sqrt(1e-9 * 50e-12))
    assert found["peak_hz"] == pytest.approx(f0, rel=2e-3)
    # Q of 22.4, so the peak is Q squared times the series resistance
    assert found["peak_ohm"] == pytest.approx(0.2 * (np.sqrt(1e-9 / 50e-12) / 0.2) ** 2, rel=0.02)
    assert found["band_ohm"] == pytest.approx(tank(np.array([720e6]), 1e-9, 50e-12, 0.2)[0], rel=0.02)


def test_a_peak_at_the_end_of_the_sweep_is_refused():
    frequency = np.logspace(7, 10, 601)
    with pytest.raises(ValueError, match="end of the sweep"):
        resonance(frequency, frequency / 1e6, BAND)


def test_a_sweep_short_of_the_band_is_refused():
    frequency = np.logspace(7, 8.9, 601)
    with pytest.raises(ValueError, match="does not cover"):
        resonance(frequency, tank(frequency, 1e-9, 50e-12, 0.2), BAND)


def test_garbled_sweeps_are_refused():
    frequency = np.logspace(7, 10, 601)
    magnitude = tank(frequency, 1e-9, 50e-12, 0.2)
    magnitude[300] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        resonance(frequency, magnitude, BAND)
    with pytest.raises(ValueError, match="magnitudes for"):
        resonance(frequency, tank(frequency, 1e-9, 50e-12, 0.2)[:-1], BAND)
