# ============================================================================
# test_model_spice.py      Runs side by side and their CPU time
# ============================================================================

import concurrent.futures
import os
import stat
import sys
from pathlib import Path

import pytest

from model import spice

# Stand-in ngspice: burns its CPU seconds, logs its start and end, and exits
FAKE = """#!{python}
import sys, time
from pathlib import Path
deck = Path(sys.argv[-1])
mode, seconds = deck.read_text().split()[:2]
log = Path({log!r})
with open(log, "a") as out:
    out.write(f"start {{time.monotonic()}}\\n")
while time.process_time() < float(seconds):
    pass
with open(log, "a") as out:
    out.write(f"end {{time.monotonic()}}\\n")
if mode == "ok":
    print("ngspice done")
sys.exit(0 if mode != "crash" else 3)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    log = tmp_path / "times.log"
    script = bin_folder / "ngspice"
    script.write_text(FAKE.format(python=sys.executable, log=str(log)))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    return log


def most_at_once(log):
    events = []
    for line in log.read_text().splitlines():
        kind, time = line.split()
        events.append((float(time), 1 if kind == "start" else -1))
    running = peak = 0
    for _, change in sorted(events):
        running += change
        peak = max(peak, running)
    return peak


def test_runs_share_three_slots_and_report_their_own_cpu(tmp_path, fake_ngspice):
    def one(index):
        folder = tmp_path / f"run{index}"
        folder.mkdir()
        return spice.run("ok 0.4", folder, "deck")

    with concurrent.futures.ThreadPoolExecutor(max_workers=6) as pool:
        seconds = list(pool.map(one, range(6)))
    assert most_at_once(fake_ngspice) == spice.PROCESSES == 3
    for cpu in seconds:
        assert 0.4 <= cpu < 0.7


def test_unequal_runs_keep_their_own_cpu_in_both_orders(tmp_path, fake_ngspice):
    for order in (("0.2", "0.6"), ("0.6", "0.2")):
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = []
            for index, seconds in enumerate(order):
                folder = tmp_path / f"{order[0]}_{index}"
                folder.mkdir()
                jobs.append(pool.submit(spice.run, f"ok {seconds}", folder, "deck"))
            cpu = [job.result() for job in jobs]
        for seconds, measured in zip(order, cpu):
            assert float(seconds) <= measured < float(seconds) + 0.3


@pytest.mark.parametrize("mode, message", [("crash", "exit code 3"), ("silent", "exit code 0")])
def test_failed_or_unfinished_run_raises(tmp_path, fake_ngspice, mode, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.run(f"{mode} 0.01", tmp_path, "deck")
