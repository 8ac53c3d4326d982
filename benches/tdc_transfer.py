# ============================================================================
# tdc_transfer.py      TDC step, span, DNL and INL from timing
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.edges import edge_times
from measure.tdc_timing import (KINDS, bin_edges, decided_bits, level_crossings, sampler_offsets,
                                timing_linearity, worst_of_kinds)
from measure.waveform import read_wrdata

SAMPLERS    = 40
LEAF        = 10
CONVERSIONS = 16


def fail(text):
    raise SystemExit(f"tdc_transfer.py: {text}")


def one_edge(t, v, level, kind, what):
    found = edge_times(t, v, level, kind, hysteresis=level / 2)
    if found.size != 1:
        fail(f"{found.size} {kind} edges of {what}, not 1")
    return float(found[0])


def settle_times(t, wave, edges, period, mid, supply):
    """Time from each fref edge to the last entry of each q into its decided band."""
    settle = np.zeros((edges.size, SAMPLERS))
    for k in range(SAMPLERS):
        q = wave[f"v(q{k})"]
        for i, edge in enumerate(edges):
            span = np.flatnonzero((t >= edge) & (t <= edge + period / 2))
            near = span[np.abs(q[span] - mid) < supply / 4]
            settle[i, k] = t[near[-1] + 1] - edge if near.size else 0.0
    return settle


