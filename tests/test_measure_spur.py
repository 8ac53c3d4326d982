# ============================================================================
# test_measure_spur.py      Tests of the reference spur
# ============================================================================

import numpy as np
import pytest

from measure.spur import reference_spur_dbc

F_REF = 50e6


def modulated_edges(fcw, tones, count=541, start=1.234e-9):
    """Rising edges of cos(2 pi f0 t + sum phi sin(2 pi f t + theta)).

    tones holds (offset in Hz, sideband in dBc, theta) for each tone. The
    edge equation is solved by fixed-point iteration, which converges
    because every deviation is far below 1 rad.
    """
    f0 = fcw * F_REF
    k = np.arange(count)
    t = k / f0
    for _ in range(20):
        phase = sum(
            2 * 10 ** (dbc / 20) * np.sin(2 * np.pi * f * t + theta) for f, dbc, theta in tones
        )
        t = (k - phase / (2 * np.pi)) / f0
    return start + t


# ----------------------------------------------------------------------------
# Known sidebands
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fcw", [14.4, 18.0, 18.06, 19.2])
@pytest.mark.parametrize("dbc", [-40.0, -60.0])
def test_known_sideband(fcw, dbc):
    edges = modulated_edges(fcw, [(F_REF, dbc, 0.7)])

    assert reference_spur_dbc(edges, F_REF) == pytest.approx(dbc, abs=0.1)


def test_separates_minus_40_from_minus_60():
    strong = reference_spur_dbc(modulated_edges(18.0, [(F_REF, -40.0, 0.2)]), F_REF)
    weak = reference_spur_dbc(modulated_edges(18.0, [(F_REF, -60.0, 0.2)]), F_REF)

    assert strong - weak == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("theta", [0.0, np.pi / 2, 2.5])
def test_sideband_independent_of_tone_phase(theta):
    edges = modulated_edges(18.0, [(F_REF, -50.0, theta)])

    assert reference_spur_dbc(edges, F_REF) == pytest.approx(-50.0, abs=0.05)


def test_frequency_error_does_not_read_as_spur():
    clean = modulated_edges(18.0, [(F_REF, -60.0, 0.3)])
    offset = clean[0] + (clean - clean[0]) * (1 + 20e-6)

    assert reference_spur_dbc(offset, F_REF) == pytest.approx(-60.0, abs=0.1)


# ----------------------------------------------------------------------------
# Tone at the reference offset against its harmonic, in both orders
# ----------------------------------------------------------------------------

def test_reads_the_reference_offset_not_a_larger_harmonic():
    edges = modulated_edges(18.0, [(F_REF, -55.0, 0.1), (2 * F_REF, -35.0, 1.0)])

    assert reference_spur_dbc(edges, F_REF) == pytest.approx(-55.0, abs=0.1)


def test_reads_the_reference_offset_over_a_smaller_harmonic():
    edges = modulated_edges(18.0, [(F_REF, -35.0, 0.1), (2 * F_REF, -55.0, 1.0)])

    assert reference_spur_dbc(edges, F_REF) == pytest.approx(-35.0, abs=0.1)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_too_few_reference_periods_fails():
    edges = modulated_edges(18.0, [(F_REF, -40.0, 0.0)], count=60)

    with pytest.raises(ValueError, match="3 whole reference periods, needs at least 4"):
        reference_spur_dbc(edges, F_REF)


def test_reference_above_half_the_edge_rate_fails():
    edges = modulated_edges(18.0, [(F_REF, -40.0, 0.0)])

    with pytest.raises(ValueError, match="not below half the edge rate"):
        reference_spur_dbc(edges, 10 * F_REF)


def test_unmodulated_edges_fail():
    edges = np.arange(200, dtype=float)

    with pytest.raises(ValueError, match="no phase modulation"):
        reference_spur_dbc(edges, 1 / 18)


@pytest.mark.parametrize(
    "edges, f_ref, message",
    [
        (None, F_REF, "edges is missing"),
        ([], F_REF, "edges has 0 samples"),
        ([1e-9, 2e-9, 1.5e-9], F_REF, "not strictly increasing"),
        ([1e-9, np.nan, 3e-9], F_REF, "non-finite"),
        ([[1e-9, 2e-9, 3e-9]], F_REF, "one-dimensional"),
        ([1e-9, 2e-9, 3e-9], -F_REF, "f_ref must be positive"),
        ([1e-9, 2e-9, 3e-9], "50e6", "f_ref is not a number"),
    ],
)
def test_bad_input_fails(edges, f_ref, message):
    with pytest.raises(ValueError, match=message):
        reference_spur_dbc(edges, f_ref)
