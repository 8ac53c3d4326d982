# ============================================================================
# test_make.py      Tests of the corner names and tool checks of make
# ============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAKE = shutil.which("make")


def clean_environment():
    # An outer make, as in make test, passes its own flags and variables down.
    environment = dict(os.environ)
    for name in ("CORNER", "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def dry_run(*arguments, path=None):
    environment = clean_environment()
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([MAKE, "-n", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Corner names
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("given, corner", [("tt", "tt"), ("slow", "slow"), ("ss", "slow"),
                                           ("fast", "fast"), ("ff", "fast")])
def test_corner_and_process_names(given, corner):
    run = dry_run("dco", f"CORNER={given}")

    assert run.returncode == 0, run.stderr
    assert f"dco_tuning --corner {corner}\n" in run.stdout


@pytest.mark.parametrize("target, bench, given, corner", [("loop", "loop", "ss", "slow"),
                                                          ("model", "model", "ff", "fast"),
                                                          ("tdc", "tdc_transfer", "ff", "fast")])
def test_corner_names_of_the_loop_model_and_tdc(target, bench, given, corner):
    run = dry_run(target, f"CORNER={given}")

    assert run.returncode == 0, run.stderr
    assert f" {bench} --corner {corner}" in run.stdout


def test_drift_fits_take_the_three_corners():
    run = dry_run("drift-fits")

    assert run.returncode == 0, run.stderr
    assert "for corner in tt slow fast; do" in run.stdout
    assert "ref_buffer --corner $corner" in run.stdout
    for corner in ("tt", "slow", "fast"):
        assert f"--deck build/drift/{corner}.sp" in run.stdout


def test_tdc_ramp_runs_tt_sample_one():
    run = dry_run("tdc-ramp")

    assert run.returncode == 0, run.stderr
    assert "mos_tt_mismatch" in run.stdout and ".option seed=1" in run.stdout
    assert "ngspice -b run.sp" in run.stdout
    assert "benches/tdc_ramp.py" in run.stdout


def test_default_corner_is_typical():
    run = dry_run("dco_step")

    assert run.returncode == 0, run.stderr
    assert "dco_step --corner tt\n" in run.stdout


@pytest.mark.parametrize("given", ["sf", "TT", "slow,fast", ""])
def test_other_corner_refused_before_any_work(given):
    run = dry_run("dco", f"CORNER={given}")

    assert run.returncode != 0
    assert "use tt, slow (or ss), fast (or ff)" in run.stderr
    assert run.stdout == ""


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def test_missing_tools_named_before_any_work(tmp_path):
    run = dry_run("dco", path=str(tmp_path))

    assert run.returncode != 0
    assert "ngspice signoff not found on PATH" in run.stderr
    assert run.stdout == ""


def test_integer_spurs_needs_icarus_before_any_work(tmp_path):
    run = dry_run("integer-spurs", path=str(tmp_path))

    assert run.returncode != 0
    assert "iverilog vvp not found on PATH, needed by make integer-spurs" in run.stderr
    assert run.stdout == ""


def test_integer_spurs_runs_four_at_once():
    run = dry_run("integer-spurs")

    assert run.returncode == 0, run.stderr
    assert "tb/integer_spurs.py --jobs 4" in run.stdout


def test_results_needs_the_run_named():
    run = subprocess.run([MAKE, "results", "RUN="], cwd=ROOT, env=clean_environment(),
                         capture_output=True, text=True)

    assert run.returncode != 0
    assert "name the run" in run.stderr


def test_layout_draws_checks_extracts_then_reruns_the_loop():
    run = dry_run("-B", "layout", "CORNER=ss")   # every step, whatever is built

    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    order = ["layout/dco.py --out build/layout/dco.gds", "signoff extract signoff/dco.toml dco -D merged=",
             "layout/parallel.py", "signoff run signoff/dco.toml --only drc,lvs,pex",
             "signoff sim signoff/kitdcsynth.toml loop --corner slow"]
    found = [next((index for index, line in enumerate(lines) if step in line), None) for step in order]
    assert None not in found, run.stdout
    assert found == sorted(found)
