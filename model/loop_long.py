# ============================================================================
# loop_long.py      Long transistor loop run: lock, spur and supply ripple
# ============================================================================

import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

from measure.frequency import frequency_error_ppm
from measure.spur import NotLocked, reference_spur_dbc, sideband_dbc
from model import fit, loop, spice
from model.behavioural_loop import INTEGRAL_BITS

ROOT = Path(__file__).resolve().parent.parent
F_REF = loop.F_REF
CELLS = ["ref_buffer", "bias", "dco", "tdc", "counter", "retimer", "out_buffer", "decap"]
HEADER_END = re.compile(r"^\.include .*sg13g2_stdcell\.spice")
TITLE = re.compile(r"^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C")
NAMES = {"tt": "tt", "ss": "slow", "ff": "fast"}

SETTLE_CYCLES = 250          # from the first tracking sample, about 4.6 integral time constants
STABLE_CYCLES = 60           # the integral's code within STABLE_CODES of its final value
STABLE_CODES = 1.0
SPUR_CYCLES = 32             # last locked cycles of a stage's locked window
LOCK_CYCLES = 30             # lock_ppm window, as the loop bench's
LEAD_CYCLES = 48             # ripple stage: 32 cycles to the lock detector's assertion and some
LEAD_STABLE_CYCLES = 32      # ripple stage: the integral within STABLE_CODES over the spur window
RIPPLE = ((1e-3, 60), (10e-3, 60))  # volts and reference cycles, one after the other
RIPPLE_SETTLE = 4            # cycles of each ripple window left to the loop's response


def corner_from_deck(deck, folder, extracted):
    """The corner of a signoff deck, with the loop bench's cells and the extracted DCO."""
    lines = Path(deck).read_text().splitlines()
    match = TITLE.match(lines[0]) if lines else None
    if match is None:
        raise SystemExit(f"{deck}: first line is not a signoff corner title")
    end = next((index for index, line in enumerate(lines) if HEADER_END.match(line)), None)
    if end is None:
        raise SystemExit(f"{deck}: no standard-cell include ends the corner header")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(lines[:end + 1]) + "\n")
    if not Path(extracted).is_file():
        raise SystemExit(f"{extracted} is missing: run make gds")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(Path(extracted if cell == "dco" else ROOT / "cells" / f"{cell}.spice")
                               .read_text() + "\n" for cell in CELLS))
    name = NAMES.get(match.group(1), match.group(1))
    return spice.Corner(name, float(match.group(2)), float(match.group(3)), header, netlist, folder)


def stable_since(codes, final, tolerance):
    """First index from which every code lies within tolerance of final."""
    outside = np.flatnonzero(np.abs(codes - final) > tolerance)
    return int(outside[-1]) + 1 if outside.size else 0


def window_spur(run, start, cycles, step_cycles, log, name):
    """Reference spur of cycles reference periods from edge start, or None if the window is not locked."""
    edges, _, _ = run.window(start, cycles)
    times = run.ref[start:start + cycles] + 1.75 / F_REF
    codes = loop.bus_at(run.logic, loop.PHASE_BITS, times)
    settled = np.where(codes >= 2**16, codes - 2**17, codes) / 4096
    move = run.phase(start, cycles)
    fine = run.codes_at_edges(loop.FINE_BITS)[start:start + cycles + 1]
    log(f"{name}: edges {start} to {start + cycles}, logic phase error mean {np.mean(settled):.4f} "
        f"span {np.ptp(settled):.4f} cycle, fine code {int(fine.min())} to {int(fine.max())}, "
        f"output phase span {np.ptp(move):.4f} cycle")
    try:
        return reference_spur_dbc(edges, F_REF, settled, loop.PHASE_OFFSET, loop.LOCK_WINDOW_CYCLES,
                                  output_phase=move, max_move=step_cycles)
    except NotLocked as reason:
        try:
            sideband = f"the sideband reads {sideband_dbc(edges, F_REF):.4g} dBc"
        except ValueError as error:
            sideband = f"nor a sideband ({error})"
        log(f"{name}: not locked ({reason}), so no spur is printed; {sideband}")
        return None
    except ValueError as error:
        log(f"{name}: no spur is printed ({error})")
        return None


def prepare(corner, log, stage):
    """Block fits at the corner and the loop's preset from them."""
    stage(f"block fits at {corner.name} begin")
    block_fit, _ = fit.fit_corner(corner, loop.KICK, log=log)
    preset = loop.preset_from(block_fit)
    log(f"fit: {json.dumps(block_fit.as_dict())}")
    stage("block fits end")
    return block_fit, preset


def transistor_run(corner, name, block_fit, start_preset, stop_cycle, windows, log, stage):
    stage(f"transistor loop run of {stop_cycle} reference cycles begins (about 53 s of CPU a cycle)")
    run = loop.loop_run(corner, name, block_fit, start_preset, loop.ALL_BLOCKS, 10**4, stop_cycle, log,
                        fcw_start=loop.FCW, handover=loop.HANDOVER_CYCLE, ripple=windows)
    stage("transistor loop run ends")
    return run


