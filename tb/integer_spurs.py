#!/usr/bin/env python3
# ============================================================================
# integer_spurs.py      Integer-boundary tones of the logic bench's loop
# ============================================================================
"""Run the loop model near integer FCW at the tt and slow fits and print its tones."""

import argparse
import concurrent.futures
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.jitter import phase_rms_ps  # noqa: E402
from measure.spur import NotLocked, lock_check  # noqa: E402
from measure.tone import largest_sampled_tone_dbc  # noqa: E402

F_REF = 50e6
FCW_ONE = 2**16
FCW_INTEGER = 18
FITS = ("tt", "slow")
STEPS = (0, 1, 16, 64, 256)

TONE_LOW = 10e3
NEAR_HIGH = 100e3
MIN_CYCLES = 32768
SETTLE_CYCLES = 2000

# Lock judged as model/loop.py judges it. The output phase against FCW times
# the reference phase must also stay within a quarter cycle, which a DCO held
# 0.5 ppm off its target overruns within the record.
LOCK_POINT = 0.25
LOCK_WINDOW = 0.125
MAX_MOVE = 0.25
TRACK_STATE = 5

TIMEOUT_S = 1800
BENCH = "integer_spur_bench"
HEADER = re.compile(r"^# corner (\S+) fcw_code (\d+) first (\d+) cycles (\d+)$")
LOCK_LINE = re.compile(r"^lock_sample (\d+) at ([0-9.]+) us$")


class RecordError(ValueError):
    """The bench's record is missing, garbled or short."""


@dataclass
class Case:
    fit: str
    step: int

    @property
    def name(self):
        return f"{self.fit}_k{self.step}"

    @property
    def fcw_code(self):
        return FCW_INTEGER * FCW_ONE + self.step

    @property
    def fcw(self):
        return self.fcw_code / FCW_ONE


