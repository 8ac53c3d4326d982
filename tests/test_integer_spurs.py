# ============================================================================
# test_integer_spurs.py      Tests of the integer-boundary tone runs
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import integer_spurs  # noqa: E402
from integer_spurs import Case, NotLocked, Outcome, RecordError, judge, read_record, table  # noqa: E402

CASE = Case("tt", 1)
CYCLES = 32768
FIRST = 2450


def write_record(path, phase=None, reading=0.25, lock=1, state=5, cycles=CYCLES, first=FIRST,
                 header=None, end=True, rows=None):
    index = np.arange(first, first + cycles)
    if phase is None:
        phase = CASE.fcw * index + 0.01 * np.cos(2 * np.pi * index / 2950)
    lines = [header or f"# corner tt fcw_code {CASE.fcw_code} first {first} cycles {cycles}",
             "# sample true_phase_cycles reading_cycles lock state"]
    lines += rows if rows is not None else [f"{n} {p:.17g} {reading} {lock} {state}" for n, p in zip(index, phase)]
    if end:
        lines.append("# end")
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def test_record_reads_back(tmp_path):
    index, phase, reading, lock, state = read_record(write_record(tmp_path / "r.txt"), CASE, CYCLES)

    assert index[0] == FIRST and index.size == CYCLES
    assert phase[10] == pytest.approx(CASE.fcw * (FIRST + 10) + 0.01 * np.cos(2 * np.pi * (FIRST + 10) / 2950))
    assert np.all(reading == 0.25) and np.all(lock == 1) and np.all(state == 5)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="was not written"):
        read_record(tmp_path / "none.txt", CASE, CYCLES)


def test_truncated_record_fails(tmp_path):
    with pytest.raises(RecordError, match="end line"):
        read_record(write_record(tmp_path / "r.txt", end=False), CASE, CYCLES)


def test_short_record_fails(tmp_path):
    path = write_record(tmp_path / "r.txt", rows=[f"{FIRST + n} {CASE.fcw * n} 0.25 1 5" for n in range(100)])
    with pytest.raises(RecordError, match="holds 100 samples"):
        read_record(path, CASE, CYCLES)


def test_unparsed_line_fails(tmp_path):
    rows = [f"{FIRST + n} {CASE.fcw * n} 0.25 1 5" for n in range(CYCLES)]
    rows[500] = f"{FIRST + 500} nan? 0.25 1 5"
    with pytest.raises(RecordError, match="does not parse"):
        read_record(write_record(tmp_path / "r.txt", rows=rows), CASE, CYCLES)


def test_gap_in_samples_fails(tmp_path):
    rows = [f"{FIRST + n + (n > 900)} {CASE.fcw * n} 0.25 1 5" for n in range(CYCLES)]
    with pytest.raises(RecordError, match="not consecutive"):
        read_record(write_record(tmp_path / "r.txt", rows=rows), CASE, CYCLES)


def test_record_of_another_case_fails(tmp_path):
    path = write_record(tmp_path / "r.txt", header=f"# corner slow fcw_code {CASE.fcw_code} first 0 cycles {CYCLES}")
    with pytest.raises(RecordError, match="not tt"):
        read_record(path, CASE, CYCLES)


# ----------------------------------------------------------------------------
# Lock judgement
# ----------------------------------------------------------------------------

def test_locked_record_gives_output_phase(tmp_path):
    output = judge(*read_record(write_record(tmp_path / "r.txt"), CASE, CYCLES), CASE.fcw)

    assert output[0] == 0.0
    assert np.ptp(output) == pytest.approx(0.02, rel=1e-3)


@pytest.mark.parametrize("change, reason", [
    ({"lock": 0}, "lock flag low"),
    ({"state": 3}, "not tracking"),
    ({"reading": 0.45}, "off the lock point"),
])
def test_unlocked_record_is_refused(tmp_path, change, reason):
    with pytest.raises(NotLocked, match=reason):
        judge(*read_record(write_record(tmp_path / "r.txt", **change), CASE, CYCLES), CASE.fcw)


def test_held_dco_is_refused_with_lock_flag_high(tmp_path):
    # A DCO held 1 ppm off its target, while the flag and reading look locked
    index = np.arange(FIRST, FIRST + CYCLES)
    path = write_record(tmp_path / "r.txt", phase=CASE.fcw * (1 + 1e-6) * index)
    with pytest.raises(NotLocked, match="output phase spans"):
        judge(*read_record(path, CASE, CYCLES), CASE.fcw)


def test_refused_case_prints_no_figure():
    text = table([Outcome(CASE, cpu_s=1.0, reason="not locked: no_lock within 25.0 us"),
                  Outcome(Case("slow", 16), cpu_s=2.0, lock_us=8.9, tone_dbc=-26.5, tone_hz=195.3e3,
                          near_dbc=-44.8, near_hz=12.2e3, rms_ps=15.93)])
    refused, figures = text.splitlines()[2:]

    assert refused.count("no figure") == 2 and " at " not in refused
    assert "-26.5 at  195.3" in figures and "15.93" in figures


def test_missing_icarus_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))

    assert integer_spurs.main(["--out", str(tmp_path)]) == 1
    assert "iverilog vvp not found on PATH" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# The bench in Icarus, short records
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return integer_spurs.compile_bench(tmp_path_factory.mktemp("integer_spurs"))


def test_dead_fine_bank_never_locks(image, tmp_path):
    outcome = integer_spurs.run_case(CASE, image, tmp_path, cycles=4096, settle=200, extra=["+fine_dead=1"])

    assert outcome.reason.startswith("not locked: no_lock")
    assert outcome.tone_dbc is None and outcome.rms_ps is None


def test_dco_held_after_lock_is_refused(image, tmp_path):
    outcome = integer_spurs.run_case(CASE, image, tmp_path, cycles=4096, settle=200, extra=["+open_at_lock=1"])

    assert outcome.reason.startswith("not locked")
    assert outcome.tone_dbc is None and outcome.rms_ps is None


def test_locked_short_record_gives_no_tone(image, tmp_path):
    outcome = integer_spurs.run_case(CASE, image, tmp_path, cycles=4096, settle=200)

    assert outcome.lock_us is not None and outcome.lock_us < 20.0
    assert "periods of f_low" in outcome.reason
    assert outcome.tone_dbc is None
