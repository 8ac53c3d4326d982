# ============================================================================
# test_cpu_times.py      CPU time table of a sign-off output
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import cpu_times  # noqa: E402


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_command_and_deck_runs_add_up(tmp_path):
    write(tmp_path / "spec" / "loop" / "tt", "command.log", "# fit\nlock_ppm = 3\nbench_cpu_s = 1200.5\n")
    write(tmp_path / "spec" / "loop" / "tt" / "transistor", "ngspice.log", "Total analysis time (seconds) = 99\n")
    write(tmp_path / "spec" / "tdc_transfer" / "slow", "run.log",
          "step_ps = 60\nTotal analysis time (seconds) = 900\ndeck_cpu_s = 800.25\n")
    rows, total = cpu_times.table(tmp_path)
    assert dict(rows) == {"spec/loop/tt": 1200.5, "spec/tdc_transfer/slow": 800.25}
    assert total == 2000.75


def test_missing_or_doubled_line_is_not_a_zero(tmp_path):
    write(tmp_path / "spec" / "ref_buffer" / "tt", "run.log", "edge_ps = 40\nTotal analysis time (seconds) = 9\n")
    write(tmp_path / "spec" / "ref_buffer" / "slow", "run.log", "deck_cpu_s = 3\ndeck_cpu_s = 8\n")
    write(tmp_path / "spec" / "model" / "fast", "command.log", "bench_cpu_s = 5\nbench_cpu_s = 6\n")
    write(tmp_path / "spec" / "model" / "tt", "command.log", "bench_cpu_s = 7\n")
    rows, total = cpu_times.table(tmp_path)
    assert dict(rows) == {"spec/ref_buffer/tt": None, "spec/ref_buffer/slow": None, "spec/model/fast": None,
                          "spec/model/tt": 7.0}
    assert total == 7.0
    assert cpu_times.main([str(tmp_path)]) == 0


def test_garbled_value_is_not_read(tmp_path):
    write(tmp_path / "spec" / "dco_tuning" / "tt", "run.log", "deck_cpu_s = fast\n")
    rows, _ = cpu_times.table(tmp_path)
    assert rows == [("spec/dco_tuning/tt", None)]


def test_empty_or_absent_folder_fails(tmp_path, capsys):
    assert cpu_times.main([str(tmp_path)]) == 1
    assert cpu_times.main([str(tmp_path / "absent")]) == 1


def test_fault_runs_are_counted_below_the_fault_folder(tmp_path):
    fault = tmp_path / "faults" / "model_slip"
    write(fault, "run.log", "signoff: logs in run\nFAIL  spec\n")
    write(fault / "run" / "spec" / "model" / "tt", "command.log", "bench_cpu_s = 400\n")
    write(fault / "run" / "spec" / "model" / "fast", "command.log", "bench_cpu_s = 300\n")
    write(tmp_path / "faults" / "logic_slip", "command.log", "1 failed\n")
    rows, total = cpu_times.table(tmp_path)
    assert dict(rows) == {"faults/model_slip/run/spec/model/tt": 400.0,
                          "faults/model_slip/run/spec/model/fast": 300.0,
                          "faults/logic_slip": None}
    assert total == 700.0
