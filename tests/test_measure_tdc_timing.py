# ============================================================================
# test_measure_tdc_timing.py      Tests of the TDC timing figures
# ============================================================================

import numpy as np
import pytest

from measure.tdc_timing import (bin_edges, decided_bits, fit_aperture, level_crossings, predicted_bits,
                                sampler_offsets, timing_linearity, worst_of_kinds)

STEP   = 50e-12
SUPPLY = 1.2


def pair(t, crossing, slope):
    """Differential tap pair that crosses 0 V at crossing with the given slope, clipped at the rails."""
    return np.clip(slope * (t - crossing), -SUPPLY, SUPPLY)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [24e9, -24e9])
def test_crossing_of_an_offset_both_ways(slope):
    t = np.arange(0, 1e-9, 1e-12)
    crossing = 400.3e-12
    found, = level_crossings(t, pair(t, crossing, slope), 0.0, 0, 1e-9, 1)
    assert found == pytest.approx(crossing, abs=1e-15)

    # A positive offset is reached after zero on a rising pair and before it on a falling one
    found, = level_crossings(t, pair(t, crossing, slope), 0.048, 0, 1e-9, 1)
    assert found - crossing == pytest.approx(0.048 / slope, abs=1e-15)


def test_two_edges_in_order():
    t = np.arange(0, 2e-9, 1e-12)
    v = pair(t, 300.5e-12, 24e9) - pair(t, 1200.25e-12, 24e9) - SUPPLY
    found = level_crossings(t, v, 0.0, 0, 2e-9, 2)
    assert found == pytest.approx([300.5e-12, 1200.25e-12], abs=1e-15)


def test_crossing_outside_the_window_fails():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError, match="0 crossings"):
        level_crossings(t, pair(t, 600e-12, 24e9), 0.0, 0, 500e-12, 1)


def test_extra_crossing_fails():
    t = np.arange(0, 1e-9, 1e-12)
    v = pair(t, 300e-12, 24e9) - pair(t, 700e-12, 24e9) - SUPPLY / 2
    with pytest.raises(ValueError, match="2 crossings"):
        level_crossings(t, v, 0.0, 0, 1e-9, 1)


@pytest.mark.parametrize("t, v", [([0, 1e-12, 1e-12], [0, 1, 2]), ([0, 1e-12], [0, np.nan]), (None, [0, 1]),
                                  ([0, 1e-12, 2e-12], [0, 1])])
def test_garbled_waveform_fails(t, v):
    with pytest.raises(ValueError):
        level_crossings(t, v, 0.5, 0, 1, 1)


# ----------------------------------------------------------------------------
# Decided bits
# ----------------------------------------------------------------------------

def test_decided_levels_give_bits():
    levels = np.array([[0.02, 1.19, 0.29], [1.18, 0.0, 0.91]])
    assert decided_bits(levels, SUPPLY).tolist() == [[0, 1, 0], [1, 0, 1]]


@pytest.mark.parametrize("level", [0.31, 0.6, 0.89])
def test_undecided_bit_fails(level):
    levels = np.array([[0.02, 1.19, 0.0], [1.18, level, 1.2]])
    with pytest.raises(ValueError, match=r"1 bits within vdd/4.*\(1, 1\)"):
        decided_bits(levels, SUPPLY)


@pytest.mark.parametrize("levels", [[], [[0.0, np.nan]]])
def test_missing_levels_fail(levels):
    with pytest.raises(ValueError):
        decided_bits(levels, SUPPLY)


# ----------------------------------------------------------------------------
# Sampler offsets
# ----------------------------------------------------------------------------

def ramp_bits(inputs, offsets):
    return (inputs[:, None] > np.asarray(offsets)[None, :]).astype(int)


def test_offsets_from_a_ramp():
    inputs = np.linspace(-0.15, 0.15, 16)
    offsets = np.array([-0.031, 0.0, 0.052, 0.11])
    found = sampler_offsets(inputs, ramp_bits(inputs, offsets))
    assert np.all(np.abs(found - offsets) <= 0.01)
    # The signs stay, and a factor of 2 shows
    assert found[0] < 0 < found[2] < found[3]
    assert found[3] == pytest.approx(0.11, abs=0.01)


