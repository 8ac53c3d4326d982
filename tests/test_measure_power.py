# ============================================================================
# test_measure_power.py      Tests of the average supply power
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure.power import average_power_mw
from measure.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ngspice_resistor_loads():
    wave = read_wrdata(CASES / "measure_supplies_named.txt")
    currents = {"vdd": wave["i(vdd)"], "vdda": wave["i(vdda)"]}

    total = average_power_mw(wave["time"], currents, {"vdd": 1.2, "vdda": 1.2}, 5e-9, 35e-9)
    vdd_only = average_power_mw(wave["time"], {"vdd": wave["i(vdd)"]}, {"vdd": 1.2}, 5e-9, 35e-9)

    assert total == pytest.approx(1.8, rel=1e-6)
    assert vdd_only == pytest.approx(1.2, rel=1e-6)


def test_ramp_averaged_over_window_ends_between_samples():
    t = np.linspace(0, 1e-6, 11)
    current = -10e-3 * t / 1e-6

    power = average_power_mw(t, {"vdd": current}, {"vdd": 1.2}, 0.25e-6, 0.65e-6)

    assert power == pytest.approx(1.2 * 10 * 0.45, rel=1e-12)


def test_voltage_waveform_is_multiplied_sample_by_sample():
    t = np.linspace(0, 1e-6, 1001)
    volts = 1.2 + 0.1 * np.sin(2 * np.pi * t / 0.5e-6)
    current = -1e-3 * (1 + np.sin(2 * np.pi * t / 0.5e-6))

    power = average_power_mw(t, {"vddo": current}, {"vddo": volts}, 0, 1e-6)

    assert power == pytest.approx(1.2 + 0.05, rel=1e-4)


def test_pulse_current_uses_the_trapezoid_rule():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    current = np.array([0.0, 0.0, -4e-3, 0.0, 0.0])

    power = average_power_mw(t, {"vdd": current}, {"vdd": 1.0}, 0, 4e-9)

    assert power == pytest.approx(1.0, rel=1e-12)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_delivered_power_from_a_wrong_sign_fails():
    t = np.linspace(0, 1e-6, 11)

    with pytest.raises(ValueError, match="wrong sign"):
        average_power_mw(t, {"vdd": np.full(11, 1e-3)}, {"vdd": 1.2}, 0, 1e-6)


T = np.linspace(0, 1e-6, 11)
I = np.full(11, -1e-3)


@pytest.mark.parametrize(
    "t, currents, volts, t_start, t_stop, message",
    [
        (None, {"vdd": I}, {"vdd": 1.2}, 0, 1e-6, "t is missing"),
        (T[::-1], {"vdd": I}, {"vdd": 1.2}, 0, 1e-6, "t is not strictly increasing"),
        (T, {"vdd": I}, {"vdda": 1.2}, 0, 1e-6, "supplies differ"),
        (T, {}, {}, 0, 1e-6, "at least one supply"),
        (T, [I], {"vdd": 1.2}, 0, 1e-6, "must map supply names"),
        (T, {"vdd": I[:5]}, {"vdd": 1.2}, 0, 1e-6, "current of vdd has 5 samples"),
        (T, {"vdd": I}, {"vdd": np.full(5, 1.2)}, 0, 1e-6, "voltage of vdd has 5 samples"),
        (T, {"vdd": I}, {"vdd": None}, 0, 1e-6, "voltage of vdd is missing"),
        (T, {"vdd": I}, {"vdd": "1.2"}, 0, 1e-6, "voltage of vdd is not a number"),
        (T, {"vdd": np.r_[I[:10], np.nan]}, {"vdd": 1.2}, 0, 1e-6, "non-finite"),
        (T, {"vdd": I}, {"vdd": 1.2}, 0.5e-6, 0.5e-6, "must be non-empty"),
        (T, {"vdd": I}, {"vdd": 1.2}, 0.6e-6, 0.4e-6, "must be non-empty"),
        (T, {"vdd": I}, {"vdd": 1.2}, 0, 2e-6, "lie within the samples"),
        (T, {"vdd": I}, {"vdd": 1.2}, None, 1e-6, "t_start is missing"),
    ],
)
def test_bad_input_fails(t, currents, volts, t_start, t_stop, message):
    with pytest.raises(ValueError, match=message):
        average_power_mw(t, currents, volts, t_start, t_stop)
