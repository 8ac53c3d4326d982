# ============================================================================
# test_process_cpu.py      CPU seconds of the calling simulator
# ============================================================================

import subprocess
import sys
from pathlib import Path

from measure import process_cpu

SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "process_cpu.py"


def write_stat(proc, pid, name, parent, utime, stime):
    (proc / str(pid)).mkdir(parents=True)
    fields = ["S", str(parent)] + ["0"] * 9 + [str(utime), str(stime)] + ["0"] * 8
    (proc / str(pid) / "stat").write_text(f"{pid} ({name}) " + " ".join(fields) + "\n")


def test_nearest_named_ancestor_is_read(tmp_path):
    ticks = process_cpu.os.sysconf("SC_CLK_TCK")
    write_stat(tmp_path, 40, "sh", 30, 1, 1)
    write_stat(tmp_path, 30, "ngspice", 20, 3 * ticks, ticks)
    write_stat(tmp_path, 20, "ngspice", 1, 50 * ticks, 0)
    assert process_cpu.ancestor_cpu("ngspice", pid=40, proc=tmp_path) == 4.0


def test_name_with_spaces_and_brackets(tmp_path):
    ticks = process_cpu.os.sysconf("SC_CLK_TCK")
    write_stat(tmp_path, 7, "a (b) c", 1, 2 * ticks, 0)
    assert process_cpu.process_stat(7, proc=tmp_path) == ("a (b) c", 1, 2 * ticks)


def test_no_such_ancestor(tmp_path):
    write_stat(tmp_path, 40, "sh", 1, 1, 1)
    assert process_cpu.ancestor_cpu("ngspice", pid=40, proc=tmp_path) is None


def test_script_fails_without_the_simulator_above_it():
    done = subprocess.run([sys.executable, str(SCRIPT), "--name", "no-such-simulator"],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "deck_cpu_s" not in done.stdout


def test_script_reads_its_parent():
    # The test's own interpreter spends some CPU before it starts the script
    sum(range(3_000_000))
    name = Path(f"/proc/{process_cpu.os.getpid()}/comm").read_text().strip()
    done = subprocess.run([sys.executable, str(SCRIPT), "--name", name], capture_output=True, text=True)
    assert done.returncode == 0
    assert float(done.stdout.split("=")[1]) > 0
