# ============================================================================
# test_loop_gates.py      Lock gates of the loop and model benches
# ============================================================================

import numpy as np
import pytest

from model import loop

US = 1e-6


class ColdStart:
    """Stand-in for the cold start's Run: reference edges, end time and lock changes."""

    def __init__(self, changes_us, end_us=17.0):
        self.ref = np.arange(0, end_us * US, 1 / loop.F_REF) + 5e-9
        self.t = np.array([0.0, end_us * US])
        times, values = zip(*changes_us)
        self.logic = {"d_lock": (np.array(times) * US, np.array(values))}


def locked_edge(run):
    rise = run.logic["d_lock"][0][1]
    return int(np.searchsorted(run.ref, rise))


# ----------------------------------------------------------------------------
# lock_us of the model bench
# ----------------------------------------------------------------------------

# Lock changes of the tt cold starts of commit 6a6f900, healthy and with the
# wrong-sign integral
HEALTHY = [(0.0, 0), (8.7948, 1), (9.2948, 0), (10.8739, 1)]
WRONG_SIGN = [(0.0, 0), (8.7948, 1), (9.2938, 0)]


def test_healthy_cold_start_keeps_its_lock_time():
    run = ColdStart(HEALTHY)
    assert loop.held_lock_time(run, locked_edge(run), print) == pytest.approx(8.7948 * US)


def test_wrong_sign_integral_gives_no_lock_time():
    lines = []
    run = ColdStart(WRONG_SIGN)
    assert loop.held_lock_time(run, locked_edge(run), lines.append) is None
    assert any("never rose again" in line and "no lock_us" in line for line in lines)


def test_lock_lost_before_the_write_gives_no_lock_time():
    lines = []
    run = ColdStart([(0.0, 0), (8.7948, 1), (9.0, 0), (9.6, 1)])
    assert loop.held_lock_time(run, locked_edge(run), lines.append) is None
    assert any("not at an FCW write" in line for line in lines)


def test_short_cold_start_gives_no_lock_time():
    lines = []
    run = ColdStart(HEALTHY, end_us=13.0)
    assert loop.held_lock_time(run, locked_edge(run), lines.append) is None
    assert any("less than 5 us" in line for line in lines)


def test_garbled_lock_changes_stop_the_bench():
    run = ColdStart([(0.0, 0), (8.7948, 1), (9.2948, 3)])
    with pytest.raises(ValueError):
        loop.held_lock_time(run, locked_edge(run), print)


# ----------------------------------------------------------------------------
# lock_ppm and tone_dbc of the loop bench
# ----------------------------------------------------------------------------

def test_locked_settling_run_prints_lock_and_tone():
    lines = loop.lock_figures(np.full(30, 0.2628), -1.499, -40.58, 0.7812e6, print)
    assert lines == ["lock_ppm = 1.499", "tone_dbc = -40.58", "tone_offset_mhz = 0.7812"]


@pytest.mark.parametrize("mean", [0.25 + 0.126, 0.25 - 0.126, 0.5, -0.1])
def test_held_dco_prints_neither(mean):
    # A DCO held at one code reads a clean spectrum (-219 dBc in Icarus)
    logged = []
    assert loop.lock_figures(np.full(30, mean), 3.0, -219.0, 1e6, logged.append) == []
    assert any("tone_dbc" in line for line in logged)


def test_missing_settled_phase_fails():
    with pytest.raises((ValueError, TypeError)):
        loop.lock_figures(None, 1.0, -50.0, 1e6, print)
