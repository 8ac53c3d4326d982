# ============================================================================
# loop.py      Closed-loop bench: block fits, settling and transistor runs
# ============================================================================

import argparse
import concurrent.futures
import functools
import json
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from measure.agreement import agreement_pct
from measure.bandwidth import step_fit_search
from measure.edges import edge_times
from measure.frequency import frequency_error_ppm, phase_error_cycles
from measure.lock_hold import NotHeld, lock_hold_time
from measure.power import average_power_mw
from measure.spur import NotLocked, lock_check, reference_spur_dbc
from measure.tone import largest_tone_dbc
from measure.vcd import bus_at, read_vcd
from measure.waveform import read_wrdata
from model import behavioural_loop, fit, spice

ROOT = Path(__file__).resolve().parent.parent
START = time.time()
F_REF = 50e6
FCW = 18.0
FCW_STEP = 18.06
PRESET_PHASE = 0.3
PHASE_OFFSET = 0.25
SETTLING_CODES_OFF = 4       # at least, and at least SETTLING_OFFSET_PPM
SETTLING_OFFSET_PPM = 1000   # so that only acquisition meets the lock row
LOCK_WINDOW_CYCLES = 0.125   # largest settled phase error from the lock point
RELEASE_CYCLES = 2
TRACKING_CYCLE = 13          # reference edge by which tracking has begun (12 in the tt settling run)
HANDOVER_CYCLE = 3           # ckr cycle from which pre-rolled logic runs on ckr
PREROLL_TRACKING_CYCLE = 3   # reference edge at which pre-rolled logic begins tracking, or one later
SETTLE_CYCLES = 240          # four integral time constants after the four-code start
TONE_CYCLES = 136            # two periods of fR/64 and some
MEASURE_CYCLES = 30          # last cycles of the tone window
STEP_CYCLES = 150            # the period estimate needs about 130 cycles after the step
TRANSISTOR_CYCLES = 10
SPUR_CYCLES = 4              # locked window of the spur run, whole reference periods
SPUR_SETTLE_CYCLES = 1       # tracking cycles before the window
SPUR_HANDOVER = 2            # the spur run reads no free-running cycles, so it tracks from edge 2
TRACK_STATE = 5              # sequencer state code while tracking
SPUR_CODE_SPAN = 2           # fine codes; a locked loop dithers one code about its lock code
FREE_RUN_FIRST = 1           # reference edge from which the held DCO has settled
RESPONSE_CYCLES = 200        # after the FCW step, about three integral time constants
BEFORE_STEP_CYCLES = 40
SAG = 0.95                   # supply after calibration in the drifted case
DRIFT_CORNER = "tt"          # a printed case, run at one corner to save about 200 s of CPU
COLD_STOP_US = 17            # lock near 9 us, the step and its response
STEP_AFTER_LOCK = 20
RESET_RELEASE = 450e-12      # middle of the rst_n rise in the deck
ALL_BLOCKS = {"dco", "tdc", "counter", "retimer"}
KICK = "xdco.n0"
PROBES = ["ckr", "xpll.ckv_cnt", "xpll.ckv_tdc"] + [f"cnt{bit}" for bit in range(5)]
FINE_BITS = [f"d_fine{bit}" for bit in range(7, -1, -1)]
PHASE_BITS = [f"d_pe{bit}" for bit in range(16, -1, -1)]
PERIOD_BITS = [f"d_ip{bit}" for bit in range(19, -1, -1)]
STATE_BITS = [f"d_st{bit}" for bit in range(2, -1, -1)]

# ----------------------------------------------------------------------------
# Preset from the fits
# ----------------------------------------------------------------------------


def preset_from(block_fit):
    """Codes, period and gain that the loop starts from, as the fits predict them."""
    fine = int(round(block_fit.fine_for(FCW * F_REF)))
    if not 32 <= fine <= 223:
        raise SystemExit(f"the fitted lock code {fine} at band {block_fit.band} lies outside 32 to 223")
    steps = 1 / (FCW * F_REF) / block_fit.step
    return {
        "band": block_fit.band,
        "fine": fine,
        "high": steps * block_fit.duty,
        "low": steps * (1 - block_fit.duty),
        "kdco": (block_fit.frequency(fine + 32) - block_fit.frequency(fine - 32)) / 64,
        "phase_offset": PHASE_OFFSET,
        "preset_phase": PRESET_PHASE,
    }


def settling_codes(preset):
    """Codes above the lock code at which the settling run starts."""
    codes = int(np.ceil(SETTLING_OFFSET_PPM * 1e-6 * FCW * F_REF / preset["kdco"]))
    return max(SETTLING_CODES_OFF, codes)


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
        "tdc_insertion_rise": block_fit.tdc_insertion_rise,
        "tdc_insertion_fall": block_fit.tdc_insertion_fall,
        "tdc_aperture": block_fit.tdc_aperture,
        "tdc_clk_to_q": block_fit.tdc_clk_to_q,
        "counter_clk_to_q": block_fit.counter_clk_to_q,
        "counter_sample_to_q": block_fit.counter_sample_to_q,
        "retimer_clk_to_q": block_fit.retimer_delay,
        "reference_delay": block_fit.reference_delay,
        "reference_edge": block_fit.reference_edge,
        "fine_weights": block_fit.weights(),
    }

# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------


class Run:
    """Edges, codes and supplies of one loop run."""

    def __init__(self, paths, vdd):
        waves = read_wrdata(paths["waves"])
        self.t = waves["time"]
        reference = [name for name in waves if name.endswith("fref_b)")]
        if len(reference) != 1:
            raise SystemExit(f"{paths['waves']} holds no single fref_b vector: {sorted(waves)}")
        # The behavioural deck has no output buffer and is read at ckv
        output = [name for name in ("v(clk_out)", "v(ckv)") if name in waves]
        if not output:
            raise SystemExit(f"{paths['waves']} holds neither clk_out nor ckv: {sorted(waves)}")
        self.out = edge_times(self.t, waves[output[0]], vdd / 2, "rise")
        self.ref = edge_times(self.t, waves[reference[0]], vdd / 2, "rise")
        self.waves = waves
        self.logic = read_vcd(paths["logic"])
        self.supplies_path = paths["supplies"]
        self.cpu_s = paths.get("cpu_s")

    def codes_at_edges(self, bits):
        """A bus of the logic just before each reference edge."""
        return bus_at(self.logic, bits, self.ref - 1e-12)

    def tracking_edge(self, preset_fine):
        """Index of the reference edge whose sample made the first tracking code.

        The first code off the preset value is registered on the ckr fall 1.5
        cycles after its sampling edge, so it shows before reference edge k + 2.
        """
        fine = self.codes_at_edges(FINE_BITS)
        at_preset = np.flatnonzero(fine == preset_fine)
        if at_preset.size == 0:
            raise SystemExit("the fine code never took its preset value")
        moved = np.flatnonzero((fine != preset_fine) & (np.arange(fine.size) > at_preset[0]))
        if moved.size == 0:
            raise SystemExit("the fine code never left its preset value, so the loop never tracked")
        return int(moved[0]) - 2

    def phase(self, first, cycles, fcw=FCW):
        """Output phase against fcw times the reference phase, from reference edge first."""
        ref = self.ref[first:first + cycles + 1]
        if ref.size < cycles + 1:
            raise SystemExit(f"the run holds {ref.size} reference edges from edge {first}, not {cycles + 1}")
        return phase_error_cycles(self.out, ref, fcw)

    def window(self, first, cycles):
        start, stop = self.ref[first], self.ref[first + cycles]
        return self.out[(self.out >= start) & (self.out <= stop)], start, stop

    def power_mw(self, start, stop, vdd):
        # Read here alone, since a behavioural run's supply file takes 10 s or more to parse
        supplies = read_wrdata(self.supplies_path)
        names = [name for name in supplies if name != "time"]
        currents = {name: supplies[name] for name in names}
        volts = {name: np.full(supplies["time"].size, vdd) for name in names}
        return average_power_mw(supplies["time"], currents, volts, start, stop)

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def bottom_plates(netlist=ROOT / "cells" / "dco.spice"):
    """Bottom-plate nodes of the DCO's band units, as named in the dco subcircuit of netlist.

    The netlist is the one the run reads, so that a DCO of another origin is
    read for its own nodes.
    """
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+dco\s.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise SystemExit(f"no dco subcircuit in {netlist}")
    nodes = sorted(set(re.findall(r"^x\S+\s+n\d\s+(bb\d+_\d+)\s+cap_cmim\b", found.group(0),
                                  re.MULTILINE | re.IGNORECASE)))
    return [f"xpll.xdco.{node}" for node in nodes]


def loop_run(corner, name, block_fit, preset, transistor, step_cycle, stop_cycle, log,
             release_cycles=RELEASE_CYCLES, fcw_start=FCW, fit_values=None, **options):
    folder = corner.folder / name
    joined = transistor == ALL_BLOCKS

    def attempt(grounded=(), guessed=(), sparse=False):
        start = None
        if sparse:
            write(grounded, guessed, operating_point=True)
            found = behavioural_loop.operating_point(folder, spiceinit=False)
            log(f"{name} run: Sparse operating point in {found['cpu_s']:.0f} s of ngspice CPU")
            start, guessed = found["values"], ()
        write(grounded, guessed, start=start)
        return behavioural_loop.run(folder, spiceinit=False)

    def write(grounded, guessed, **extra):
        behavioural_loop.write_deck(
            folder, fit_values or model_fit(block_fit), preset, fcw_start, FCW_STEP, step_cycle,
            stop_cycle / F_REF * 1e9 + 5,
            transistor=transistor, release_cycles=release_cycles, header=corner.header, cells=[corner.netlist],
            osdi=ROOT / "build" / "dco.osdi", bank_drivers=bool(transistor), host_start=0, bias_on=True,
            kick=f"xpll.{KICK}" if joined else None,
            ring_supply=("xpll.xdco.vring", block_fit.ring_supply) if joined else None,
            probes=PROBES if joined else (), grounded=grounded, guessed=guessed, **options, **extra)

    # The band units whose switch is off leave their bottom plates with no
    # DC path but that switch's leakage. Left free, the plates failed the
    # operating point at the slow corner, and held at 0 V they failed it at
    # the fast corner. Started from 0 V and then left free, they converged
    # at all three. With the band units of equal MIM units, and again with
    # the TDC's chain coupling, KLU failed at tt and slow and Sparse
    # converged through source stepping. So the joined deck starts KLU from
    # the operating point that Sparse finds, and a run that still falls back
    # on the transient operating point is stopped and tried with KLU alone,
    # then with the plates free, then held.
    if not joined:
        paths = attempt()
    else:
        plates = bottom_plates(corner.netlist)
        tries = [("started from 0 V for a Sparse operating point", dict(guessed=plates, sparse=True)),
                 ("started from 0 V", dict(guessed=plates)),
                 ("free", {}), ("held at 0 V", dict(grounded=plates))]
        if not plates:
            log(f"no band-unit bottom plate (bbK_N on a cap_cmim) in the dco of {corner.netlist}, "
                "so the operating point is tried with no plate guess")
            tries = [("free", {}), ("free for a Sparse operating point", dict(sparse=True))]
        for index, (how, plate_options) in enumerate(tries):
            try:
                paths = attempt(**plate_options)
                break
            except behavioural_loop.OperatingPointError as error:
                if index == len(tries) - 1:
                    raise
                log(f"{name} run with the bottom plates {how}: {error}; run again with them {tries[index + 1][0]}")
    log(f"{name} run: {paths['cpu_s']:.0f} s of ngspice CPU")
    return Run(paths, corner.vdd)


