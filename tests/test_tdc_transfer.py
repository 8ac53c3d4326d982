# ============================================================================
# test_tdc_transfer.py      TDC bench script on made-up runs
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SUPPLY = 1.2
STEP   = 50e-12
EDGE   = 40e-12

sys.path.insert(0, str(ROOT / "benches"))

from tdc_transfer import timing_method  # noqa: E402


def ramp(t, at, rising):
    """0 to SUPPLY (or back) with a linear edge of EDGE centred on at."""
    level = np.clip((t - at) / EDGE + 0.5, 0, 1)
    return SUPPLY * (level if rising else 1 - level)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.14e}" for value in row) + "\n")


def runs(folder, late_pair=None, late=0.0, offsets=None, undecided=None):
    """Chain and sampler runs of an ideal TDC: taps STEP apart, clocks 170 ps after fref."""
    offsets = np.zeros(40) if offsets is None else np.asarray(offsets)

    # Chain run: ckv rises at 0.3 ns and falls at 0.96 ns, fref rises at 4.7 ns
    t = np.arange(0, 5.4e-9, 1e-12)
    rise, fall, fref = 0.3e-9, 0.96e-9, 4.7e-9
    chain = {"time": t, "v(ckv)": np.where(t < fall - EDGE, ramp(t, rise, True), ramp(t, fall, False)),
             "v(fref)": ramp(t, fref, True)}
    for j in range(4):
        chain[f"v(xtdc.clk{j})"] = ramp(t, fref + 170e-12, True)
    for k in range(41):
        delay = 150e-12 + k * STEP + (late if k == late_pair else 0.0)
        # Tap k is ckv after k + 3 inversions
        first = (k % 2) == 1
        tap = np.where(t < fall - EDGE / 2 + delay - 0.2e-9,
                       ramp(t, rise + delay, first), ramp(t, fall + delay, not first))
        chain[f"v(xtdc.tap{k})"] = tap
        chain[f"v(xtdc.tapb{k})"] = SUPPLY - tap
    write(folder / "tdc_chain.txt", chain)

    # Sampler run: 16 conversions every 20 ns on -150 to +150 mV
    edges = 4.7e-9 + 20e-9 * np.arange(16)
    fine = np.concatenate([edge + np.arange(-0.2e-9, 1.2e-9, 5e-12) for edge in edges])
    fine = np.concatenate([fine, np.concatenate([edge + 10e-9 + np.arange(-0.2e-9, 0.2e-9, 5e-12) for edge in edges])])
    ts = np.unique(np.round(np.concatenate([np.linspace(0, 324.5e-9, 650), fine]) * 1e15)) * 1e-15
    vd = np.interp(ts, [4.6e-9, 304.6e-9], [-0.15, 0.15])
    samplers = {"time": ts, "v(fref)": sum(ramp(ts, edge, True) - ramp(ts, edge + 10e-9, True) for edge in edges),
                "v(vp)": SUPPLY / 2 + vd / 2, "v(vn)": SUPPLY / 2 - vd / 2}
    for j in range(4):
        samplers[f"v(xtdc.clk{j})"] = sum(ramp(ts, edge + 170e-12, True) - ramp(ts, edge + 10e-9, True)
                                          for edge in edges)
    inputs = np.interp(edges + 170e-12, ts, vd)
    for k in range(40):
        q = np.zeros(ts.size)
        for i, edge in enumerate(edges):
            inside = (ts >= edge + 0.4e-9) & (ts < (edges[i + 1] + 0.4e-9 if i + 1 < edges.size else np.inf))
            q[inside] = SUPPLY if inputs[i] > offsets[k] else 0.0
        if undecided == k:
            q[(ts > edges[9] + 0.4e-9) & (ts < edges[10])] = SUPPLY / 2
        samplers[f"v(q{k})"] = q
    write(folder / "tdc_samplers.txt", samplers)


def test_ideal_tdc_reads_its_step_and_no_dnl(tmp_path):
    runs(tmp_path)
    figures = timing_method(tmp_path)
    assert figures["step"] == pytest.approx(STEP, rel=1e-3)
    for kind in ("rise", "fall"):
        assert figures["result"][kind]["lsb"] == pytest.approx(STEP, rel=1e-3)
        assert np.allclose(figures["result"][kind]["dnl"], 0, atol=2e-3)
    assert np.allclose(figures["arrivals"], 170e-12, atol=0.5e-12)


def test_late_tap_pair_widens_the_bin_before_it(tmp_path):
    runs(tmp_path, late_pair=11, late=STEP / 4)
    for kind in ("rise", "fall"):
        dnl = timing_method(tmp_path)["result"][kind]["dnl"]
        assert dnl[10] == pytest.approx(0.25, abs=0.01)
        assert dnl[11] == pytest.approx(-0.25, abs=0.01)


def test_sampler_offset_moves_its_edge_by_the_pair_direction(tmp_path):
    # The pair moves 2.4 V in 40 ps, so an offset of +60 mV is reached 1 ps
    # after the crossing where tap 20 rises (falling ckv) and 1 ps before it
    # where tap 20 falls (rising ckv)
    offsets = np.zeros(40)
    offsets[20] = 0.06
    runs(tmp_path, offsets=offsets)
    figures = timing_method(tmp_path)
    assert figures["offsets"][20] == pytest.approx(0.06, abs=0.0101)
    rise, fall = figures["result"]["rise"]["widths"], figures["result"]["fall"]["widths"]
    assert rise[19] - STEP == pytest.approx(-1e-12, abs=0.2e-12)
    assert fall[19] - STEP == pytest.approx(1e-12, abs=0.2e-12)
    assert rise[20] - STEP == pytest.approx(1e-12, abs=0.2e-12)


def test_undecided_bit_fails_the_bench(tmp_path):
    runs(tmp_path, undecided=7)
    with pytest.raises(SystemExit, match="undecided conversion"):
        timing_method(tmp_path)


def test_missing_run_fails_the_bench(tmp_path):
    runs(tmp_path)
    (tmp_path / "tdc_samplers.txt").unlink()
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "tdc_transfer.py")], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert run.returncode != 0
    assert "dnl_lsb" not in run.stdout
