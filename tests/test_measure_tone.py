# ============================================================================
# test_measure_tone.py      Tests of the largest phase tone
# ============================================================================

import numpy as np
import pytest

from measure.tone import largest_sampled_tone_dbc, largest_tone_dbc

F_REF = 50e6
F_LOW = F_REF / 64
F_HIGH = F_REF / 2


def modulated_edges(tones, fcw=18.0, cycles=136, start=0.71e-9):
    """Rising edges of a clock at fcw times F_REF with sinusoidal phase tones.

    tones holds (offset in Hz, sideband in dBc, phase) for each tone.
    """
    f0 = fcw * F_REF
    k = np.arange(int(cycles * fcw) + 1)
    t = k / f0
    for _ in range(20):
        phase = sum(2 * 10 ** (dbc / 20) * np.sin(2 * np.pi * f * t + theta) for f, dbc, theta in tones)
        t = (k - phase / (2 * np.pi)) / f0
    return start + t


# ----------------------------------------------------------------------------
# Known tones
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [1.3e6, 5.0e6, 7.1e6, 20.3e6])
@pytest.mark.parametrize("dbc", [-33.0, -45.0])
def test_known_tone(offset, dbc):
    level, found = largest_tone_dbc(modulated_edges([(offset, dbc, 0.4)]), F_LOW, F_HIGH)

    assert level == pytest.approx(dbc, abs=0.3)
    assert found == pytest.approx(offset, rel=0.02)


def test_factor_of_two_in_deviation_is_seen():
    weak, _ = largest_tone_dbc(modulated_edges([(5e6, -46.0, 0.0)]), F_LOW, F_HIGH)
    strong, _ = largest_tone_dbc(modulated_edges([(5e6, -40.0, 0.0)]), F_LOW, F_HIGH)

    assert strong - weak == pytest.approx(6.0, abs=0.3)


# ----------------------------------------------------------------------------
# Worst pick, both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tones, expected", [
    ([(2.0e6, -38.0, 0.0), (9.0e6, -50.0, 1.0)], (-38.0, 2.0e6)),
    ([(2.0e6, -50.0, 0.0), (9.0e6, -38.0, 1.0)], (-38.0, 9.0e6)),
])
def test_larger_of_two_tones(tones, expected):
    level, found = largest_tone_dbc(modulated_edges(tones), F_LOW, F_HIGH)

    assert level == pytest.approx(expected[0], abs=0.3)
    assert found == pytest.approx(expected[1], rel=0.02)


def test_tone_outside_band_is_not_picked():
    level, _ = largest_tone_dbc(modulated_edges([(F_REF, -30.0, 0.0), (4e6, -55.0, 0.0)]), F_LOW, F_HIGH)

    assert level == pytest.approx(-55.0, abs=0.5)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_window_too_short_for_low_offset_fails():
    with pytest.raises(ValueError, match="two periods"):
        largest_tone_dbc(modulated_edges([(5e6, -40.0, 0.0)], cycles=100), F_LOW, F_HIGH)


