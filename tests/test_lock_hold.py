# ============================================================================
# test_lock_hold.py      Tests of the lock hold judgement
# ============================================================================

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from measure.lock_hold import NotHeld, lock_hold_time

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6
CYCLE = 20e-9


def judge(times_us, values, end_us, **options):
    times = [time * US for time in times_us]
    return lock_hold_time(times, values, end_us * US, 5 * US, **options)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_held_lock_gives_first_rise():
    assert judge([0.0, 8.71], [0, 1], 17.0) == pytest.approx(8.71 * US)


def test_held_lock_at_exactly_the_minimum():
    assert judge([0.0, 12.0], [0, 1], 17.0) == pytest.approx(12.0 * US)


def test_repeated_time_keeps_the_last_value():
    assert judge([0.0, 3.0, 3.0, 8.71], [0, 1, 0, 1], 17.0) == pytest.approx(8.71 * US)


def test_lock_lost_after_assertion():
    with pytest.raises(NotHeld, match="fell at 12.42 us"):
        judge([0.0, 8.71, 12.42], [0, 1, 0], 17.0)


def test_lock_lost_and_asserted_again():
    # A return through the band search locks again before the end
    with pytest.raises(NotHeld, match="fell at 10.2 us"):
        judge([0.0, 8.71, 10.2, 15.9], [0, 1, 0, 1], 17.0)


def test_asserted_too_close_to_the_end():
    with pytest.raises(NotHeld, match="less than 5 us"):
        judge([0.0, 12.5], [0, 1], 17.0)


def test_no_assertion():
    with pytest.raises(NotHeld, match="never asserted"):
        judge([0.0], [0], 17.0)


def test_low_at_the_end():
    with pytest.raises(NotHeld):
        judge([0.0, 8.71, 16.99], [0, 1, 0], 17.0, clears=[16.9 * US], clear_window=10 * CYCLE,
              relock=200 * CYCLE)


# ----------------------------------------------------------------------------
# Lock cleared by an FCW write
# ----------------------------------------------------------------------------

WRITE = dict(clears=[9.11 * US], clear_window=10 * CYCLE, relock=200 * CYCLE)


def test_write_clear_then_lock_again():
    assert judge([0.0, 8.71, 9.19, 11.0], [0, 1, 0, 1], 17.0, **WRITE) == pytest.approx(8.71 * US)


def test_write_clear_then_lock_too_late():
    with pytest.raises(NotHeld, match="rose again at 13.5 us"):
        judge([0.0, 8.71, 9.19, 13.5], [0, 1, 0, 1], 17.0, **WRITE)


def test_write_clear_never_locks_again():
    with pytest.raises(NotHeld, match="never rose again"):
        judge([0.0, 8.71, 9.19], [0, 1, 0], 17.0, **WRITE)


@pytest.mark.parametrize("fall", [9.0, 9.35])
def test_fall_outside_the_write_window(fall):
    with pytest.raises(NotHeld, match="not at an FCW write"):
        judge([0.0, 8.71, fall, 10.0], [0, 1, 0, 1], 17.0, **WRITE)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("times, values, end", [
    (None, [0, 1], 17.0),
    ([], [], 17.0),
    ([0.0, 8.71], [0], 17.0),
    ([0.0, 8.71], [0, 2], 17.0),
    ([0.0, 8.71], [0.0, 0.5], 17.0),
    ([0.0, 8.71], ["0", "1"], 17.0),
    ([8.71, 0.0], [1, 0], 17.0),
    ([0.0, float("nan")], [0, 1], 17.0),
    ([0.0, 8.71], [0, 1], 8.0),
    ([0.0, 8.71], [0, 1], float("nan")),
    ([0.0, 8.71], [0, 1], None),
])
def test_garbled_input(times, values, end):
    times = None if times is None else [time * US for time in times]
    end = end * US if isinstance(end, float) else end
    with pytest.raises(ValueError) as raised:
        lock_hold_time(times, values, end, 5 * US)
    assert not isinstance(raised.value, NotHeld)


# ----------------------------------------------------------------------------
# Wrong-sign integral, planted in a copy
# ----------------------------------------------------------------------------

def test_wrong_sign_integral_fails_the_hold(tmp_path):
    for folder in ("tb", "rtl", "measure"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    patch = ROOT / "tests" / "faults" / "loop_integral_sign.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)

    spec = importlib.util.spec_from_file_location("fault_benches", tmp_path / "tb" / "run_benches.py")
    benches = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(benches)
    assert benches.ROOT == tmp_path
    result = benches.run_bench("model_cold_18_0_tt", tmp_path)

    assert result.complete, result.compile_log + result.output
    assert any(text.startswith("tt FCW 18.00 cold start: lock ") for text in result.passes), result.output
    assert not result.held
    assert len(result.not_held) == 1 and "fell at" in result.not_held[0], result.not_held