def test_offset_outside_the_ramp_fails():
    inputs = np.linspace(-0.15, 0.15, 16)
    with pytest.raises(ValueError, match="sampler 1 read 0 over the whole ramp"):
        sampler_offsets(inputs, ramp_bits(inputs, [0.0, 0.2]))


def test_sampler_that_turns_back_fails():
    inputs = np.linspace(-0.15, 0.15, 16)
    bits = ramp_bits(inputs, [0.0, 0.05])
    bits[12, 1] = 0
    with pytest.raises(ValueError, match="sampler 1 does not turn"):
        sampler_offsets(inputs, bits)


def test_inverted_sampler_fails():
    inputs = np.linspace(-0.15, 0.15, 16)
    bits = 1 - ramp_bits(inputs, [0.0])
    with pytest.raises(ValueError, match="does not turn from 0 to 1"):
        sampler_offsets(inputs, bits)


@pytest.mark.parametrize("inputs, bits", [([0.1, 0.0, 0.2], [[0], [0], [1]]), ([0.0, 0.1], [[0], [2]]),
                                          ([0.0, 0.1, 0.2], [[0], [1]])])
def test_garbled_ramp_fails(inputs, bits):
    with pytest.raises(ValueError):
        sampler_offsets(inputs, np.array(bits))


# ----------------------------------------------------------------------------
# Bins
# ----------------------------------------------------------------------------

def test_even_edges_give_zero():
    edges = STEP * np.arange(40) + 3e-12
    result = timing_linearity(edges)
    assert result["lsb"] == pytest.approx(STEP, rel=1e-12)
    assert np.allclose(result["dnl"], 0, atol=1e-12)
    assert np.allclose(result["inl"], 0, atol=1e-12)


def test_late_edge_makes_a_wide_bin_then_a_narrow_one():
    edges = STEP * np.arange(40)
    edges[11] += STEP / 4
    result = timing_linearity(edges)
    assert result["dnl"][10] == pytest.approx(0.25, abs=1e-9)
    assert result["dnl"][11] == pytest.approx(-0.25, abs=1e-9)
    assert result["inl"][10] == pytest.approx(0.25, abs=1e-9)
    assert result["inl"][11] == pytest.approx(0.0, abs=1e-9)
    assert np.allclose(np.delete(result["dnl"], [10, 11]), 0, atol=1e-9)


def test_swapped_edges_read_below_minus_one():
    edges = STEP * np.arange(40)
    edges[[20, 21]] = edges[[21, 20]]
    result = timing_linearity(edges)
    assert result["dnl"][20] == pytest.approx(-2.0, abs=1e-9)
    assert result["dnl"][19] == pytest.approx(1.0, abs=1e-9)


def test_edges_that_run_backwards_fail():
    with pytest.raises(ValueError, match="do not advance"):
        timing_linearity(-STEP * np.arange(40))


def test_clock_arrival_moves_the_edges_back():
    crossings = STEP * np.arange(20)
    arrivals = np.repeat([0.0, 6e-12], 10)
    edges = bin_edges(crossings, arrivals)
    result = timing_linearity(edges)
    # A later clock at the second leaf samples the chain later, so the edge
    # between the leaves comes earlier and that bin is narrower
    assert result["widths"][9] == pytest.approx(STEP - 6e-12, abs=1e-18)
    with pytest.raises(ValueError):
        bin_edges(crossings, arrivals[:-1])


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_worst_over_kinds_in_both_orders(order):
    small, large = {"dnl": np.array([0.1, -0.2])}, {"dnl": np.array([0.05, -0.31, 0.3])}
    result = dict(zip(order, (small, large)))
    value, kind, index = worst_of_kinds(result, "dnl")
    assert (value, kind, index) == (-0.31, order[1], 1)


def test_worst_over_kinds_needs_both():
    with pytest.raises(KeyError):
        worst_of_kinds({"rise": {"dnl": np.array([0.1])}}, "dnl")
    with pytest.raises(ValueError):
        worst_of_kinds({"rise": {"dnl": np.array([0.1])}, "fall": {"dnl": np.array([])}}, "dnl")


# ----------------------------------------------------------------------------
# Predicted bits
# ----------------------------------------------------------------------------

