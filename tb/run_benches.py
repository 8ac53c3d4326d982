#!/usr/bin/env python3
# ============================================================================
# run_benches.py      Compiles and runs the logic benches in Icarus
# ============================================================================
"""Run every logic bench and print the failure and unknown-output figures."""

import re
import resource
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.lock_hold import NotHeld, lock_hold_time  # noqa: E402

# Run name, bench module and plus arguments
BENCHES = {
    "decoder_bench":  ("decoder_bench", []),
    "period_bench":   ("period_bench", []),
    "count_bench":    ("count_bench", []),
    "reset_bench":    ("reset_bench", []),
    "register_bench": ("register_bench", []),
    "filter_bench":   ("filter_bench", []),
    "loop_bench":     ("loop_bench", []),
    "loop_fast_720":  ("loop_bench", ["+step_ps=26", "+duty=0.55", "+band=7", "+fcw_start=943718",
                                      "+fcw_step=947651", "+high=7521", "+low=6154"]),
    "loop_fast_900":  ("loop_bench", ["+step_ps=26", "+duty=0.55", "+high=5470", "+low=4475"]),
    "loop_slow_960":  ("loop_bench", ["+step_ps=80", "+band=19", "+fcw_start=1258291",
                                      "+fcw_step=1254359", "+high=1667", "+low=1667"]),
    "loop_slow_900":  ("loop_bench", ["+step_ps=67.6", "+duty=0.524", "+gain_mhz=0.342", "+kdco=7153",
                                      "+band16_mhz=901.163", "+fine=125", "+high=2204",
                                      "+low=2002"]),
}

# Cases around the fitted front end (tb/front_end_fits.svh)
# A supply rise of 5 % stays inside 1.14 to 1.26 V at tt and slow only.
for corner in ("tt", "slow"):
    BENCHES[f"model_supply_rise_{corner}"] = ("model_bench", ["+case=supply_ramp", "+supply=1.05",
                                                              f"+corner={corner}"])
for corner in ("tt", "slow", "fast"):
    for fcw in ("14.4", "18.0", "19.2"):
        BENCHES[f"model_cold_{fcw.replace('.', '_')}_{corner}"] = \
            ("model_bench", ["+case=cold", f"+fcw={fcw}", f"+corner={corner}"])
    BENCHES[f"model_band_ends_{corner}"] = ("model_bench", ["+case=band_ends", f"+corner={corner}"])
    BENCHES[f"model_supply_sag_{corner}"] = ("model_bench", ["+case=supply_ramp", "+supply=0.95",
                                                             f"+corner={corner}"])
    BENCHES[f"model_tone_{corner}"] = ("model_bench", ["+case=tone", "+fcw=18.0", f"+corner={corner}"])
    BENCHES[f"model_preset_period_{corner}"] = ("model_bench", ["+case=preset_period", f"+corner={corner}"])
    for name in ("small_write", "large_write", "slow_reference", "dead_fine"):
        BENCHES[f"model_{name}_{corner}"] = ("model_bench", [f"+case={name}", f"+corner={corner}"])

# Temperature drift after lock, from each end of -40 to 125 C to the other,
# with the DCO's drift at the corner's process and supply
# (tb/front_end_drift.svh); at slow also at FCW 19.2, where the hand-overs
# fall between the top bands in use
DRIFTS = {}
for corner in ("tt", "slow", "fast"):
    DRIFTS[f"model_warm_{corner}"] = (corner, "18.33", "cold", "hot")
    DRIFTS[f"model_cool_{corner}"] = (corner, "18.33", "hot", "cold")
DRIFTS["model_warm_top_slow"] = ("slow", "19.2", "cold", "hot")
DRIFTS["model_cool_top_slow"] = ("slow", "19.2", "hot", "cold")
DRIFTS["model_warm_sag_tt"] = ("tt", "18.33", "cold_high", "hot_low")
for name, (corner, fcw, start, end) in DRIFTS.items():
    BENCHES[name] = ("model_bench", ["+case=drift", f"+fcw={fcw}", f"+from={start}", f"+to={end}",
                                     f"+corner={corner}"])

# Range guards of the register loads and the preset-mode rail
for name in ("fcw_range", "kdco_floor", "preset_rail"):
    BENCHES[f"model_{name}_tt"] = ("model_bench", [f"+case={name}", "+corner=tt"])
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")
LOCK_CHANGE = re.compile(r"^lock_change (\S+) (\S+)$")
RUN_END = re.compile(r"^run_end (\S+)$")
DRIFT_RESULT = re.compile(r"^drift_result \S+ \S+ \S+ (\d+) ([01]) (\d+) (\d+)$")