def read_record(corner, name):
    record = json.loads((corner.folder / f"{name}.json").read_text())
    paths = {kind: str(corner.folder / name / f"{kind}.txt") for kind in ("waves", "supplies")}
    paths["logic"] = str(corner.folder / name / "logic.vcd")
    paths["cpu_s"] = record["run_cpu_s"]
    return record, loop.Run(paths, corner.vdd)


def per_cycle(run, folder):
    """The integral's code, fine code and lock level at each reference edge, also written to cycles.csv."""
    integral = loop.bus_at(run.logic, [f"d_{bit}" for bit in INTEGRAL_BITS], run.ref - 1e-12) / 2
    fine = run.codes_at_edges(loop.FINE_BITS)
    phase = np.interp(run.ref, run.out, np.arange(run.out.size))
    frequency = np.append(np.diff(phase) * F_REF, np.nan)
    lock_level = loop.bus_at(run.logic, ["d_lock"], run.ref - 1e-12)
    with open(folder / "cycles.csv", "w") as table:
        table.write("edge,time_us,frequency_mhz,fine,integral,lock\n")
        for edge in range(run.ref.size):
            table.write(f"{edge},{run.ref[edge] * 1e6:.6f},{frequency[edge] / 1e6:.6f},{int(fine[edge])},"
                        f"{integral[edge]:.1f},{int(lock_level[edge])}\n")
    return integral, fine, lock_level