def test_prediction_of_a_running_clock():
    period = 1e-9
    rises = period * np.arange(10)
    falls = rises + period / 2
    edges = {"rise": STEP * (1 + np.arange(6)), "fall": STEP * (1 + np.arange(6)) + 5e-12}
    # 130 ps after a rise the edge has passed samplers 0 and 1 only
    bits, margin = predicted_bits([5e-9 + 130e-12], rises, falls, edges)
    level = np.array([1, 1, 0, 0, 0, 0])
    assert bits[0].tolist() == np.where(np.arange(6) % 2 == 0, 1 - level, level).tolist()
    assert margin[0, 1] == pytest.approx(30e-12, abs=1e-18)
    assert margin[0, 2] == pytest.approx(20e-12, abs=1e-18)

    # 130 ps after a fall, the fall edges lie 5 ps later
    bits, margin = predicted_bits([5.5e-9 + 130e-12], rises, falls, edges)
    level = np.array([0, 0, 1, 1, 1, 1])
    assert bits[0].tolist() == np.where(np.arange(6) % 2 == 0, 1 - level, level).tolist()
    assert margin[0, 1] == pytest.approx(25e-12, abs=1e-18)


def test_prediction_swapped_kinds_differ():
    period = 1e-9
    rises = period * np.arange(10)
    falls = rises + period / 2
    edges = {"rise": STEP * (1 + np.arange(6)), "fall": STEP * (1 + np.arange(6))}
    bits, _ = predicted_bits([5e-9 + 130e-12], rises, falls, edges)
    swapped, _ = predicted_bits([5e-9 + 130e-12], falls, rises, edges)
    assert np.all(bits != swapped)


def test_prediction_before_the_first_edge_fails():
    with pytest.raises(ValueError, match="before the first ckv edge"):
        predicted_bits([0.1e-9], [0.0], [0.5e-9], {"rise": [50e-12, 150e-12], "fall": [50e-12, 150e-12]})
    with pytest.raises(ValueError, match="after the last ckv edge"):
        predicted_bits([2.2e-9], [0.0, 1e-9, 2e-9], [0.5e-9, 1.5e-9, 2.5e-9],
                       {"rise": [50e-12, 150e-12], "fall": [50e-12, 150e-12]})
    with pytest.raises(ValueError):
        predicted_bits([2e-9], [0.0], [0.5e-9], {"rise": [50e-12], "fall": [50e-12, 150e-12]})


def ramp_of(edges, aperture, conversions=60, step=12.5e-12):
    period = 1.1e-9
    rises = period * np.arange(20 * conversions)
    falls = rises + 0.52 * period
    instants = 22e-9 + (18 * period + step) * np.arange(conversions)
    bits, _ = predicted_bits(instants + aperture, rises, falls, edges)
    return instants, rises, falls, bits


def test_aperture_found_and_nothing_unlike():
    edges = {"rise": STEP * np.arange(8) - 30e-12, "fall": STEP * np.arange(8) - 22e-12}
    instants, rises, falls, bits = ramp_of(edges, 70e-12)
    delay, unlike, margins = fit_aperture(instants, rises, falls, edges, bits, -100e-12, 300e-12, 0.5e-12)
    assert unlike == 0 and margins.size == 0
    assert abs(delay - 70e-12) <= 12.5e-12


def test_moved_edge_shows_as_unlike_bits_near_it():
    edges = {"rise": STEP * np.arange(8) - 30e-12, "fall": STEP * np.arange(8) - 22e-12}
    instants, rises, falls, bits = ramp_of(edges, 70e-12, conversions=120, step=2e-12)
    moved = {"rise": edges["rise"].copy(), "fall": edges["fall"]}
    moved["rise"][3] += 9e-12
    delay, unlike, margins = fit_aperture(instants, rises, falls, moved, bits, -100e-12, 300e-12, 0.25e-12)
    assert unlike > 0
    assert margins.max() == pytest.approx(9e-12, abs=2.5e-12)


def test_aperture_at_the_end_of_the_search_fails():
    edges = {"rise": STEP * np.arange(8) - 30e-12, "fall": STEP * np.arange(8) - 22e-12}
    instants, rises, falls, bits = ramp_of(edges, 70e-12)
    with pytest.raises(ValueError, match="end of the search"):
        fit_aperture(instants, rises, falls, edges, bits, -100e-12, 20e-12, 0.5e-12)