@dataclass
class Outcome:
    case: Case
    cpu_s: float = 0.0
    lock_us: float = None
    tone_dbc: float = None
    tone_hz: float = None
    near_dbc: float = None
    near_hz: float = None
    rms_ps: float = None
    reason: str = None


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def read_record(path, case, cycles):
    """Sample index, DCO phase, logic reading, lock flag and state of a record."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines or not HEADER.match(lines[0]):
        raise RecordError(f"{path.name} has no header line")
    fit, code, first, count = HEADER.match(lines[0]).groups()
    if (fit, int(code), int(count)) != (case.fit, case.fcw_code, cycles):
        raise RecordError(f"{path.name} holds {fit} FCW code {code} over {count} cycles, "
                          f"not {case.fit} {case.fcw_code} over {cycles}")
    if lines[-1] != "# end":
        raise RecordError(f"{path.name} ends before its end line")
    rows = []
    for number, line in enumerate(lines[1:-1], start=2):
        if line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 5:
                raise ValueError
            rows.append((int(fields[0]), float(fields[1]), float(fields[2]), int(fields[3]), int(fields[4])))
        except ValueError:
            raise RecordError(f"{path.name} line {number} does not parse: {line!r}") from None
    if len(rows) != cycles:
        raise RecordError(f"{path.name} holds {len(rows)} samples, not {cycles}")
    index = np.array([row[0] for row in rows])
    if not np.array_equal(index, np.arange(int(first), int(first) + cycles)):
        raise RecordError(f"{path.name} samples are not consecutive from {first}")
    columns = np.array([row[1:] for row in rows], dtype=float)
    return index, columns[:, 0], columns[:, 1], columns[:, 2].astype(int), columns[:, 3].astype(int)


def judge(index, true_phase, reading, lock, state, fcw):
    """Output phase against FCW times the reference phase, once lock is shown.

    Raises NotLocked where the lock flag falls, the logic leaves tracking,
    its reading leaves the lock point or the output phase moves.
    """
    low = np.flatnonzero(lock != 1)
    if low.size:
        raise NotLocked(f"lock flag low at {low.size} of {lock.size} samples, first at sample {index[low[0]]}")
    away = np.flatnonzero(state != TRACK_STATE)
    if away.size:
        raise NotLocked(f"state {state[away[0]]} at sample {index[away[0]]}, not tracking")
    output = true_phase - fcw * index
    output = output - output[0]
    lock_check(reading, LOCK_POINT, LOCK_WINDOW, output_phase=output, max_move=MAX_MOVE)
    return output


def measure(output, fcw):
    """Largest tone from TONE_LOW, largest up to NEAR_HIGH, and rms in ps."""
    tone = largest_sampled_tone_dbc(output, F_REF, TONE_LOW)
    near = largest_sampled_tone_dbc(output, F_REF, TONE_LOW, NEAR_HIGH)
    return tone, near, phase_rms_ps(output, fcw * F_REF)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sources():
    # Bench files first, so that their timescale also covers the RTL.
    return sorted(str(path) for path in (ROOT / "tb").glob("*.sv")) + \
        sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def compile_bench(folder):
    image = Path(folder) / f"{BENCH}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image), "-s", BENCH,
                            *sources()], capture_output=True, text=True, cwd=ROOT)
    if build.returncode != 0 or not image.is_file():
        raise SystemExit(f"integer_spurs.py: {BENCH} does not compile\n{build.stdout}{build.stderr}")
    return image


def run_vvp(image, arguments, folder, log):
    """Runs one vvp, returning its exit status and CPU seconds."""
    with open(log, "w") as handle:
        process = subprocess.Popen(["vvp", "-n", str(image), *arguments], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        timer = threading.Timer(TIMEOUT_S, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_case(case, image, folder, cycles=MIN_CYCLES, settle=SETTLE_CYCLES, extra=()):
    folder = Path(folder) / case.name
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "record.txt"
    record.unlink(missing_ok=True)
    log = folder / "vvp.log"
    arguments = [f"+corner={case.fit}", f"+fcw_code={case.fcw_code}", f"+cycles={cycles}", f"+settle={settle}",
                 f"+record={record}", *extra]
    status, cpu = run_vvp(image, arguments, folder, log)
    outcome = Outcome(case, cpu_s=cpu)
    text = log.read_text(errors="replace")
    found = [LOCK_LINE.match(line) for line in text.splitlines() if LOCK_LINE.match(line)]
    try:
        if status != 0:
            raise RecordError(f"vvp exited with status {status}")
        failures = [line for line in text.splitlines() if line.startswith(("FAIL ", "no_lock"))]
        if failures:
            raise NotLocked(failures[0]) if failures[0].startswith("no_lock") else RecordError(failures[0])
        if len(found) != 1:
            raise RecordError(f"{len(found)} lock_sample lines in vvp.log, not one")
        outcome.lock_us = float(found[0].group(2))
        output = judge(*read_record(record, case, cycles), case.fcw)
        (outcome.tone_dbc, outcome.tone_hz), (outcome.near_dbc, outcome.near_hz), outcome.rms_ps = \
            measure(output, case.fcw)
    except NotLocked as reason:
        outcome.reason = f"not locked: {reason}"
    except ValueError as reason:
        outcome.reason = str(reason)
    return outcome


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(outcomes):
    lines = [f"{'fit':<5} {'k':>4} {'FCW':>12} {'tone from 10 kHz':>22} {'tone 10 to 100 kHz':>22} "
             f"{'rms':>8} {'lock':>9} {'CPU':>7}",
             f"{'':<5} {'':>4} {'':>12} {'dBc at kHz':>22} {'dBc at kHz':>22} {'ps':>8} {'us':>9} {'s':>7}"]
    for outcome in outcomes:
        case = outcome.case
        head = f"{case.fit:<5} {case.step:>4} {case.fcw:>12.8f}"
        tail = f"{outcome.cpu_s:>7.1f}"
        if outcome.reason is not None:
            lines.append(f"{head} {'no figure':>22} {'no figure':>22} {'':>8} {'':>9} {tail}   {outcome.reason}")
            continue
        lines.append(f"{head} {outcome.tone_dbc:>12.1f} at {outcome.tone_hz / 1e3:>6.1f} "
                     f"{outcome.near_dbc:>12.1f} at {outcome.near_hz / 1e3:>6.1f} {outcome.rms_ps:>8.2f} "
                     f"{outcome.lock_us:>9.3f} {tail}")
    return "\n".join(lines)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                            text=True, cwd=ROOT)
    if head.returncode != 0 or status.returncode != 0:
        return "commit unknown"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if status.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="Icarus processes at once")
    parser.add_argument("--out", default=str(ROOT / "build" / "integer_spurs"), help="folder of the runs")
    arguments = parser.parse_args(argv)
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"integer_spurs.py: {' '.join(missing)} not found on PATH", file=sys.stderr)
        return 1

    start = time.monotonic()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_bench(folder)
    cases = [Case(fit, step) for fit in FITS for step in STEPS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        outcomes = list(pool.map(lambda case: run_case(case, image, folder), cases))

    print(f"Loop model in Icarus at {commit()}, cold start, {SETTLE_CYCLES} cycles after lock "
          f"discarded, then {MIN_CYCLES} reference cycles read")
    print(table(outcomes))
    # Every run is reaped by wait4, so the children's total holds them all.
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f} "
          f"(the {len(cases)} runs {sum(outcome.cpu_s for outcome in outcomes):.1f})")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    refused = [outcome for outcome in outcomes if outcome.reason is not None]
    for outcome in refused:
        print(f"{outcome.case.name}: no figure, {outcome.reason}", file=sys.stderr)
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