def tdc_phase(t, wave, ref, vdd):
    """Fraction of a cycle that the clock at the TDC has run since its last rising edge, at reference edge FREE_RUN_FIRST."""
    rises = edge_times(t, wave, vdd / 2, "rise")
    edge = ref[FREE_RUN_FIRST]
    if rises.size < 2 or not rises[0] < edge < rises[-1]:
        raise SystemExit(f"no clock edges either side of reference edge {FREE_RUN_FIRST}")
    return float(np.interp(edge, rises, np.arange(rises.size)) % 1)


def tracking_error(run, first):
    """The logic's phase error at the first tracking sample, in cycles."""
    codes = run.codes_at_edges(PHASE_BITS)
    codes = np.where(codes >= 2**16, codes - 2**17, codes) / 4096
    return float(codes[first + 2])


def code_gain(run, first, cycles):
    """Slope of the output frequency against the fine code over cycles from edge first, in Hz a code.

    The code changes on the ckr fall half a cycle after each edge, so the
    mean code over a cycle is the mean of the codes before its two edges.
    """
    ref = run.ref[first:first + cycles + 1]
    phase = np.interp(ref, run.out, np.arange(run.out.size))
    frequency = np.diff(phase) * F_REF
    codes = run.codes_at_edges(FINE_BITS)[first:first + cycles + 1].astype(float)
    mean_codes = (codes[:-1] + codes[1:]) / 2
    if np.ptp(mean_codes) < 2:
        raise SystemExit(f"the fine code moved {np.ptp(mean_codes):.3g} codes over the tracking cycles, "
                         "too little to read the DCO gain")
    return float(np.polyfit(mean_codes, frequency, 1)[0])


def cpu_seconds(log=None):
    """CPU time of this script and of every ngspice run it waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    if log:
        log(f"CPU of the script {own.ru_utime + own.ru_stime:.1f} s, "
            f"of its ngspice runs {children.ru_utime + children.ru_stime:.1f} s")
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def count_errors(run, vdd, start, stop):
    """Counter samples from start to stop whose step differs from the ckv rising edges between two ckr edges."""
    wave = run.waves
    ckr = edge_times(run.t, wave["v(ckr)"], vdd / 2, "rise")
    ckr = ckr[(ckr >= start) & (ckr <= stop)]
    ckv = edge_times(run.t, wave["v(xpll.ckv_cnt)"], vdd / 2, "rise")
    counts = []
    for edge in ckr:
        settled = np.searchsorted(run.t, edge + 1e-9)
        if settled >= run.t.size:
            break
        counts.append(sum(int(wave[f"v(cnt{bit})"][settled] > vdd / 2) << bit for bit in range(5)))
    errors = 0
    for index in range(1, len(counts)):
        expected = np.count_nonzero((ckv > ckr[index - 1]) & (ckv <= ckr[index])) % 32
        errors += int((counts[index] - counts[index - 1]) % 32 != expected)
    return errors, len(counts) - 1


def lock_edge(run):
    """Time of the first rise of the logic's lock output, and the reference edge after it."""
    times, values = run.logic["d_lock"]
    rises = times[values == 1]
    if rises.size == 0:
        return None, None
    return float(rises[0]), int(np.searchsorted(run.ref, rises[0]))


def step_response(run, host_cycle):
    """Bandwidth fit of the output phase around an FCW step.

    host_cycle is the reference edge at which the host's step condition
    held. The write, the load and its two-flop synchroniser put the new FCW
    in the accumulator a few cycles later, and the fit picks the cycle.
    """
    first = host_cycle - BEFORE_STEP_CYCLES
    phase = run.phase(first, BEFORE_STEP_CYCLES + RESPONSE_CYCLES)
    candidates = range(BEFORE_STEP_CYCLES - 2, BEFORE_STEP_CYCLES + 12)
    return step_fit_search(phase, candidates, FCW_STEP - FCW, F_REF, max_residual=None)


