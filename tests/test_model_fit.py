# ============================================================================
# test_model_fit.py      Tests of the TDC and counter timing fits
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.edges import edge_times
from model import fit
from model.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
LEVEL = VDD / 2
DT = 1e-12
RAMP = 20e-12

PERIOD = 1.1e-9
STEP = 43e-12
INSERTION_RISE = 120e-12
INSERTION_FALL = 135e-12
APERTURE = 240e-12
CLK_TO_Q = 410e-12
REFERENCE = (3.3e-9, 3.3e-9 + 4.5 * PERIOD)
STOP = 12e-9

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------


def ramps(t, times, levels, initial):
    """Piecewise-linear wave through each (time, level), crossing mid-supply at time."""
    points_t, points_v = [t[0]], [initial]
    for time, level in sorted(zip(times, levels)):
        points_t += [time - RAMP / 2, time + RAMP / 2]
        points_v += [points_v[-1], level]
    points_t.append(t[-1])
    points_v.append(points_v[-1])
    return np.interp(t, points_t, points_v)


def clock(t, period, first, duty=0.5):
    rises = np.arange(first, t[-1] - period, period)
    falls = rises + duty * period
    times = np.concatenate([rises, falls])
    levels = np.concatenate([np.full(rises.size, VDD), np.zeros(falls.size)])
    return ramps(t, times, levels, 0.0), rises, falls


def tap_wave(t, rises, falls, k, insertion_rise, insertion_fall, step):
    # Tap 0 is ckv inverted, and each stage inverts again
    high, low = (0.0, VDD) if k % 2 == 0 else (VDD, 0.0)
    times = np.concatenate([rises + insertion_rise, falls + insertion_fall]) + k * step
    levels = np.concatenate([np.full(rises.size, high), np.full(falls.size, low)])
    return ramps(t, times, levels, low)


def chain_waves(aperture=APERTURE, clk_to_q=CLK_TO_Q, insertion_rise=INSERTION_RISE,
                insertion_fall=INSERTION_FALL, stuck=None, reference=REFERENCE):
    """Waves of an ideal chain and samplers, with q at mid-supply before the first edge."""
    t = np.arange(0.0, STOP, DT)
    ckv, rises, falls = clock(t, PERIOD, 0.5e-9)
    ref_levels = np.concatenate([np.full(len(reference), VDD), np.zeros(len(reference))])
    fref_b = ramps(t, list(reference) + [edge + 2e-9 for edge in reference], ref_levels, 0.0)
    wave = {"time": t, "ckv": ckv, "fref_b": fref_b}
    for k in range(41):
        wave[f"tap{k}"] = tap_wave(t, rises, falls, k, insertion_rise, insertion_fall, STEP)
    for k in range(40):
        bits = [np.interp(edge + aperture, t, wave[f"tap{k}"]) > LEVEL for edge in reference]
        if stuck == k:
            bits = [True] * len(bits)
        levels = [VDD * bit for bit in bits]
        wave[f"q{k}"] = ramps(t, [edge + clk_to_q for edge in reference], levels, LEVEL)
    return wave


def counter_waves(clk_to_q=240e-12, sample_to_q=230e-12, extra=False):
    """Waves of an ideal counter at PERIOD with ckr half a period after a ckv rise."""
    t = np.arange(0.0, 22e-9, 2 * DT)
    ckv, rises, _ = clock(t, PERIOD, 0.5e-9)
    samples = rises[[3, 7, 10, 14, 17]] + PERIOD / 2
    ckr = ramps(t, np.concatenate([samples, samples + 1.5e-9]),
                np.concatenate([np.full(samples.size, VDD), np.zeros(samples.size)]), 0.0)
    start = 5
    counts = [(start + n + 1) % 32 for n in range(rises.size)]
    wave = {"time": t, "ckv_cnt": ckv, "ckr": ckr}
    for bit in range(5):
        levels = [VDD * ((count >> bit) & 1) for count in counts]
        wave[f"q{bit}"] = ramps(t, rises + clk_to_q, levels, VDD * ((start >> bit) & 1))
    sampled = [start + np.count_nonzero(rises < edge) + (extra and index >= 3) for index, edge in enumerate(samples)]
    for bit in range(5):
        levels = [VDD * ((count >> bit) & 1) for count in sampled]
        wave[f"cnt{bit}"] = ramps(t, samples + sample_to_q, levels, 0.0)
    wave["wrap1"] = wave["wrap0"] = np.zeros(t.size)
    return wave

# ----------------------------------------------------------------------------
# TDC
# ----------------------------------------------------------------------------


def test_chain_line_reads_step_and_both_insertions():
    wave = chain_waves()
    taps = [wave[f"tap{k}"] for k in range(41)]
    step, rise, fall = fit.chain_line(*fit.chain_edges(wave["time"], wave["ckv"], taps, LEVEL, 4e-9, 9e-9))
    assert step == pytest.approx(STEP, abs=0.2e-12)
    assert rise == pytest.approx(INSERTION_RISE, abs=1e-12)
    assert fall == pytest.approx(INSERTION_FALL, abs=1e-12)


@pytest.mark.parametrize("rise, fall", [(INSERTION_RISE, INSERTION_FALL), (INSERTION_FALL, INSERTION_RISE)])
def test_chain_line_keeps_rise_and_fall_apart_in_both_orders(rise, fall):
    wave = chain_waves(insertion_rise=rise, insertion_fall=fall)
    taps = [wave[f"tap{k}"] for k in range(41)]
    _, got_rise, got_fall = fit.chain_line(*fit.chain_edges(wave["time"], wave["ckv"], taps, LEVEL, 4e-9, 9e-9))
    assert got_rise == pytest.approx(rise, abs=1e-12)
    assert got_fall == pytest.approx(fall, abs=1e-12)


