# ============================================================================
# tdc_ramp.py      TDC code-density ramp against the timing method
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure.edges import edge_times
from measure.histogram import tdc_linearity
from measure.tdc_timing import KINDS, fit_aperture, worst_of_kinds
from measure.waveform import read_wrdata
from tdc_transfer import SAMPLERS, report, settle_times, timing_method

RAMP        = 12.5e-12
TIME_STEP   = 12.5e-12
CONVERSIONS = 101
WARMUP      = 2


def fail(text):
    raise SystemExit(f"tdc_ramp.py: {text}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = timing_method(folder)
    report(figures)
    supply = figures["supply"]
    mid = supply / 2

    wave = read_wrdata(folder / "tdc_ramp.txt")
    t = wave["time"]
    longest = float(np.max(np.diff(t)))
    if longest > TIME_STEP * 1.001:
        fail(f"the ramp run took a step of {longest * 1e12:.2f} ps, more than {TIME_STEP * 1e12:.2f} ps")
    edges = edge_times(t, wave["v(fref)"], mid, "rise", hysteresis=mid)
    if edges.size != CONVERSIONS:
        fail(f"{edges.size} fref edges in the ramp run, {CONVERSIONS} expected")
    period = float(np.median(np.diff(edges)))
    rises = edge_times(t, wave["v(ckv)"], mid, "rise", hysteresis=mid)
    falls = edge_times(t, wave["v(ckv)"], mid, "fall", hysteresis=mid)
    phase_steps = np.diff(edges - rises[np.searchsorted(rises, edges) - 1])
    print(f"ckv phase step between conversions: {np.median(phase_steps) * 1e12:.3f} ps "
          f"({phase_steps.min() * 1e12:.3f} to {phase_steps.max() * 1e12:.3f})")

    # q at the fref fall, as in tdc_transfer, and its settling after fref
    levels = np.column_stack([np.interp(edges + period / 2, t, wave[f"v(q{k})"]) for k in range(SAMPLERS)])
    undecided = int(np.sum(np.abs(levels - mid) < supply / 4))
    settle = settle_times(t, wave, edges, period, mid, supply)
    worst_settle = settle[WARMUP:].max(axis=1)
    print(f"q settled {np.median(worst_settle) * 1e12:.0f} ps after fref in the median conversion, "
          f"{worst_settle.max() * 1e12:.0f} ps at worst; {int(np.sum(worst_settle > 1e-9))} conversions "
          f"past 1 ns")
    bits = (levels > mid).astype(int)[WARMUP:]
    instants = edges[WARMUP:]

    # Code density
    density = tdc_linearity(bits)
    print(f"{'code':>4} {'rise steps':>10} {'rise DNL':>9} {'fall steps':>10} {'fall DNL':>9} "
          f"{'rise timing':>11} {'fall timing':>11}")
    timing = figures["result"]
    for j in range(density["rise"]["widths"].size):
        print(f"{j:4d} {density['rise']['widths'][j]:10.1f} {density['rise']['dnl'][j]:+9.3f} "
              f"{density['fall']['widths'][j]:10.1f} {density['fall']['dnl'][j]:+9.3f} "
              f"{timing['rise']['dnl'][j]:+11.3f} {timing['fall']['dnl'][j]:+11.3f}")
    dnl = worst_of_kinds(density, "dnl")
    inl = worst_of_kinds(density, "inl")
    lsb = np.mean([density[kind]["widths"].mean() for kind in KINDS]) * RAMP
    print(f"ramp worst DNL {dnl[0]:+.3f} LSB ({dnl[1]} code {dnl[2]}), worst INL {inl[0]:+.3f} LSB "
          f"({inl[1]} code {inl[2]})")

    # Bits that the timing method's bin edges predict. The edges hold no
    # common aperture after the clock, so that one delay is fitted.
    aperture, unlike, margins = fit_aperture(instants, rises, falls, figures["edges"], bits,
                                             -200e-12, 400e-12, 0.1e-12)
    print(f"aperture after the leaf clock {aperture * 1e12:.1f} ps")
    print(f"ramp_dnl_lsb = {abs(dnl[0]):.4f}")
    print(f"ramp_inl_lsb = {abs(inl[0]):.4f}")
    print(f"ramp_lsb_ps = {lsb * 1e12:.3f}")
    print(f"bits_unlike_timing = {unlike}")
    print(f"unlike_margin_ps = {(margins.max() if unlike else 0.0) * 1e12:.2f}")
    print(f"ramp_q_settle_ps = {worst_settle.max() * 1e12:.1f}")
    print(f"ramp_undecided_bits = {undecided}")
    if undecided:
        fail(f"{undecided} bits within vdd/4 of mid-supply at the fref fall")


if __name__ == "__main__":
    main()