def sag_fit_for(corner, block_fit, log):
    """Blocks at SAG times the supply, at the band that the loop hands over to there."""
    # The supply pushes the ring by several percent, so the sagged loop has
    # handed its band over to the one that the band step predicts from a
    # run at fine 128 of the nominal band.
    sagged = corner.with_supply(SAG * corner.vdd, "sag")
    sag_log = lambda text: log(f"sag {text}")  # noqa: E731
    vring = block_fit.ring_supply - (1 - SAG) * corner.vdd
    band = block_fit.band
    nominal = fit.oscillate(sagged, band, 128, KICK, f"dco_b{band}_f128_curve", vring)
    sag_log(f"fit: band {band:2d} fine 128: {nominal.frequency / 1e6:8.2f} MHz from its running supply")
    bands = round(np.log(FCW * F_REF / nominal.frequency) / np.log(1 + block_fit.band_ratio))
    sag_fit, _ = fit.fit_band(sagged, band + bands, KICK, vring, block_fit.band_ratio, log=sag_log,
                              centre=None if bands else nominal)
    log(f"sag fit: {json.dumps(sag_fit.as_dict())}")
    return sagged, sag_fit


# A cold start's lock time stands only where lock then holds to the end of a
# run at least LOCK_HOLD_US past its assertion. The FCW step clears lock by
# design, and a healthy loop asserts it again within RELOCK_CYCLES, well
# before a return through band search and gain estimate could.
LOCK_HOLD_US = 5
CLEAR_WINDOW_CYCLES = 10
RELOCK_CYCLES = 200


def held_lock_time(run, locked_edge, log):
    """First rise of lock in the cold start, or None with the reason logged, if lock does not hold."""
    times, values = run.logic["d_lock"]
    changes = [(round(float(time) * 1e6, 4), int(value)) for time, value in zip(times, values)]
    log(f"lock changes (us, level): {changes}")
    write = run.ref[locked_edge + STEP_AFTER_LOCK]
    try:
        return lock_hold_time(times, values, run.t[-1], LOCK_HOLD_US * 1e-6, clears=[write],
                              clear_window=CLEAR_WINDOW_CYCLES / F_REF, relock=RELOCK_CYCLES / F_REF)
    except NotHeld as reason:
        log(f"{reason}, so no lock_us is printed")
        return None


def stage(log, text):
    """A line as each stage starts and ends, which make shows while signoff runs the bench."""
    log(f"stage {time.strftime('%H:%M:%S')}: {text}")


def model_bench(corner, log):
    stage(log, "block fits begin")
    block_fit, _ = fit.fit_corner(corner, KICK, log=log, bits=True)
    stage(log, "block fits end")
    preset = preset_from(block_fit)
    log(f"fit: {json.dumps(block_fit.as_dict())}")
    log(f"preset: {json.dumps(preset)}")
    drifted_case = corner.name == DRIFT_CORNER
    if not drifted_case:
        log(f"the drifted-supply case runs at the {DRIFT_CORNER} corner alone, so no sag figure is printed")

    # Cold start from reset with the bias on: band search, gain estimate and
    # tracking, then the FCW step STEP_AFTER_LOCK cycles after lock.
    cold_start = functools.partial(loop_run, corner, "model", block_fit, preset, set(), 10**4,
                                   COLD_STOP_US * 1e-6 * F_REF, log, release_cycles=64, mode=0,
                                   step_after_lock=STEP_AFTER_LOCK)

    # The drifted loop keeps the period and gain calibrated at the nominal
    # supply, and starts in preset from the code at which it has tracked the
    # sag. Its block fits run beside the cold start.
    step_cycle = TRACKING_CYCLE + SETTLE_CYCLES + BEFORE_STEP_CYCLES

    def drifted_run():
        sagged, sag_fit = sag_fit_for(corner, block_fit, log)
        drift_preset = dict(preset, band=sag_fit.band, fine=preset_from(sag_fit)["fine"])
        run = loop_run(sagged, "drift", sag_fit, drift_preset, set(), step_cycle,
                       step_cycle + RESPONSE_CYCLES + 20, log)
        return sag_fit, run

    stage(log, "cold start" + (" and drifted run" if drifted_case else "") + " begin")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        model_job = pool.submit(cold_start)
        drift_job = pool.submit(drifted_run) if drifted_case else None
        model = model_job.result()
        sag_fit, drift = drift_job.result() if drift_job else (None, None)
    stage(log, "cold start" + (" and drifted run" if drifted_case else "") + " end")
    record = {"fit": block_fit.as_dict(), "preset": preset}
    if sag_fit:
        record["sag_fit"] = sag_fit.as_dict()
    (corner.folder / "fit.json").write_text(json.dumps(record, indent=1))

    locked_at, locked_edge = lock_edge(model)
    if locked_at is None:
        raise SystemExit(f"the logic never asserted lock in {COLD_STOP_US} us of the cold start")
    held_at = held_lock_time(model, locked_edge, log)
    if held_at is not None:
        print(f"lock_us = {(held_at - RESET_RELEASE) * 1e6:.4g}")
    response = step_response(model, locked_edge + STEP_AFTER_LOCK + 1)
    log(f"step response: {json.dumps(response)}")
    print(f"bandwidth_mhz = {response['bandwidth_hz'] / 1e6:.4g}")
    print(f"peaking_db = {response['peaking_db']:.4g}")
    print(f"fitted_alpha = {response['alpha']:.4g}")
    print(f"fitted_rho = {response['rho']:.4g}")
    print(f"fit_residual = {response['residual']:.4g}")
    if drift:
        drifted = step_response(drift, step_cycle)
        log(f"drifted step response: {json.dumps(drifted)}")
        print(f"sag_bandwidth_mhz = {drifted['bandwidth_hz'] / 1e6:.4g}")
        print(f"sag_peaking_db = {drifted['peaking_db']:.4g}")
        print(f"sag_tdc_step_ps = {sag_fit.step * 1e12:.4g}")
    print(f"model_cpu_s = {model.cpu_s:.4g}")
    print(f"model_cpu_s_per_us = {model.cpu_s / (model.t[-1] * 1e6):.4g}")
    if drift:
        print(f"drift_cpu_s = {drift.cpu_s:.4g}")
    print(f"bench_cpu_s = {cpu_seconds(log):.4g}")
    print(f"bench_wall_s = {time.time() - START:.4g}")
    return 0


