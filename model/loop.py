# ============================================================================
# loop.py      Closed-loop bench: block fits, settling run, transistor run
# ============================================================================

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from measure.agreement import agreement_pct
from measure.edges import edge_times
from measure.frequency import frequency_error_ppm, phase_error_cycles
from measure.power import average_power_mw
from measure.spur import reference_spur_dbc
from measure.waveform import read_wrdata
from model import behavioural_loop, fit, spice

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
FCW = 18.0
FCW_STEP = 18.06
PRESET_PHASE = 0.3
PHASE_OFFSET = 0.25
SETTLE_CYCLES = 30
MEASURE_CYCLES = 30
STEP_CYCLES = 30
TRANSISTOR_CYCLES = 10
ALL_BLOCKS = {"dco", "tdc", "counter", "retimer"}

# ----------------------------------------------------------------------------
# Preset from the fits
# ----------------------------------------------------------------------------


def preset_from(block_fit):
    """Codes, period and gain that the loop starts from, as the fits predict them."""
    target = FCW * F_REF
    fine = int(round(block_fit.fine_for(target)))
    if not 32 <= fine <= 223:
        raise SystemExit(f"the fitted lock code {fine} at band {block_fit.band} lies outside 32 to 223")
    period = 1 / target
    steps = period / block_fit.step
    return {
        "band": block_fit.band,
        "fine": fine,
        "high": steps * block_fit.duty,
        "low": steps * (1 - block_fit.duty),
        "kdco": block_fit.k_fine + 2 * block_fit.k_fine2 * (fine - 128),
        "phase_offset": PHASE_OFFSET,
        "preset_phase": PRESET_PHASE,
    }


def model_fit(block_fit):
    """The fitted parameters in the form that the behavioural deck reads."""
    return {
        "f_center": block_fit.f_center,
        "band_center": block_fit.band,
        "k_fine": block_fit.k_fine,
        "k_fine2": block_fit.k_fine2,
        "band_ratio": block_fit.band_ratio,
        "duty": block_fit.duty,
        "tdc_step": block_fit.step,
        "retimer_clk_to_q": block_fit.retimer_delay,
    }

# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------


def read_run(paths, vdd):
    waves = read_wrdata(paths["waves"], ["clk_out", "fref_b"])
    t = waves["time"]
    return {
        "t": t,
        "out": edge_times(t, waves["clk_out"], vdd / 2, "rise"),
        "ref": edge_times(t, waves["fref_b"], vdd / 2, "rise"),
    }


def trajectory(edges, first_ref, cycles, fcw):
    """Output phase against FCW times the reference phase over cycles reference edges."""
    ref = edges["ref"][first_ref:first_ref + cycles + 1]
    if ref.size < cycles + 1:
        raise SystemExit(f"the run holds {ref.size} reference edges from edge {first_ref}, not {cycles + 1}")
    return phase_error_cycles(edges["out"], ref, fcw)


def tracking_start(paths, vdd):
    """The reference edge at which the fine code first leaves its preset value."""
    fine = read_wrdata(paths["codes"], behavioural_loop.FINES)
    t = fine["time"]
    code = sum((fine[name] > vdd / 2).astype(int) << (7 - k) for k, name in enumerate(behavioural_loop.FINES))
    return t, code

# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------


def settling_run(corner, block_fit, preset, release_cycles, log):
    folder = corner.folder / "settling"
    host_start = release_cycles + 4
    step_cycle = host_start + 12 + SETTLE_CYCLES + MEASURE_CYCLES
    stop_ns = 1000 * (2.5 + (step_cycle + STEP_CYCLES + 4) / F_REF * 1e6 / 1000)
    behavioural_loop.write_deck(folder, model_fit(block_fit), preset, FCW, FCW_STEP, step_cycle, stop_ns,
                                transistor=set(), release_cycles=release_cycles, header=corner.header,
                                cells=[corner.netlist], osdi=ROOT / "build" / "dco.osdi")
    started = time.process_time()
    paths = behavioural_loop.run(folder, spiceinit=False)
    log(f"settling run: {paths.get('cpu_s')} s of ngspice CPU")
    return paths, step_cycle


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", choices=["loop"], default="loop")
    arguments = parser.parse_args(argv)
    corner = spice.Corner.from_environment()

    def log(text):
        print(f"# {text}", flush=True)

    block_fit, centre = fit.fit_corner(corner, "xdco.n0", log=log)
    (corner.folder / "fit.json").write_text(json.dumps(block_fit.as_dict(), indent=1))
    preset = preset_from(block_fit)
    log(f"fit: {json.dumps(block_fit.as_dict())}")
    log(f"preset: {json.dumps(preset)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