def locked_figures(run, corner, record, end_edge, first, integral, fine, lock_level, stable_needed, log, prefix=""):
    """Integral settling, lock, lock detector, spur and power over the cycles before end_edge."""
    final = integral[end_edge - 1]
    since = stable_since(integral[first:end_edge], final, STABLE_CODES) + first
    stable = end_edge - since
    print(f"{prefix}integral_final_code = {final:.4g}")
    print(f"{prefix}integral_stable_cycles = {stable}")
    settled = stable >= stable_needed
    if not settled:
        log(f"the integral's code stayed within {STABLE_CODES} code of {final} for {stable} cycles, "
            f"not {stable_needed}, so the loop had not settled")
    # A trial shorter than the windows reads what it has and says so.
    lock_cycles, spur_cycles = min(LOCK_CYCLES, end_edge - first), min(SPUR_CYCLES, end_edge - first)
    if spur_cycles < SPUR_CYCLES:
        log(f"only {end_edge - first} tracking cycles: lock over {lock_cycles} and spur over {spur_cycles}")
    edges, _, _ = run.window(end_edge - lock_cycles, lock_cycles)
    _, lock_ppm = frequency_error_ppm(edges, loop.FCW * F_REF)
    print(f"{prefix}lock_ppm = {abs(lock_ppm):.4g}")
    # Over 30 cycles the loop's one-step phase dither alone can read tens of
    # ppm, so the settle stage also prints the error over all the cycles in
    # which the integral stayed within a code: a DCO held one code off reads
    # about 250 ppm there. In the ripple stage those cycles hold the pull-in
    # from the preset, while the integral is held, so it is not printed.
    if record["stage"] == "settle" and stable >= 2:
        edges, _, _ = run.window(end_edge - stable, stable)
        _, stable_ppm = frequency_error_ppm(edges, loop.FCW * F_REF)
        print(f"{prefix}lock_ppm_stable = {abs(stable_ppm):.4g}")
    locked_at, locked_edge = loop.lock_edge(run)
    if locked_at is None or locked_edge >= end_edge:
        log("the lock detector did not assert before the window's end")
    else:
        held = bool(np.all(lock_level[locked_edge:end_edge] == 1))
        print(f"{prefix}lock_asserted_us = {(locked_at - loop.RESET_RELEASE) * 1e6:.4g}")
        print(f"{prefix}lock_held = {int(held)}")
    codes = fine[end_edge - spur_cycles:end_edge]
    print(f"{prefix}lock_fine_code = {int(np.round(np.mean(codes)))}")
    step_cycles = record["step"] * loop.FCW * F_REF
    spur = window_spur(run, end_edge - spur_cycles, spur_cycles, step_cycles, log, f"{prefix}spur window")
    if spur is not None and settled:
        print(f"{prefix}spur_dbc = {spur:.4g}")
    power = run.power_mw(run.ref[end_edge - spur_cycles], run.ref[end_edge], corner.vdd)
    print(f"{prefix}power_mw = {power:.4g}")
    return step_cycles


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long transistor loop run at one corner, in one of two stages")
    parser.add_argument("--stage", required=True, choices=("settle", "ripple"),
                        help="settle: from four codes off with the integral on; ripple: from the lock code, "
                             "then 1 mV and 10 mV of 50 MHz ripple on vdda")
    parser.add_argument("--deck", required=True, help="a deck that signoff sim wrote at the corner")
    parser.add_argument("--folder", required=True, help="the stage's own folder")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "layout" / "dco_merged.spice"))
    parser.add_argument("--lock-fine", type=int, default=None,
                        help="ripple stage: the fine code of the settled loop, the settle stage's lock_fine_code")
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES,
                        help="shorter only for a trial of the deck")
    parser.add_argument("--lead-cycles", type=int, default=LEAD_CYCLES, help="shorter only for a trial of the deck")
    parser.add_argument("--ripple-cycles", type=int, default=None, help="shorter only for a trial of the deck")
    parser.add_argument("--read", action="store_true", help="read the run already in the folder")
    arguments = parser.parse_args(argv)
    if arguments.stage == "ripple" and arguments.lock_fine is None:
        parser.error("the ripple stage needs --lock-fine, the settle stage's lock_fine_code")
    start_time = time.time()
    corner = corner_from_deck(arguments.deck, Path(arguments.folder).resolve(), arguments.extracted)

    def log(text):
        print(f"# {text}", flush=True)

    def stage(text):
        loop.stage(log, text)

    record_path = corner.folder / "long.json"
    if arguments.read:
        record, run = read_record(corner, "long")
    else:
        block_fit, preset = prepare(corner, log, stage)
        tracking = loop.PREROLL_TRACKING_CYCLE
        windows = []
        if arguments.stage == "settle":
            codes_off = loop.settling_codes(preset)
            start_preset = dict(preset, fine=preset["fine"] + codes_off)
            log(f"preset: {json.dumps(preset)}, started {codes_off} codes above at {start_preset['fine']}")
            cycle = tracking + arguments.settle_cycles
        else:
            start_preset = dict(preset, fine=arguments.lock_fine)
            log(f"preset: {json.dumps(preset)}, started at the lock code {arguments.lock_fine}")
            # Ripple windows start and end on the sine's zero crossings, 18 ns
            # after a reference edge.
            cycle = tracking + arguments.lead_cycles
            for volts, cycles in RIPPLE:
                cycles = arguments.ripple_cycles or cycles
                windows.append((volts, (cycle + 1) / F_REF, (cycle + cycles + 1) / F_REF))
                cycle += cycles
        record = {"stage": arguments.stage, "step": block_fit.step, "windows": windows, "preset": preset,
                  "start_fine": start_preset["fine"], "settle_cycles": arguments.settle_cycles, "lead_cycles": arguments.lead_cycles}
        record_path.write_text(json.dumps(record, indent=1))
        run = transistor_run(corner, "long", block_fit, start_preset, cycle + 2, windows, log, stage)
        record["run_cpu_s"] = run.cpu_s
        record_path.write_text(json.dumps(record, indent=1))

    stage("reading the run")
    first = loop.tracking_start(run)
    integral, fine, lock_level = per_cycle(run, corner.folder)
    print(f"tracking_edge = {first}")
    windows = record["windows"]
    if record["stage"] == "settle":
        # The locked window ends at the run's last whole cycle before its stop.
        end_edge = int(np.searchsorted(run.ref, (loop.PREROLL_TRACKING_CYCLE + record["settle_cycles"] + 1) / F_REF))
        print(f"settle_cycles = {end_edge - first}")
        if end_edge - first < record["settle_cycles"]:
            log(f"the locked window ends {end_edge - first} cycles after tracking began, "
                f"not {record['settle_cycles']}")
        locked_figures(run, corner, record, end_edge, first, integral, fine, lock_level, STABLE_CYCLES, log)
    else:
        ripple_edge = int(np.searchsorted(run.ref, windows[0][1]))
        print(f"lead_cycles = {ripple_edge - first}")
        step_cycles = locked_figures(run, corner, record, ripple_edge, first, integral, fine, lock_level,
                                     LEAD_STABLE_CYCLES, log)
        for volts, start, stop in windows:
            first_edge = int(np.searchsorted(run.ref, start)) + RIPPLE_SETTLE
            cycles = int(np.searchsorted(run.ref, stop)) - first_edge
            name = f"ripple_{volts * 1e3:g}mv"
            if cycles < 4:
                log(f"{name} window: {cycles} cycles after the {RIPPLE_SETTLE} left to the loop's response, "
                    "too few for a spur or the lock level, so neither is printed")
                continue
            spur = window_spur(run, first_edge, cycles, step_cycles, log, f"{name} window")
            level = lock_level[first_edge:first_edge + cycles]
            print(f"{name}_lock_held = {int(np.all(level == 1))}")
            if spur is not None:
                print(f"{name}_spur_dbc = {spur:.4g}")
    stage("reading ends")
    print(f"run_cpu_s = {run.cpu_s:.4g}")
    print(f"bench_cpu_s = {loop.cpu_seconds(log):.4g}")
    print(f"bench_wall_s = {time.time() - start_time:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