def rerun_agreement(corner, block_fit, preset, transistor, first_t, track, log):
    """Agreement of behavioural reruns with the transistor run's phase error after the step."""
    # Behavioural reruns from the same start, with the transistor DCO's
    # free-running frequency at the preset code. The first gives the model's
    # DCO phase at the TDC at reference edge FREE_RUN_FIRST and its first
    # tracking phase error. The second starts the model DCO at the
    # transistor DCO's phase there, and the third at the phase that gives
    # the transistor run's first tracking phase error, which takes out the
    # TDC's static offset and a start of tracking a cycle apart.
    edges, _, _ = transistor.window(FREE_RUN_FIRST, first_t + 1 - FREE_RUN_FIRST)
    free_running, free_ppm = frequency_error_ppm(edges, block_fit.frequency(preset["fine"]))
    log(f"transistor DCO at the preset code: {free_running / 1e6:.6g} MHz, {free_ppm:.4g} ppm off the fit")
    rerun_fit = dict(model_fit(block_fit), phase0=0.0, f_center=block_fit.f_center + free_running
                     - block_fit.frequency(preset["fine"]))
    options = dict(fcw_start=FCW_STEP, fit_values=rerun_fit, handover=HANDOVER_CYCLE)
    stop_cycle = PREROLL_TRACKING_CYCLE + TRANSISTOR_CYCLES + 1
    target = tdc_phase(transistor.t, transistor.waves["v(xpll.ckv_tdc)"], transistor.ref, corner.vdd)
    target_error = tracking_error(transistor, first_t)
    tracks, shifts, cpu = {}, {}, 0.0
    for name in ("rerun_free", "rerun_dco_phase", "rerun"):
        rerun = loop_run(corner, name, block_fit, preset, set(), 10**4, stop_cycle, log, **options)
        cpu += rerun.cpu_s
        first_r = rerun.tracking_edge(preset["fine"])
        tracks[name] = rerun.phase(first_r, TRANSISTOR_CYCLES, fcw=FCW_STEP)
        shifts[name] = rerun_fit["phase0"]
        log(f"{name}: DCO phase at the TDC {tdc_phase(rerun.t, rerun.waves['v(ckv)'], rerun.ref, corner.vdd):.4f} "
            f"cycle against {target:.4f}, first tracking error {tracking_error(rerun, first_r):.4f} against "
            f"{target_error:.4f}, tracking from edge {first_r} against {first_t}")
        if name == "rerun_free":
            start = tdc_phase(rerun.t, rerun.waves["v(ckv)"], rerun.ref, corner.vdd)
            rerun_fit["phase0"] = (target - start) % 1
        elif name == "rerun_dco_phase":
            # A later DCO phase reads a smaller phase error
            rerun_fit["phase0"] = (rerun_fit["phase0"] + tracking_error(rerun, first_r) - target_error) % 1
    model_track = tracks["rerun"]
    offset = (shifts["rerun"] - shifts["rerun_dco_phase"] + 0.5) % 1 - 0.5
    log(f"transistor phase error: {np.round(track, 4).tolist()}")
    log(f"rerun phase error:      {np.round(model_track, 4).tolist()}")
    log(f"rerun at the transistor DCO's phase: {np.round(tracks['rerun_dco_phase'], 4).tolist()}")
    return {"agreement": agreement_pct(model_track, track),
            "agreement_dco_phase": agreement_pct(tracks["rerun_dco_phase"], track),
            "shift": offset, "free_ppm": free_ppm, "free_running": free_running, "fit": rerun_fit, "cpu": cpu}


# ----------------------------------------------------------------------------
# Spur run
# ----------------------------------------------------------------------------


def spur_preset(block_fit, preset, free_running):
    """The preset with the fine code at which the transistor DCO runs nearest FCW times f_ref.

    The transistor DCO's offset from the fitted curve, read at the preset
    code before tracking, is taken to hold at the codes nearby.
    """
    offset = free_running - block_fit.frequency(preset["fine"])
    return dict(preset, fine=int(round(block_fit.fine_for(FCW * F_REF - offset))))


