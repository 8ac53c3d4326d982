# ============================================================================
# test_measure_tone.py      Tests of the largest phase tone
# ============================================================================

import numpy as np
import pytest

from measure.tone import largest_tone_dbc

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
