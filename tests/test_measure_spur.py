# ============================================================================
# test_measure_spur.py      Tests of the reference spur
# ============================================================================

import numpy as np
import pytest

from measure.spur import NotLocked, lock_check, reference_spur_dbc, sideband_dbc

F_REF = 50e6
LOCK_POINT = 0.25
LOCK_WINDOW = 0.125
HELD = [0.25, 0.24, 0.26, 0.25]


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

    assert sideband_dbc(edges, F_REF) == pytest.approx(dbc, abs=0.1)


def test_separates_minus_40_from_minus_60():
    strong = sideband_dbc(modulated_edges(18.0, [(F_REF, -40.0, 0.2)]), F_REF)
    weak = sideband_dbc(modulated_edges(18.0, [(F_REF, -60.0, 0.2)]), F_REF)

    assert strong - weak == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("theta", [0.0, np.pi / 2, 2.5])
def test_sideband_independent_of_tone_phase(theta):
    edges = modulated_edges(18.0, [(F_REF, -50.0, theta)])

    assert sideband_dbc(edges, F_REF) == pytest.approx(-50.0, abs=0.05)


def test_frequency_error_does_not_read_as_spur():
    clean = modulated_edges(18.0, [(F_REF, -60.0, 0.3)])
    offset = clean[0] + (clean - clean[0]) * (1 + 20e-6)

    assert sideband_dbc(offset, F_REF) == pytest.approx(-60.0, abs=0.1)


# ----------------------------------------------------------------------------
# Tone at the reference offset against its harmonic, in both orders
# ----------------------------------------------------------------------------

def test_reads_the_reference_offset_not_a_larger_harmonic():
    edges = modulated_edges(18.0, [(F_REF, -55.0, 0.1), (2 * F_REF, -35.0, 1.0)])

    assert sideband_dbc(edges, F_REF) == pytest.approx(-55.0, abs=0.1)


def test_reads_the_reference_offset_over_a_smaller_harmonic():
    edges = modulated_edges(18.0, [(F_REF, -35.0, 0.1), (2 * F_REF, -55.0, 1.0)])

    assert sideband_dbc(edges, F_REF) == pytest.approx(-35.0, abs=0.1)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_too_few_reference_periods_fails():
    edges = modulated_edges(18.0, [(F_REF, -40.0, 0.0)], count=60)

    with pytest.raises(ValueError, match="3 whole reference periods, needs at least 4"):
        sideband_dbc(edges, F_REF)


def test_reference_above_half_the_edge_rate_fails():
    edges = modulated_edges(18.0, [(F_REF, -40.0, 0.0)])

    with pytest.raises(ValueError, match="not below half the edge rate"):
        sideband_dbc(edges, 10 * F_REF)


def test_unmodulated_edges_fail():
    edges = np.arange(200, dtype=float)

    with pytest.raises(ValueError, match="no phase modulation"):
        sideband_dbc(edges, 1 / 18)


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
        sideband_dbc(edges, f_ref)


# ----------------------------------------------------------------------------
# Lock gate
# ----------------------------------------------------------------------------

def test_locked_window_reads_the_sideband():
    edges = modulated_edges(18.0, [(F_REF, -45.0, 0.4)])

    assert reference_spur_dbc(edges, F_REF, HELD, LOCK_POINT, LOCK_WINDOW) == pytest.approx(-45.0, abs=0.1)


@pytest.mark.parametrize("mean", [0.25 + 0.13, 0.25 - 0.13, 0.8])
def test_phase_off_the_lock_point_gives_no_figure(mean):
    edges = modulated_edges(18.0, [(F_REF, -45.0, 0.4)])

    with pytest.raises(NotLocked, match="off the lock point"):
        reference_spur_dbc(edges, F_REF, [mean] * 4, LOCK_POINT, LOCK_WINDOW)


def test_phase_just_inside_the_lock_window_passes():
    mean, drift = lock_check([0.37, 0.37, 0.37], LOCK_POINT, LOCK_WINDOW)

    assert mean == pytest.approx(0.37)
    assert drift == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("settled", [[0.15, 0.2, 0.3, 0.35], [0.35, 0.3, 0.2, 0.15]])
def test_slipping_phase_gives_no_figure_in_either_direction(settled):
    # Mean at the lock point, but a 0.2-cycle ramp across the window
    with pytest.raises(NotLocked, match="moves"):
        lock_check(settled, LOCK_POINT, LOCK_WINDOW)


@pytest.mark.parametrize("output", [[0.0, 0.02, 0.04, 0.06], [0.0, -0.02, -0.04, -0.06]])
def test_output_slip_beyond_a_step_gives_no_figure(output):
    edges = modulated_edges(18.0, [(F_REF, -45.0, 0.4)])

    with pytest.raises(NotLocked, match="output phase spans 0.06"):
        reference_spur_dbc(edges, F_REF, HELD, LOCK_POINT, LOCK_WINDOW, output_phase=output, max_move=0.05)


def test_output_held_within_a_step_passes():
    edges = modulated_edges(18.0, [(F_REF, -45.0, 0.4)])
    output = [0.0, 0.01, 0.02, 0.03]

    assert reference_spur_dbc(edges, F_REF, HELD, LOCK_POINT, LOCK_WINDOW, output_phase=output,
                              max_move=0.05) == pytest.approx(-45.0, abs=0.1)


def test_frozen_settled_phase_alone_passes_the_gate():
    # The loop's reading stands still inside one TDC step, so a held phase
    # passes; the output phase check is what catches a slow slip.
    lock_check([0.2524] * 5, LOCK_POINT, LOCK_WINDOW)


@pytest.mark.parametrize(
    "settled, lock_point, lock_window, output, max_move, message",
    [
        (None, LOCK_POINT, LOCK_WINDOW, None, None, "settled_phase is missing"),
        ([0.25, 0.25], LOCK_POINT, LOCK_WINDOW, None, None, "needs at least 3"),
        ([0.25, np.nan, 0.25], LOCK_POINT, LOCK_WINDOW, None, None, "non-finite"),
        (HELD, None, LOCK_WINDOW, None, None, "lock_point is missing"),
        (HELD, LOCK_POINT, 0.0, None, None, "lock_window must be positive"),
        (HELD, LOCK_POINT, LOCK_WINDOW, [0.0, 0.01, 0.02], None, "go together"),
        (HELD, LOCK_POINT, LOCK_WINDOW, None, 0.05, "go together"),
        (HELD, LOCK_POINT, LOCK_WINDOW, [0.0, 0.01], 0.05, "output_phase has 2 samples"),
        (HELD, LOCK_POINT, LOCK_WINDOW, [0.0, 0.01, 0.02], -0.05, "max_move must be positive"),
    ],
)
def test_bad_gate_input_fails(settled, lock_point, lock_window, output, max_move, message):
    edges = modulated_edges(18.0, [(F_REF, -45.0, 0.4)])

    with pytest.raises(ValueError, match=message):
        reference_spur_dbc(edges, F_REF, settled, lock_point, lock_window, output_phase=output, max_move=max_move)


def test_gate_runs_before_the_edges_are_read():
    with pytest.raises(NotLocked):
        reference_spur_dbc([1e-9, 2e-9, 3e-9], F_REF, [0.6] * 4, LOCK_POINT, LOCK_WINDOW)
