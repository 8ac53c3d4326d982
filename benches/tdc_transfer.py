# ============================================================================
# tdc_transfer.py      DNL and INL of the TDC code-density ramp
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.edges import edge_times
from measure.histogram import tdc_linearity, worst
from measure.waveform import read_wrdata

SAMPLERS = 40


def deck_figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"tdc_transfer.py: {name} printed {len(found)} times by the deck")
    return float(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()
    ramp = deck_figure(log, "ramp_ps") * 1e-12
    step = deck_figure(log, "step_ps") * 1e-12
    conversions = int(deck_figure(log, "conversions"))
    warmup = int(deck_figure(log, "warmup"))
    tref = deck_figure(log, "tref_ps") * 1e-12

    wave = read_wrdata(folder / "tdc_ramp.txt")
    t = wave["time"]
    fref = wave["v(fref)"]
    supply = float(np.max(fref))

    # Sampler bits, read as the next conversion starts. The ramp runs fref at
    # about 900 MHz, so a bit that is still resolving is read at mid-supply
    # and counted.
    edges = edge_times(t, fref, supply / 2, hysteresis=supply / 4)
    edges = edges[edges + tref <= t[-1]]
    if edges.size != conversions:
        raise SystemExit(f"tdc_transfer.py: {edges.size} fref edges read, {conversions} expected")
    edges = edges[warmup:]
    q = np.empty((edges.size, SAMPLERS), dtype=int)
    undecided = 0
    for k in range(SAMPLERS):
        level = np.interp(edges + tref, t, wave[f"v(q{k})"])
        undecided += int(np.sum(np.abs(level - supply / 2) < supply / 4))
        q[:, k] = level > supply / 2

    # Histogram of each edge kind
    result = tdc_linearity(q)
    print(f"{'code':>4} {'rise width':>10} {'rise DNL':>9} {'rise INL':>9} {'fall width':>10} {'fall DNL':>9} {'fall INL':>9}")
    rise, fall = result["rise"], result["fall"]
    for j in range(rise["widths"].size):
        print(
            f"{j:4d} {rise['widths'][j]:10.2f} {rise['dnl'][j]:+9.3f} {rise['inl'][j]:+9.3f} "
            f"{fall['widths'][j]:10.2f} {fall['dnl'][j]:+9.3f} {fall['inl'][j]:+9.3f}"
        )

    dnl = {kind: worst(result[kind]["dnl"]) for kind in result}
    inl = {kind: worst(result[kind]["inl"]) for kind in result}
    lsb = np.mean([result[kind]["widths"].mean() for kind in result]) * ramp
    missing = sum(int(np.sum(result[kind]["widths"] == 0)) for kind in result)
    for kind in result:
        print(f"worst {kind}: DNL {dnl[kind]:+.3f} LSB, INL {inl[kind]:+.3f} LSB")
    print(f"code LSB {lsb * 1e12:.2f} ps against a chain step of {step * 1e12:.2f} ps")

    print(f"dnl_lsb = {max(abs(value) for value in dnl.values()):.4f}")
    print(f"inl_lsb = {max(abs(value) for value in inl.values()):.4f}")
    print(f"code_lsb_ps = {lsb * 1e12:.3f}")
    print(f"missing_codes = {missing}")
    print(f"undecided_bits = {undecided}")


if __name__ == "__main__":
    main()