def tracking_start(run):
    """Index of the first reference edge whose sample the logic took while tracking.

    The logic that tracks from the sample of edge k shows the tracking state
    just before edge k + 2, as its first code off the preset does.
    """
    states = run.codes_at_edges(STATE_BITS)
    tracking = np.flatnonzero(states == TRACK_STATE)
    if tracking.size == 0:
        raise SystemExit("the logic never reached its tracking state")
    return int(tracking[0]) - 2


def first_error(run):
    """The logic's phase error at its first tracking sample, and that sample's edge."""
    first = tracking_start(run)
    codes = run.codes_at_edges(PHASE_BITS)
    codes = np.where(codes >= 2**16, codes - 2**17, codes) / 4096
    return float(codes[first + 2]), first


def reference_shift(corner, block_fit, preset, rerun_fit, log):
    """Delay of the reference that starts the spur run's tracking at the lock point.

    At FCW 18.0 the reference accumulator keeps its fraction, so the first
    tracking error is set by the DCO's phase at the reference edge. A
    behavioural run from the rerun's start, which matched the transistor
    run's first tracking error, gives that error at the spur run's code, and
    the reference is delayed by its distance above the lock point. A later
    reference edge meets a later DCO phase and reads a smaller error.
    """
    stop_cycle = SPUR_HANDOVER + 4
    options = dict(fcw_start=FCW, fit_values=rerun_fit, handover=SPUR_HANDOVER)
    plan = loop_run(corner, "spur_plan", block_fit, preset, set(), 10**4, stop_cycle, log, **options)
    error, _ = first_error(plan)
    shift = ((error - PHASE_OFFSET) % 1) / (FCW * F_REF)
    check = loop_run(corner, "spur_plan_shifted", block_fit, preset, set(), 10**4, stop_cycle, log,
                     reference_shift=shift, **options)
    planned, _ = first_error(check)
    log(f"spur plan: first tracking error {error:.4f} cycle, {planned:.4f} with the reference "
        f"{shift * 1e12:.1f} ps later")
    return shift, planned, plan.cpu_s + check.cpu_s


def spur_window(run, first):
    """Edges, and the logic's phase error and state at each reference edge, of the locked window.

    The window takes every whole reference cycle from SPUR_SETTLE_CYCLES
    after the first tracking sample whose phase error the logic has
    registered before the run ends, 1.5 cycles after its edge.
    """
    start = first + SPUR_SETTLE_CYCLES
    readout = 1.75 / F_REF
    last = np.flatnonzero(run.ref + readout <= run.t[-1])
    cycles = min(int(last[-1]) + 1, run.ref.size - 1) - start if last.size else 0
    if cycles < SPUR_CYCLES:
        raise SystemExit(f"the spur run holds {max(cycles, 0)} whole tracking cycles from reference edge {start}, "
                         f"not {SPUR_CYCLES}")
    edges, _, _ = run.window(start, cycles)
    times = run.ref[start:start + cycles] + readout
    codes = bus_at(run.logic, PHASE_BITS, times)
    settled = np.where(codes >= 2**16, codes - 2**17, codes) / 4096
    states = bus_at(run.logic, STATE_BITS, times)
    fine = run.codes_at_edges(FINE_BITS)[start:start + cycles + 1]
    move = run.phase(start, cycles)
    return edges, settled, states, fine, move, start, cycles


def spur_figure(run, step_cycles, log):
    """The reference spur of the locked window, or None with the reason logged.

    A locked loop holds the output phase within one TDC step (step_cycles,
    in DCO cycles) over the window, since it corrects any larger error, and
    its code within SPUR_CODE_SPAN codes, where a pull-in moves it further.
    """
    try:
        first = tracking_start(run)
    except SystemExit as reason:
        log(f"{reason}, so no spur_dbc is printed")
        return None
    edges, settled, states, fine, move, start, cycles = spur_window(run, first)
    log(f"spur window: reference edges {start} to {start + cycles}, logic phase error "
        f"{np.round(settled, 4).tolist()}, fine code {fine.tolist()}, "
        f"output phase against FCW {np.round(move, 4).tolist()}")
    print(f"spur_window_cycles = {cycles}")
    print(f"spur_settled_phase_cycles = {np.mean(settled):.4g}")
    print(f"spur_phase_move_cycles = {np.ptp(move):.4g}")
    print(f"spur_code_span = {np.ptp(fine)}")
    if np.any(states != TRACK_STATE):
        log(f"the logic's state reads {states.tolist()} over the spur window, not tracking ({TRACK_STATE}) "
            "throughout, so no spur_dbc is printed")
        return None
    if np.ptp(fine) > SPUR_CODE_SPAN:
        log(f"the fine code moves over {np.ptp(fine)} codes in the spur window, more than {SPUR_CODE_SPAN}, "
            "so the loop is still pulling in and no spur_dbc is printed")
        return None
    try:
        return reference_spur_dbc(edges, F_REF, settled, PHASE_OFFSET, LOCK_WINDOW_CYCLES,
                                  output_phase=move, max_move=step_cycles)
    except NotLocked as reason:
        log(f"the spur window is not locked: {reason}; no spur_dbc is printed")
        return None


