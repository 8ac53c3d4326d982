# ============================================================================
# test_measure_edges.py      Tests of the threshold crossing times
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure.edges import edge_times
from measure.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"


def triangle(period, count, samples_per_period=7):
    """Triangle from 0 to 1.2 V, starting low, with no corner between samples that bracket 0.6 V."""
    t = np.arange(count * samples_per_period + 1) * period / samples_per_period + 0.013 * period
    phase = (t / period) % 1
    v = 1.2 * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)
    return t, v


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_triangle_crossings_are_exact():
    period = 1.1e-9
    t, v = triangle(period, 10)

    rises = edge_times(t, v, 0.6)
    falls = edge_times(t, v, 0.6, edge="fall")

    k = np.arange(10)
    assert np.allclose(rises, k * period + period / 4, rtol=0, atol=1e-18)
    assert np.allclose(falls, k * period + 3 * period / 4, rtol=0, atol=1e-18)


def test_ngspice_pulse_edges():
    wave = read_wrdata(CASES / "measure_supplies_named.txt")

    rises = edge_times(wave["time"], wave["v(clk)"], 0.6)
    falls = edge_times(wave["time"], wave["v(clk)"], 0.6, edge="fall")

    assert np.allclose(rises, [1.05e-9, 11.05e-9, 21.05e-9, 31.05e-9], rtol=0, atol=1e-15)
    assert np.allclose(falls, [6.05e-9, 16.05e-9, 26.05e-9, 36.05e-9], rtol=0, atol=1e-15)


def test_level_sets_the_time():
    period = 1.0e-9
    t, v = triangle(period, 4)

    low = edge_times(t, v, 0.2)
    high = edge_times(t, v, 1.0)

    assert np.allclose(high - low, period / 2 * 0.8 / 1.2, rtol=0, atol=1e-18)


# ----------------------------------------------------------------------------
# Hysteresis
# ----------------------------------------------------------------------------

def glitched_square():
    """Square wave with a 50 mV glitch across 0.6 V on every high and low level."""
    t = np.arange(0, 40e-9, 10e-12)
    phase = (t / 10e-9) % 1
    v = np.where((phase > 0.1) & (phase < 0.6), 1.2, 0.0)
    ramp_up = (phase >= 0.09) & (phase <= 0.11)
    v = np.where(ramp_up, 1.2 * (phase - 0.09) / 0.02, v)
    glitch_low = (phase > 0.8) & (phase < 0.81)
    v = np.where(glitch_low, 0.62, v)
    dip_high = (phase > 0.3) & (phase < 0.31)
    v = np.where(dip_high, 0.58, v)
    return t, v


def test_hysteresis_drops_glitches():
    t, v = glitched_square()

    plain = edge_times(t, v, 0.6)
    banded = edge_times(t, v, 0.6, hysteresis=0.2)

    assert plain.size == 12
    assert np.allclose(banded, np.arange(4) * 10e-9 + 1.0e-9, rtol=0, atol=1e-15)


def test_hysteresis_on_falling_edges():
    t, v = glitched_square()

    plain = edge_times(t, v, 0.6, edge="fall")
    banded = edge_times(t, v, 0.6, edge="fall", hysteresis=0.2)

    assert plain.size == 12
    assert banded.size == 4
    assert np.all(np.abs((banded % 10e-9) - 6.0e-9) < 0.02e-9)


def test_no_crossing_gives_no_edges():
    t = np.linspace(0, 1e-9, 11)

    assert edge_times(t, np.full(11, 0.1), 0.6).size == 0


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(
    "t, v, level, edge, hysteresis, message",
    [
        (None, [0, 1], 0.5, "rise", 0, "t is missing"),
        ([0, 1], None, 0.5, "rise", 0, "v is missing"),
        ([], [], 0.5, "rise", 0, "t has 0 samples"),
        ([0], [1], 0.5, "rise", 0, "t has 1 samples"),
        ([0, 1, 2], [0, 1], 0.5, "rise", 0, "differ in length"),
        ([0, 2, 1], [0, 1, 0], 0.5, "rise", 0, "t is not strictly increasing"),
        ([0, 1, 2], [0, np.nan, 1], 0.5, "rise", 0, "v has a non-finite value"),
        ([0, 1, 2], ["0", "1", "0"], 0.5, "rise", 0, "v is not numeric"),
        ([0, 1, 2], [0, 1, 0], None, "rise", 0, "level is missing"),
        ([0, 1, 2], [0, 1, 0], "half", "rise", 0, "level is not a number"),
        ([0, 1, 2], [0, 1, 0], 0.5, "rising", 0, "edge must be"),
        ([0, 1, 2], [0, 1, 0], 0.5, "rise", -0.1, "must not be negative"),
    ],
)
def test_bad_input_fails(t, v, level, edge, hysteresis, message):
    with pytest.raises(ValueError, match=message):
        edge_times(t, v, level, edge=edge, hysteresis=hysteresis)
