# ============================================================================
# test_measure_histogram.py      Tests of the TDC code-density figures
# ============================================================================

import numpy as np
import pytest

from measure.histogram import ckv_levels, code_widths, dnl_inl, edge_codes, tdc_linearity, worst

PERIOD   = 1.0
STEP     = 1 / 24
RAMP     = STEP / 8
SAMPLERS = 40


def ramp_bits(rise_delays, fall_delays, duty=0.5, conversions=None, start=0.3 * RAMP):
    """Sampler bits of an ideal TDC whose tap k sees ckv edges after the given delays."""
    rise_delays = np.asarray(rise_delays, dtype=float)
    fall_delays = np.asarray(fall_delays, dtype=float)
    if conversions is None:
        conversions = int(np.ceil((PERIOD + 2 * STEP) / RAMP)) + 2
    instants = start + RAMP * np.arange(conversions)[:, None]
    since_rise = (instants - rise_delays) % PERIOD
    since_fall = (instants - duty * PERIOD - fall_delays) % PERIOD
    level = (since_rise < since_fall).astype(int)
    even = (np.arange(rise_delays.size) % 2) == 0
    return np.where(even, 1 - level, level)


def ideal_delays():
    return STEP * (1 + np.arange(SAMPLERS))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.5, 0.46, 0.55])
def test_ideal_ramp_gives_zero(duty):
    delays = ideal_delays()
    result = tdc_linearity(ramp_bits(delays, delays, duty))

    for kind in ("rise", "fall"):
        assert np.allclose(result[kind]["widths"], 8, rtol=0, atol=1e-12)
        assert np.allclose(result[kind]["dnl"], 0, rtol=0, atol=1e-12)
        assert np.allclose(result[kind]["inl"], 0, rtol=0, atol=1e-12)


def test_wide_code_and_its_neighbour():
    delays = ideal_delays()
    delays[11:] += STEP / 2
    delays[12:] -= STEP / 2
    result = tdc_linearity(ramp_bits(delays, delays))

    for kind in ("rise", "fall"):
        dnl, inl = result[kind]["dnl"], result[kind]["inl"]
        assert dnl[10] == pytest.approx(0.5, abs=1e-12)
        assert dnl[11] == pytest.approx(-0.5, abs=1e-12)
        assert np.allclose(np.delete(dnl, [10, 11]), 0, rtol=0, atol=1e-12)
        assert inl[10] == pytest.approx(0.5, abs=1e-12)
        assert np.allclose(np.delete(inl, 10), 0, rtol=0, atol=1e-12)


def test_edge_kinds_are_kept_apart():
    rise = ideal_delays()
    fall = ideal_delays()
    rise[6:] += STEP / 4
    result = tdc_linearity(ramp_bits(rise, fall))

    assert result["rise"]["widths"][5] == pytest.approx(10, abs=1e-12)
    assert np.allclose(result["fall"]["dnl"], 0, rtol=0, atol=1e-12)


def test_alternate_steps_show_in_each_kind():
    """Long and short steps by turns, in opposite order for the two kinds."""
    swing = STEP / 4 * (np.arange(SAMPLERS) % 2)
    result = tdc_linearity(ramp_bits(ideal_delays() + swing, ideal_delays() - swing))

    code = np.arange(SAMPLERS - 1)
    assert np.array_equal(result["rise"]["widths"], np.where(code % 2, 6.0, 10.0))
    assert np.array_equal(result["fall"]["widths"], np.where(code % 2, 10.0, 6.0))
    for kind in ("rise", "fall"):
        mean = result[kind]["widths"].mean()
        long, short = 10 / mean - 1, 6 / mean - 1
        expected = long if abs(long) > abs(short) else short
        assert worst(result[kind]["dnl"]) == pytest.approx(expected, abs=1e-12)
        assert abs(expected) > 0.24


def test_end_point_inl_of_a_bow():
    widths = np.array([6.0, 8.0, 10.0, 8.0])
    dnl, inl = dnl_inl(widths)

    assert np.allclose(dnl, [-0.25, 0, 0.25, 0], rtol=0, atol=1e-12)
    assert np.allclose(inl, [-0.25, -0.25, 0, 0], rtol=0, atol=1e-12)


def test_missing_code_reads_minus_one():
    delays = ideal_delays()
    delays[21:] -= STEP
    delays[22:] += STEP
    result = tdc_linearity(ramp_bits(delays, delays))

    for kind in ("rise", "fall"):
        assert result[kind]["widths"][20] == 0
        assert result[kind]["dnl"][20] == pytest.approx(-1, abs=1e-12)
        assert result[kind]["dnl"][21] == pytest.approx(1, abs=1e-12)


def test_polarity_of_the_bits():
    """Sampler 0 reads tap 0, one inversion after ckv, so q0 high is ckv low."""
    levels = ckv_levels([[1, 1, 1, 0]])

    assert levels.tolist() == [[0, 1, 0, 0]]
    assert edge_codes(levels, "rise").tolist() == [[False, True, False]]
    assert edge_codes(levels, "fall").tolist() == [[True, False, False]]


# ----------------------------------------------------------------------------
# Worst of either sign
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.4], -0.4),
    ([-0.4, 0.3], -0.4),
    ([0.45, -0.2], 0.45),
    ([-0.2, 0.45], 0.45),
])
def test_worst_in_both_orders(values, expected):
    assert worst(values) == expected


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_short_ramp_fails():
    delays = ideal_delays()
    with pytest.raises(ValueError, match="not crossed"):
        tdc_linearity(ramp_bits(delays, delays, conversions=100))


def test_stuck_sampler_fails_the_row():
    bits = ramp_bits(ideal_delays(), ideal_delays())
    bits[:, 17] = 0

    with pytest.raises(ValueError, match="not crossed"):
        tdc_linearity(bits)


@pytest.mark.parametrize("bits", [
    [],
    [[]],
    [0, 1, 0, 1],
    [[0, 1, 2, 0]],
    [[0, 1, np.nan, 0]],
])
def test_garbled_bits_fail(bits):
    with pytest.raises(ValueError):
        ckv_levels(bits)


@pytest.mark.parametrize("widths", [[], [8.0], [8.0, np.nan], [8.0, -1.0], [0.0, 0.0]])
def test_garbled_widths_fail(widths):
    with pytest.raises(ValueError):
        dnl_inl(widths)


def test_empty_values_fail():
    with pytest.raises(ValueError):
        worst([])


def test_too_few_conversions_fail():
    with pytest.raises(ValueError):
        code_widths(np.zeros((2, 10), dtype=bool))