def spur_stage(corner, block_fit, preset, reruns, log, **options):
    """Spur run: every block on transistors at FCW 18.0, tracking from the lock point.

    The preset takes the code that the transistor run's free-running
    frequency asks for, and the reference is delayed so that tracking starts
    at the lock point. It needs the transistor run and the reruns.
    """
    locked_preset = spur_preset(block_fit, preset, reruns["free_running"])
    shift, planned, plan_cpu = reference_shift(corner, block_fit, locked_preset, reruns["fit"], log)
    run = loop_run(corner, "spur", block_fit, locked_preset, ALL_BLOCKS, 10**4,
                   SPUR_HANDOVER + 1 + SPUR_SETTLE_CYCLES + SPUR_CYCLES + 1, log,
                   fcw_start=FCW, handover=SPUR_HANDOVER, reference_shift=shift, **options)
    spur = spur_figure(run, block_fit.step * FCW * F_REF, log)
    error = first_error(run)[0] if np.any(run.codes_at_edges(STATE_BITS) == TRACK_STATE) else float("nan")
    return {"spur": spur, "fine": locked_preset["fine"],
            "shift": shift, "planned": planned, "error": error, "plan_cpu": plan_cpu, "cpu": run.cpu_s,
            "run": run}


def lock_figures(settled, lock_ppm, tone, tone_offset, log):
    """The settling run's lock and tone lines, or none with the reason logged.

    Both stand only where the logic's mean phase error lies within
    LOCK_WINDOW_CYCLES of the lock point, since a DCO held at one code also
    reads a clean spectrum.
    """
    settled_off = abs(np.mean(settled) - PHASE_OFFSET)
    if settled_off <= LOCK_WINDOW_CYCLES:
        return [f"lock_ppm = {abs(lock_ppm):.4g}", f"tone_dbc = {tone:.4g}",
                f"tone_offset_mhz = {tone_offset / 1e6:.4g}"]
    log(f"settled phase {np.mean(settled):.4g} cycle lies {settled_off:.4g} cycle off the lock point, "
        f"so neither lock_ppm ({abs(lock_ppm):.4g} ppm) nor tone_dbc ({tone:.4g} dBc) is printed")
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-loop and model benches of kitdcsynth at one corner")
    parser.add_argument("bench", nargs="?", choices=["loop", "model"], default="loop")
    parser.add_argument("--skip-transistor", action="store_true",
                        help="fit and settling run only, for work on the model")
    arguments = parser.parse_args(argv)
    corner = spice.Corner.from_environment()

    def log(text):
        print(f"# {text}", flush=True)

    if arguments.bench == "model":
        return model_bench(corner, log)

    # Block fits
    stage(log, "block fits begin")
    block_fit, _ = fit.fit_corner(corner, KICK, log=log)
    stage(log, "block fits end")
    preset = preset_from(block_fit)
    (corner.folder / "fit.json").write_text(json.dumps({"fit": block_fit.as_dict(), "preset": preset}, indent=1))
    log(f"fit: {json.dumps(block_fit.as_dict())}")
    log(f"preset: {json.dumps(preset)}")

    # Settling run (behavioural DCO, TDC, counter and retimer), preset off
    # the fitted lock code, and transistor run (every block of pll_analog)
    # from the fitted lock code. They share no result, so they run side by
    # side, one ngspice thread each.
    settling_preset = dict(preset, fine=preset["fine"] + settling_codes(preset))
    step_cycle = PREROLL_TRACKING_CYCLE + SETTLE_CYCLES + TONE_CYCLES + 6
    stage(log, "settling run" + ("" if arguments.skip_transistor else " and transistor run") + " begin")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settling_job = pool.submit(loop_run, corner, "settling", block_fit, settling_preset, set(), step_cycle,
                                   step_cycle + STEP_CYCLES + 6, log, handover=HANDOVER_CYCLE)
        transistor_job = None
        if not arguments.skip_transistor:
            # The run ends a cycle past the tenth tracking cycle, since each
            # reference cycle on transistors costs about a minute of CPU, and
            # a rerun moved to the transistor DCO's phase can begin tracking
            # a cycle later. It starts at FCW 18.06, so that the step lands
            # as tracking begins.
            transistor_job = pool.submit(loop_run, corner, "transistor", block_fit, preset, ALL_BLOCKS, 10**4,
                                         PREROLL_TRACKING_CYCLE + TRANSISTOR_CYCLES + 1, log, fcw_start=FCW_STEP,
                                         handover=HANDOVER_CYCLE)
        settling = settling_job.result()
        transistor = transistor_job.result() if transistor_job else None
    stage(log, "settling run" + ("" if arguments.skip_transistor else " and transistor run") + " end")

    first = settling.tracking_edge(settling_preset["fine"])
    if first + SETTLE_CYCLES + TONE_CYCLES + 2 > step_cycle:
        raise SystemExit(f"tracking began at reference edge {first}, too late for the window before the step")
    edges, start, stop = settling.window(first + SETTLE_CYCLES, TONE_CYCLES)
    tone, tone_offset = largest_tone_dbc(edges, F_REF / 64, F_REF / 2)
    tone_edges = edges
    lock_first = first + SETTLE_CYCLES + TONE_CYCLES - MEASURE_CYCLES
    edges, _, _ = settling.window(lock_first, MEASURE_CYCLES)
    _, lock_ppm = frequency_error_ppm(edges, FCW * F_REF)
    phase_codes = settling.codes_at_edges(PHASE_BITS)
    phase_codes = np.where(phase_codes >= 2**16, phase_codes - 2**17, phase_codes) / 4096
    settled = phase_codes[lock_first + 2:lock_first + MEASURE_CYCLES + 2]

    # Period estimate after the step, 2^22 / inverse_period in TDC steps
    inverse = settling.codes_at_edges(PERIOD_BITS)
    estimate = 2**22 / inverse[-1]
    fitted = 1 / (FCW_STEP * F_REF) / block_fit.step

    for line in lock_figures(settled, lock_ppm, tone, tone_offset, log):
        print(line)
    # The spur row is read on the transistor spur run, so the settling run's
    # spur has a name of its own.
    try:
        spur = reference_spur_dbc(tone_edges, F_REF, settled, PHASE_OFFSET, LOCK_WINDOW_CYCLES)
        print(f"settling_spur_dbc = {spur:.4g}")
    except NotLocked as reason:
        log(f"the settling run is not locked: {reason}; no settling_spur_dbc is printed")
    print(f"settled_phase_cycles = {np.mean(settled):.4g}")
    print(f"settled_phase_rms_cycles = {np.std(settled):.4g}")
    print(f"period_estimate_steps = {estimate:.4g}")
    print(f"period_fit_steps = {fitted:.4g}")
    print(f"period_error_pct = {100 * (estimate / fitted - 1):.4g}")
    print(f"settling_cpu_s = {settling.cpu_s:.4g}")
    print(f"settling_cpu_s_per_us = {settling.cpu_s / (settling.t[-1] * 1e6):.4g}")
    if arguments.skip_transistor:
        print(f"bench_cpu_s = {cpu_seconds(log):.4g}")
        return 0

    # Transistor run checks, over its tracking cycles after the FCW step
    first_t = transistor.tracking_edge(preset["fine"])
    if first_t <= FREE_RUN_FIRST:
        raise SystemExit(f"the transistor run tracked from reference edge {first_t}, which leaves no cycle "
                         f"after edge {FREE_RUN_FIRST} to read its free-running frequency")
    track = transistor.phase(first_t, TRANSISTOR_CYCLES, fcw=FCW_STEP)
    fine = transistor.codes_at_edges(FINE_BITS)
    correction = int(fine[first_t + 2]) - preset["fine"]
    _, start, stop = transistor.window(first_t, TRANSISTOR_CYCLES)
    errors, samples = count_errors(transistor, corner.vdd, start, stop)
    power = transistor.power_mw(start, stop, corner.vdd)
    gain = code_gain(transistor, first_t, TRANSISTOR_CYCLES)
    gain_ratio = gain / preset["kdco"]
    right_sign = 0.5 < gain_ratio < 2

    stage(log, "behavioural reruns begin")
    reruns = rerun_agreement(corner, block_fit, preset, transistor, first_t, track, log)
    stage(log, "behavioural reruns end, spur run begins")

    spur = spur_stage(corner, block_fit, preset, reruns, log)
    stage(log, "spur run ends")

    print(f"power_mw = {power:.4g}")
    print(f"agreement_pct = {reruns['agreement']:.4g}")
    print(f"agreement_dco_phase_pct = {reruns['agreement_dco_phase']:.4g}")
    print(f"rerun_start_shift_cycles = {reruns['shift']:.4g}")
    print(f"transistor_free_running_ppm = {reruns['free_ppm']:.4g}")
    print(f"transistor_count_errors = {errors}")
    print(f"transistor_count_samples = {samples}")
    print(f"transistor_first_correction_codes = {correction}")
    print(f"transistor_kdco_mhz = {gain / 1e6:.4g}")
    print(f"transistor_kdco_ratio = {gain_ratio:.4g}")
    print(f"transistor_tracking_edge = {first_t}")
    print(f"transistor_cpu_s = {transistor.cpu_s:.4g}")
    print(f"rerun_cpu_s = {reruns['cpu']:.4g}")
    if spur["spur"] is not None:
        print(f"spur_dbc = {spur['spur']:.4g}")
    print(f"spur_fine_code = {spur['fine']}")
    print(f"spur_reference_shift_ps = {spur['shift'] * 1e12:.4g}")
    print(f"spur_planned_first_error_cycles = {spur['planned']:.4g}")
    print(f"spur_first_error_cycles = {spur['error']:.4g}")
    print(f"spur_plan_cpu_s = {spur['plan_cpu']:.4g}")
    print(f"spur_cpu_s = {spur['cpu']:.4g}")
    print(f"bench_cpu_s = {cpu_seconds(log):.4g}")
    print(f"bench_wall_s = {time.time() - START:.4g}")
    if errors or not right_sign:
        raise SystemExit("the transistor run shows a wrong count, or a code step that moves the output "
                         "phase by the wrong sign or gain, so the settling run's lock stands for nothing")
    return 0

if __name__ == "__main__":
    sys.exit(main())