@pytest.mark.parametrize("aperture", [90e-12, 240e-12, 400e-12])
def test_chain_timing_finds_sampling_instant_and_clock_to_q(aperture):
    timing = fit.chain_timing(chain_waves(aperture=aperture), LEVEL)
    assert timing.aperture_width < STEP
    assert abs(timing.aperture - aperture) <= timing.aperture_width / 2 + 1e-12
    assert timing.clk_to_q == pytest.approx(CLK_TO_Q, abs=2e-12)
    assert timing.changed_bits >= fit.MIN_CHANGED_BITS


def test_sampling_before_the_reference_edge_reads_negative():
    timing = fit.chain_timing(chain_waves(aperture=-60e-12), LEVEL)
    assert timing.aperture == pytest.approx(-60e-12, abs=STEP / 2)


def test_stuck_bit_fails():
    with pytest.raises(SimulationError, match="bits wrong"):
        fit.chain_timing(chain_waves(stuck=11), LEVEL)


def test_too_few_changed_bits_fail():
    # A whole number of clock periods between the edges changes no bit
    reference = (REFERENCE[0], REFERENCE[0] + 5 * PERIOD)
    with pytest.raises(SimulationError, match="fewer than"):
        fit.chain_timing(chain_waves(reference=reference), LEVEL)


def test_one_reference_edge_fails():
    wave = chain_waves()
    t = wave["time"]
    wave["fref_b"] = np.where(t > 6e-9, 0.0, wave["fref_b"])
    with pytest.raises(SimulationError, match="reference edges"):
        fit.chain_timing(wave, LEVEL)


def test_missing_tap_fails():
    wave = chain_waves()
    del wave["tap7"]
    with pytest.raises(KeyError):
        fit.chain_timing(wave, LEVEL)


def test_clock_to_output_takes_the_median_over_a_slow_bit():
    t = np.arange(0.0, 3e-9, DT)
    clk = ramps(t, [1e-9], [VDD], 0.0)
    bits = [ramps(t, [1e-9 + delay], [VDD], 0.0) for delay in (300e-12, 310e-12, 320e-12, 900e-12)]
    delay, count = fit.clock_to_output(t, clk, bits, LEVEL, 0.5e-9, 4)
    assert delay == pytest.approx(315e-12, abs=1e-12)
    assert count == 4
    with pytest.raises(SimulationError, match="fewer than the 5"):
        fit.clock_to_output(t, clk, bits, LEVEL, 0.5e-9, 5)

# ----------------------------------------------------------------------------
# Counter
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("clk_to_q, sample_to_q", [(240e-12, 120e-12), (120e-12, 240e-12)])
def test_counter_timing_reads_both_delays_in_both_orders(clk_to_q, sample_to_q):
    timing = fit.counter_timing(counter_waves(clk_to_q, sample_to_q), LEVEL)
    assert timing.clk_to_q == pytest.approx(clk_to_q, abs=2e-12)
    assert timing.sample_to_q == pytest.approx(sample_to_q, abs=2e-12)
    assert timing.samples == 3


def test_miscounting_counter_fails():
    with pytest.raises(SimulationError, match="miscounted"):
        fit.counter_timing(counter_waves(extra=True), LEVEL)

# ----------------------------------------------------------------------------
# Behavioural TDC against the fitted line
# ----------------------------------------------------------------------------


def pwl(name, t, v):
    pairs = [f"{a:.6e} {b:.6e}" for a, b in zip(t, v)]
    body = "\n".join("+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))
    return f"v{name} {name} 0 pwl(\n{body}\n+ )"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_behavioural_tdc_gives_the_fitted_codes_and_delay(tmp_path):
    # Rise and fall two steps apart, so that a swap moves the codes
    rise, fall = 80e-12, 166e-12
    wave = chain_waves(insertion_rise=rise, insertion_fall=fall)
    corners = [np.flatnonzero((np.diff(wave[name], prepend=np.nan) != 0) | (np.diff(wave[name], append=np.nan) != 0))
               for name in ("ckv", "fref_b")]
    keep = np.unique(np.concatenate(corners))
    t = wave["time"][keep]
    q = " ".join(f"q{k}" for k in range(40))
    (tmp_path / "tdc.spice").write_text(f"""* behavioural TDC on ideal clocks
.param vdd={VDD}
{pwl("ckv", t, wave["ckv"][keep])}
{pwl("fref_b", t, wave["fref_b"][keep])}
vvdd vdd 0 {VDD}
xtdc ckv fref_b {q} vdd 0 tdc_behavioural step={STEP} insertion_rise={rise}
+ insertion_fall={fall} aperture={APERTURE} clk_to_q={CLK_TO_Q}
.include {ROOT / "model" / "behavioural.spice"}
.control
tran 0.5p {STOP} 0 0.5p
wrdata q.txt {" ".join(f"v(q{k})" for k in range(40))}
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "tdc.spice"], cwd=tmp_path, check=True, capture_output=True)
    data = np.loadtxt(tmp_path / "q.txt")
    times = data[:, 0]
    for index in range(len(REFERENCE)):
        read = REFERENCE[1] - 0.1e-9 if index == 0 else STOP - 0.1e-9
        expected = [np.interp(read, wave["time"], wave[f"q{k}"]) > LEVEL for k in range(40)]
        got = [np.interp(read, times, data[:, 2 * k + 1]) > LEVEL for k in range(40)]
        assert got == expected
    delays = []
    for k in range(40):
        for kind in ("rise", "fall"):
            crossings = edge_times(times, data[:, 2 * k + 1], LEVEL, kind)
            delays += list(crossings[crossings > REFERENCE[1]] - REFERENCE[1])
    assert np.median(delays) == pytest.approx(CLK_TO_Q, abs=2e-12)