# A cold start must hold lock to the end of a run at least this long past
# its assertion (the model bench's rule for lock_us)
HOLD_S = 5e-6


@dataclass
class BenchResult:
    name: str
    compiled: bool
    compile_log: str = ""
    output: str = ""
    passes: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    summary: tuple = None
    unknown_outputs: int = None
    held: list = field(default_factory=list)
    not_held: list = field(default_factory=list)
    drift_lost: bool = None

    @property
    def complete(self):
        return (self.compiled and self.summary is not None
                and self.summary == (len(self.passes), len(self.failures)))


def sources():
    # Bench files first, so that their timescale also covers the RTL.
    return sorted(str(path) for path in (ROOT / "tb").glob("*.sv")) + \
        sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def run_bench(name, folder):
    module, arguments = BENCHES[name]
    image = Path(folder) / f"{module}.vvp"
    build_log = ""
    if not image.exists():
        build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image), "-s", module,
                                *sources()], capture_output=True, text=True, cwd=ROOT)
        build_log = build.stdout + build.stderr
        if build.returncode != 0:
            image.unlink(missing_ok=True)
            return BenchResult(name, False, build_log)
    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                         cwd=folder, timeout=600)
    result = BenchResult(name, True, build_log, run.stdout + run.stderr)
    lines = [line.strip() for line in run.stdout.splitlines() if line.strip()]
    for line in lines:
        if line.startswith("PASS "):
            result.passes.append(line[5:])
        elif line.startswith("FAIL "):
            result.failures.append(line[5:])
        elif UNKNOWN.match(line):
            result.unknown_outputs = int(UNKNOWN.match(line).group(1))
    # The tally must be the last line before the simulator's own $finish note.
    tally = [line for line in lines if not line.startswith(("PASS ", "FAIL "))
             and "$finish" not in line]
    if tally and SUMMARY.match(tally[-1]):
        match = SUMMARY.match(tally[-1])
        result.summary = (int(match.group(1)), int(match.group(2)))
    if "+case=cold" in arguments:
        judge_hold(result, lines)
    if "+case=drift" in arguments:
        drifts = [DRIFT_RESULT.match(line).groups() for line in lines if DRIFT_RESULT.match(line)]
        if len(drifts) == 1:
            result.drift_lost = int(drifts[0][0]) > 0 or drifts[0][1] == "1"
    return result


def judge_hold(result, lines):
    """Judges the cold start's lock changes as model/loop.py judges lock_us."""
    changes = [LOCK_CHANGE.match(line).groups() for line in lines if LOCK_CHANGE.match(line)]
    ends = [RUN_END.match(line).group(1) for line in lines if RUN_END.match(line)]
    try:
        if len(ends) != 1:
            raise ValueError(f"{len(ends)} run_end lines, not one")
        times = [float(time) * 1e-9 for time, _ in changes]
        values = [int(value) if value in ("0", "1") else -1 for _, value in changes]
        asserted = lock_hold_time(times, values, float(ends[0]) * 1e-9, HOLD_S)
        result.held.append(f"lock asserted at {asserted * 1e6:.4g} us of simulated time held to the end of the run at "
                           f"{float(ends[0]) * 1e-3:.4g} us (at least {HOLD_S * 1e6:.3g} us)")
    except NotHeld as reason:
        result.not_held.append(f"lock not held: {reason}")
    except ValueError as reason:
        result.not_held.append(f"lock changes unreadable: {reason}")


def main():
    failures = 0
    unknown = 0
    drift_losses = 0
    with tempfile.TemporaryDirectory(prefix="logic_benches_") as folder:
        for name in BENCHES:
            result = run_bench(name, folder)
            if not result.complete:
                failures += 1
                print(f"{name}: incomplete run")
                print(result.compile_log + result.output)
            for text in result.failures + result.not_held:
                print(f"{name}: FAIL {text}")
            failures += len(result.failures) + len(result.not_held)
            # A drift case whose result line is missing counts as a loss.
            if name in DRIFTS and result.drift_lost is not False:
                drift_losses += 1
                print(f"{name}: lock lost or band search rerun during the drift")
            if name == "reset_bench":
                unknown = result.unknown_outputs if result.unknown_outputs is not None else -1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"drift_losses = {drift_losses}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