def timing_method(folder):
    """Step, sampler offsets, bin edges and linearity of each kind from the chain and sampler runs."""
    chain = read_wrdata(folder / "tdc_chain.txt")
    samplers = read_wrdata(folder / "tdc_samplers.txt")

    # Chain run
    t = chain["time"]
    supply = float(np.max(chain["v(fref)"]))
    mid = supply / 2
    steps = np.diff(t)
    if steps.max() > 1.001e-12:
        fail(f"the chain run took a step of {steps.max() * 1e12:.3f} ps, more than 1 ps")
    ckv = {"rise": one_edge(t, chain["v(ckv)"], mid, "rise", "ckv"),
           "fall": one_edge(t, chain["v(ckv)"], mid, "fall", "ckv")}
    fref = one_edge(t, chain["v(fref)"], mid, "rise", "fref in the chain run")
    if not ckv["rise"] < ckv["fall"] < fref:
        fail("the chain run's edges are out of order (ckv rise, ckv fall, fref)")
    arrivals = np.array([one_edge(t, chain[f"v(xtdc.clk{j})"], mid, "rise", f"clk{j}") - fref
                         for j in range(SAMPLERS // LEAF)])

    # Both edges travel the chain at once, so every tap crosses twice between
    # the ckv rise and fref, the rising edge's wave first. The step is the
    # mean tap delay over the 40 stages.
    def crossings(v, level):
        return level_crossings(t, v, level, ckv["rise"], fref, 2)

    try:
        first, last = crossings(chain["v(xtdc.tap0)"], mid), crossings(chain["v(xtdc.tap40)"], mid)
    except ValueError as error:
        fail(f"chain run: {error}")
    if not first[0] < last[0] < fref and first[1] < last[1]:
        fail("the ckv edges do not reach tap 40 in order before fref")
    step = float(np.mean(last - first)) / 40

    # Sampler run: conversions on the differential ramp
    ts = samplers["time"]
    edges = edge_times(ts, samplers["v(fref)"], mid, "rise", hysteresis=mid)
    if edges.size != CONVERSIONS:
        fail(f"{edges.size} fref edges in the sampler run, {CONVERSIONS} expected")
    period = float(np.median(np.diff(edges)))

    # q is read at the fref fall, about when the logic captures it on the ckr
    # fall, and again before the next fref edge, once the amplifier has
    # precharged. A bit that turns late at an input near its offset is
    # metastable, not a code, so a bit within vdd/4 of mid-supply at either
    # read fails the run.
    reads = {"at the fref fall": edges + period / 2, "before the next edge": edges + period - 0.5e-9}
    if reads["before the next edge"][-1] > ts[-1]:
        fail("the sampler run ends before the last conversion is read")
    levels = {name: np.column_stack([np.interp(at, ts, samplers[f"v(q{k})"]) for k in range(SAMPLERS)])
              for name, at in reads.items()}
    try:
        bits = {name: decided_bits(level, supply) for name, level in levels.items()}
    except ValueError as error:
        fail(f"undecided conversion: {error}")
    if np.any(bits["at the fref fall"] != bits["before the next edge"]):
        fail("a q bit changed between the fref fall and the next fref edge")

    settle = settle_times(ts, samplers, edges, period, mid, supply)
    leaf_inputs = []
    for j in range(SAMPLERS // LEAF):
        clock = edge_times(ts, samplers[f"v(xtdc.clk{j})"], mid, "rise", hysteresis=mid)
        if clock.size != CONVERSIONS:
            fail(f"{clock.size} clk{j} edges in the sampler run, {CONVERSIONS} expected")
        leaf_inputs.append(np.interp(clock, ts, samplers["v(vp)"] - samplers["v(vn)"]))
    try:
        offsets = np.concatenate([sampler_offsets(leaf_inputs[j], bits["at the fref fall"][:, j * LEAF:(j + 1) * LEAF])
                                  for j in range(SAMPLERS // LEAF)])
    except ValueError as error:
        fail(str(error))
    resolution = float(np.max(np.diff(leaf_inputs[0]))) / 2

    # Bin edges of each kind of ckv edge: tap k minus tapb k crosses the
    # offset of sampler k, less the clock arrival at its leaf
    pairs = np.empty((SAMPLERS, 2))
    for k in range(SAMPLERS):
        try:
            pairs[k] = crossings(chain[f"v(xtdc.tap{k})"] - chain[f"v(xtdc.tapb{k})"], offsets[k])
        except ValueError as error:
            fail(f"tap pair {k}: {error}")
    result, times = {}, {}
    for index, kind in enumerate(KINDS):
        times[kind] = pairs[:, index] - ckv[kind]
        result[kind] = timing_linearity(bin_edges(times[kind], np.repeat(arrivals, LEAF)))

    return {"step": step, "offsets": offsets, "arrivals": arrivals, "times": times, "result": result,
            "edges": {kind: bin_edges(times[kind], np.repeat(arrivals, LEAF)) for kind in KINDS},
            "settle": settle, "resolution": resolution, "supply": supply}


def report(figures):
    offsets, times, result = figures["offsets"], figures["times"], figures["result"]
    print(f"{'k':>3} {'offset mV':>9} {'rise edge ps':>12} {'fall edge ps':>12}")
    for k in range(SAMPLERS):
        print(f"{k:3d} {offsets[k] * 1e3:+9.1f} {times['rise'][k] * 1e12:12.2f} {times['fall'][k] * 1e12:12.2f}")
    print(f"{'bin':>3} {'rise ps':>8} {'rise DNL':>9} {'rise INL':>9} {'fall ps':>8} {'fall DNL':>9} {'fall INL':>9}")
    rise, fall = result["rise"], result["fall"]
    for k in range(rise["widths"].size):
        print(f"{k:3d} {rise['widths'][k] * 1e12:8.2f} {rise['dnl'][k]:+9.3f} {rise['inl'][k]:+9.3f} "
              f"{fall['widths'][k] * 1e12:8.2f} {fall['dnl'][k]:+9.3f} {fall['inl'][k]:+9.3f}")
    print("clock arrival after fref (ps): " + " ".join(f"{value * 1e12:.2f}" for value in figures["arrivals"]))

    dnl, dnl_kind, dnl_bin = worst_of_kinds(result, "dnl")
    inl, inl_kind, inl_bin = worst_of_kinds(result, "inl")
    print(f"worst DNL {dnl:+.4f} LSB ({dnl_kind} bin {dnl_bin}), worst INL {inl:+.4f} LSB ({inl_kind} bin {inl_bin})")
    print(f"step_ps = {figures['step'] * 1e12:.4f}")
    print(f"span_ps = {40 * figures['step'] * 1e12:.2f}")
    print(f"dnl_lsb = {abs(dnl):.4f}")
    print(f"inl_lsb = {abs(inl):.4f}")
    print(f"bin_lsb_ps = {np.mean([result[kind]['lsb'] for kind in KINDS]) * 1e12:.3f}")
    print(f"offset_max_mv = {np.max(np.abs(offsets)) * 1e3:.2f}")
    print(f"offset_resolution_mv = {figures['resolution'] * 1e3:.2f}")
    print(f"q_settle_ps = {figures['settle'].max() * 1e12:.1f}")
    print("undecided_bits = 0")


def main():
    report(timing_method(Path(os.environ.get("SIGNOFF_DIR", "."))))

if __name__ == "__main__":
    main()