def test_garbled_edges_fail():
    edges = modulated_edges([(5e6, -40.0, 0.0)])
    edges[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        largest_tone_dbc(edges, F_LOW, F_HIGH)
    with pytest.raises(ValueError, match="increasing"):
        largest_tone_dbc(modulated_edges([(5e6, -40.0, 0.0)])[::-1], F_LOW, F_HIGH)


def test_perfect_clock_has_no_tone():
    with pytest.raises(ValueError, match="no phase modulation"):
        largest_tone_dbc(np.arange(2305) / 900e6, F_LOW, F_HIGH)


def test_band_above_half_edge_rate_fails():
    with pytest.raises(ValueError, match="half the edge rate"):
        largest_tone_dbc(modulated_edges([(5e6, -40.0, 0.0)]), F_LOW, 500e6)


# ----------------------------------------------------------------------------
# Phase sampled at the reference rate
# ----------------------------------------------------------------------------

SAMPLES = 32768
F_FLOOR = 10e3


def sampled_phase(tones, count=SAMPLES, drift=3.1e-4, offset=0.27):
    """Phase in cycles at each reference edge, with tones of (Hz, dBc, phase).

    A sideband of s dBc is a sine of peak 2 * 10^(s/20) rad. The drift (a
    frequency offset in cycles a sample) and the offset must both be removed.
    """
    n = np.arange(count)
    phase = offset + drift * n
    for offset_hz, dbc, theta in tones:
        phase = phase + 2 * 10 ** (dbc / 20) * np.sin(2 * np.pi * offset_hz * n / F_REF + theta) / (2 * np.pi)
    return phase


@pytest.mark.parametrize("offset, dbc", [(16.9e3, -27.4), (283e3, -40.0), (4.5e6, -50.0), (11.3e3, -24.3)])
def test_known_sampled_tone(offset, dbc):
    level, found = largest_sampled_tone_dbc(sampled_phase([(offset, dbc, 0.7)]), F_REF, F_FLOOR)

    assert level == pytest.approx(dbc, abs=0.1)
    assert found == pytest.approx(offset, abs=200)


def test_sawtooth_one_step_high_reads_its_fundamental():
    # A sawtooth of peak-to-peak p cycles has a fundamental of peak p / pi
    # cycles, which stands at 20 log10(p) dBc.
    step = 47.9e-12 * 900e6
    period = 2950
    n = np.arange(SAMPLES)
    phase = step * ((n % period) / period - 0.5)
    level, found = largest_sampled_tone_dbc(phase, F_REF, F_FLOOR)

    assert level == pytest.approx(20 * np.log10(step), abs=0.1)
    assert found == pytest.approx(F_REF / period, abs=200)


@pytest.mark.parametrize("below", [5e3, 8e3])
def test_tone_below_floor_is_not_picked(below):
    phase = sampled_phase([(below, -20.0, 0.3), (300e3, -45.0, 1.1)])
    level, found = largest_sampled_tone_dbc(phase, F_REF, F_FLOOR)

    assert level == pytest.approx(-45.0, abs=0.1)
    assert found == pytest.approx(300e3, abs=200)


def test_upper_bound_leaves_out_a_larger_tone():
    phase = sampled_phase([(2e6, -30.0, 0.0), (40e3, -50.0, 0.5)])
    level, found = largest_sampled_tone_dbc(phase, F_REF, F_FLOOR, 100e3)

    assert level == pytest.approx(-50.0, abs=0.1)
    assert found == pytest.approx(40e3, abs=200)


def test_short_record_fails():
    with pytest.raises(ValueError, match="periods of f_low"):
        largest_sampled_tone_dbc(sampled_phase([(16.9e3, -27.4, 0.0)], count=16384), F_REF, F_FLOOR)


def test_garbled_record_fails():
    phase = sampled_phase([(16.9e3, -27.4, 0.0)])
    phase[1000] = np.inf
    with pytest.raises(ValueError, match="non-finite"):
        largest_sampled_tone_dbc(phase, F_REF, F_FLOOR)
    with pytest.raises(ValueError, match="one-dimensional"):
        largest_sampled_tone_dbc(np.zeros((2, SAMPLES)), F_REF, F_FLOOR)
    with pytest.raises(ValueError, match="not numeric"):
        largest_sampled_tone_dbc(["0.1"] * SAMPLES, F_REF, F_FLOOR)


def test_held_phase_has_no_tone():
    with pytest.raises(ValueError, match="no modulation"):
        largest_sampled_tone_dbc(sampled_phase([]), F_REF, F_FLOOR)


def test_band_above_half_sample_rate_fails():
    with pytest.raises(ValueError, match="half the sample rate"):
        largest_sampled_tone_dbc(sampled_phase([(16.9e3, -27.4, 0.0)]), F_REF, F_FLOOR, 30e6)
