# ============================================================================
# behavioural_loop.py      Deck writer and runner of the behavioural loop
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from model import spice

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
SWAPPABLE = {"dco", "tdc", "counter", "retimer"}
ALWAYS_TRANSISTOR = ("ref_buffer", "bias", "out_buffer", "decap")
SUPPLIES = (("vdda", "vssa"), ("vdd", "vss"), ("vddo", "vsso"))
RIPPLE_HZ = 50e6
SOURCE_NODES = {"vdda_src"}

BANDS = [f"band{k}" for k in range(4, -1, -1)]
FINES = [f"fine{k}" for k in range(7, -1, -1)]
COUNTS = [f"cnt{k}" for k in range(4, -1, -1)]
WRAPS = ["wrap1", "wrap0"]
STATE_BITS = [f"st{k}" for k in range(2, -1, -1)]
QS = [f"q{k}" for k in range(40)]
PHASE_BITS = [f"pe{k}" for k in range(16, -1, -1)]
PERIOD_BITS = [f"ip{k}" for k in range(19, -1, -1)]
INTEGRAL_BITS = [f"ig{k}" for k in range(8, -1, -1)]

# Fitted values used where the fit leaves them out
FIT_DEFAULTS = {
    "band_center":         16,
    "k_fine2":             0.0,
    "duty":                0.5,
    "retimer_clk_to_q":    80e-12,
    "phase0":              0.0,
}

KIT_HEADER = """.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2
.temp 25"""


class LoopError(RuntimeError):
    pass


class OperatingPointError(LoopError):
    pass


TRANSIENT_OP = "Transient op started"


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def _wrap(words, first, width=79):
    lines, line = [], first
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = line + " " + word
    lines.append(line)
    return lines


def _section(title):
    rule = "* " + "-" * 76
    return ["", rule, f"* {title}", rule, ""]


def fine_weights(fit):
    """Frequency step of each fine bit, LSB first: fitted, or k_fine times its weight."""
    weights = fit.get("fine_weights") or [fit["k_fine"] * 2 ** bit for bit in range(8)]
    if len(weights) != 8:
        raise LoopError(f"{len(weights)} fine bit steps given, not 8")
    return list(weights)


def dco_frequency(fit, band, fine):
    """Frequency of the behavioural DCO at a code, the law of model/dco.va."""
    fit = {**FIT_DEFAULTS, **fit}
    offset = fine - 128
    linear = sum(weight * (((fine >> bit) & 1) - (bit == 7)) for bit, weight in enumerate(fine_weights(fit)))
    return ((fit["f_center"] + linear + fit["k_fine2"] * offset ** 2)
            * (1 + fit["band_ratio"]) ** (band - fit["band_center"]))


def host_words(preset, fcw_start, fcw_step, start_cycle, step_cycle, mode=1, step_after_lock=0, handover=0):
    """The fourteen words of host.mem, in the order read by model/pll_cosim.sv."""
    def signed12(cycles):
        return round(cycles * 4096) & 0x1FFF

    kdco = round(preset["kdco"] / F_REF * 2 ** 20)
    if not 0 < kdco < 2 ** 16:
        raise LoopError(f"kdco register {kdco} is out of range")
    words = [
        start_cycle,
        step_cycle,
        round(fcw_start * 2 ** 16),
        mode,
        int(preset["band"]),
        int(preset["fine"]),
        round(preset["high"] * 256),
        round(preset["low"] * 256),
        kdco,
        signed12(preset.get("phase_offset", 0.25)),
        signed12(preset.get("preset_phase", 0.3)),
        round(fcw_step * 2 ** 16),
        step_after_lock,
        handover,
    ]
    for word in words:
        if not 0 <= word < 2 ** 24:
            raise LoopError(f"host word {word} does not fit 24 bits")
    return words


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def ripple_expression(windows):
    """B-source expression of 50 MHz sine windows (volts, start, stop) on a supply."""
    period = 1 / RIPPLE_HZ
    terms = []
    for volts, start, stop in windows:
        for edge in (start, stop):
            if abs(edge / period - round(edge / period)) > 1e-6:
                raise LoopError(f"ripple window edge {edge:.6g} s is not a whole reference period")
        if not 0 <= start < stop:
            raise LoopError(f"ripple window {start:.6g} to {stop:.6g} s is empty")
        terms.append(f"{volts:.6g} * (u(time - {start:.9g}) - u(time - {stop:.9g}))")
    return f"({' + '.join(terms)}) * sin({2 * math.pi * RIPPLE_HZ:.9g} * time)"


def write_deck(folder, fit, preset, fcw_start, fcw_step, step_cycle, stop_ns,
               transistor=set(), *, release_cycles=2, header=None, cells=None,
               cosim_library=None, osdi=None, edge_step=2.5e-12,
               bank_drivers=True, host_start=None, bias_on=False, kick=None,
               ring_supply=None, probes=(), mode=1, step_after_lock=0, handover=0, grounded=(),
               guessed=(), reference_shift=0.0, start=None, operating_point=False, ripple=()):
    """Write loop.cir and host.mem into folder and return the deck's path.

    fit holds the DCO law (f_center, band_center, k_fine, k_fine2,
    band_ratio, duty), the TDC's tdc_step, tdc_insertion_rise,
    tdc_insertion_fall, tdc_aperture and tdc_clk_to_q, the counter's
    counter_clk_to_q and counter_sample_to_q, the reference buffer's
    reference_delay and reference_edge (20 to 80 %), and optionally
    retimer_clk_to_q, all in SI units. preset holds band, fine, high and
    low (TDC steps), kdco (Hz per fine code) and optional phase_offset and
    preset_phase (cycles). header is a file with the models, temperature,
    the parameter vdd and the kit standard cells (default: the typical
    corner of the kit). cells lists SPICE files holding the transistor
    blocks (default: cells/NAME.spice of each block used). bank_drivers
    False joins the bridges straight to the bank pins, which saves about
    three quarters of the CPU time with the behavioural DCO. host_start is
    the ckr cycle of the first register write (default release_cycles + 4);
    writes during the release count land in the shadow registers, which
    rst_n alone resets. bias_on holds the bias enabled from the operating
    point and gives the logic its own reset pin, for runs that start at the
    preset codes. kick is a ring node held at 0 V in the operating point, so
    that a transistor DCO starts, and ring_supply a (node, volts) pair that
    starts the ring's supply at its running level. With every block a
    transistor, the deck instantiates cells/pll_analog.spice. probes are
    more vectors for waves.txt. mode 0 leaves the logic to its own start-up
    (band search, gain estimate, tracking), and step_after_lock, if not 0,
    writes the FCW step that many ckr cycles after lock rises. handover, if
    not 0, clocks the logic from the output clock until a preset run's
    period and gains are ready, and from ckr at cycle handover on, so that
    tracking starts at that reference edge. grounded lists nodes held at
    0 V in the operating point, as kick is, and guessed nodes that the
    operating point starts from 0 V (.nodeset) and then leaves free.
    reference_shift delays the reference source, and the end of the run,
    by that many seconds. start maps nodes to the volts that the operating
    point starts from (.nodeset). operating_point writes a deck that finds
    the operating point alone with the Sparse solver and prints every node
    to op.txt, in place of the transient. ripple lists (volts, start,
    stop) windows of 50 MHz sine added to the board's vdda, each starting
    and ending on a whole reference period.
    """
    if not bank_drivers and "dco" in transistor:
        raise LoopError("the transistor DCO needs its bank drivers")
    transistor = set(transistor)
    pins = BANDS + FINES
    unknown = transistor - SWAPPABLE
    if unknown:
        raise LoopError(f"no transistor swap for {sorted(unknown)}")
    fit = {**FIT_DEFAULTS, **fit}
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    osdi = Path(osdi or ROOT / "build" / "dco.osdi").resolve()
    if cosim_library is None:
        cosim_library = ROOT / "build" / f"pll_cosim_release{release_cycles}.so"
    cosim_library = Path(cosim_library).resolve()
    if cells is None:
        names = list(ALWAYS_TRANSISTOR) + sorted(transistor)
        cells = [ROOT / "cells" / f"{name}.spice" for name in names]
    for path in [osdi, cosim_library] + [Path(cell) for cell in cells]:
        if not Path(path).is_file():
            raise LoopError(f"{path} is missing")

    # Time step
    # The band stays at its preset, so the DCO runs near the preset code or
    # either FCW; 2 % above the fastest of these covers the loop's swing.
    f_max = 1.02 * max(dco_frequency(fit, preset["band"], preset["fine"]),
                       fcw_start * F_REF, fcw_step * F_REF)
    max_step = 1.0 / (50 * f_max)
    if not 0 <= reference_shift < 1 / F_REF:
        raise LoopError(f"reference shift {reference_shift:.4g} s lies outside one reference period")
    stop = stop_ns * 1e-9 + reference_shift

    # Host
    start_cycle = release_cycles + 4 if host_start is None else host_start
    if start_cycle < 0:
        raise LoopError(f"host start {start_cycle} is negative")
    if step_cycle <= start_cycle + 12:
        raise LoopError(f"step cycle {step_cycle} falls before the preset load")
    if handover and mode != 1:
        raise LoopError("the pre-roll serves preset runs only")
    words = host_words(preset, fcw_start, fcw_step, start_cycle, step_cycle, mode, step_after_lock, handover)
    (folder / "host.mem").write_text("".join(f"{word:06x}\n" for word in words))

    rule = "* " + "=" * 76
    lines = ["kitdcsynth behavioural loop", rule,
             "* loop.cir      Behavioural loop, written by behavioural_loop.py", rule, ""]
    if header is None:
        lines += KIT_HEADER.splitlines()
    else:
        lines.append(f".include {Path(header).resolve()}")
    joined = transistor == SWAPPABLE
    if joined:
        cells = list(cells) + [ROOT / "cells" / "pll_analog.spice"]
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    lines.append(f".include {ROOT / 'model' / 'behavioural.spice'}")

    # Supplies and package
    # Every supply and ground pin of the IP reaches the board through its own
    # bond wire and pad, and the IP's own decoupling sits on chip.
    lines += _section("Supplies and package")
    lines.append(f".include {ROOT / 'benches' / 'package.spice'}")
    for supply, ground in SUPPLIES:
        if supply == "vdda" and ripple:
            lines += [f"v_{supply:<5s} {supply}_src  0  {{vdd}}",
                      f"b_ripple {supply}_board  {supply}_src  V = {ripple_expression(ripple)}"]
        else:
            lines.append(f"v_{supply:<5s} {supply}_board  0  {{vdd}}")
        lines += [f"xpkg_{supply:<5s} {supply}_board  {supply}  package_pin",
                  f"xpkg_{ground:<5s} 0  {ground}  package_pin"]
    if not joined:
        lines += [f"xdec_{supply:<5s} {supply}  {ground}  decap" for supply, ground in SUPPLIES]

    # Reference and enable pins
    lines += _section("Reference and enable")
    lines += [f"v_fref  fref_src  0  PULSE(0 {{vdd}} {2e-9 + reference_shift:.6g} 100p 100p 9.9n 20n)",
              "r_fref  fref_src  fref  50"]
    if bias_on:
        # rst_n is high in the operating point and pulsed low, so that the
        # logic's asynchronous reset sees a falling edge.
        lines += ["v_en    en_src  0  {vdd}",
                  "r_en    en_src  en  50",
                  "v_rst   rst_src  0  PWL(0 {vdd} 100p {vdd} 200p 0 400p 0 500p {vdd})",
                  "r_rst   rst_src  rst  50"]
        reset = "rst"
    else:
        lines += ["v_en    en_src  0  PWL(0 0 100p {vdd})",
                  "r_en    en_src  en  50"]
        reset = "en"
    if joined:
        lines += _wrap(["fref", "en"] + BANDS + FINES + QS + COUNTS + WRAPS +
                       ["ckr", "clk_out", "vdda", "vssa", "vdd", "vss", "vddo", "vsso", "pll_analog"], "xpll")
    elif "dco" in transistor:
        lines += ["xref    fref  fref_b  vdd  vss  ref_buffer",
                  "xbias   en  vbp  vdda  vssa  bias"]
    else:
        # The behavioural DCO reads no vbp, and the fits ran with the bias
        # on, so the bias is left out. The reference buffer is its fitted
        # delay and edge. Their 36 devices took 80 % of the CPU time.
        lines += [f"xref    fref  fref_b  vdd  vss  ref_buffer_behavioural"
                  f" delay={fit['reference_delay']:.6g} edge={fit['reference_edge']:.6g}"]

    if not joined:
        # Oscillator
        lines += _section("Oscillator")
        pins = BANDS + FINES
        if "dco" in transistor:
            ckv_tdc, ckv_cnt, ckv_out = "ckv_tdc", "ckv_cnt", "ckv_out"
            lines += _wrap(["vbp"] + pins + ["ckv_tdc", "ckv_cnt", "ckv_out", "vdda", "vssa", "dco"],
                           "xdco")
        else:
            ckv_tdc = ckv_cnt = ckv_out = "ckv"
            lines += _wrap(pins + ["ckv", "vdda", "vssa", "dco_fit"], "ndco")
            lines += [".model dco_fit dco_behavioural"]
            for key in ("f_center", "band_center", "k_fine2", "band_ratio", "duty", "phase0"):
                lines.append(f"+ {key:<12s}= {fit[key]:.9g}")
            for bit, weight in enumerate(fine_weights(fit)):
                lines.append(f"+ {f'fine_w{bit}':<12s}= {weight:.9g}")
            lines += ["+ vdd         = {vdd}", f"+ edge_step   = {edge_step:.4g}"]

        # Phase measurement
        lines += _section("Phase measurement")
        if "tdc" in transistor:
            lines += _wrap([ckv_tdc, "fref_b"] + QS + ["vdd", "vss", "tdc"], "xtdc")
        else:
            lines += _wrap([ckv_tdc, "fref_b"] + QS +
                           ["vdd", "vss", "tdc_behavioural", f"step={fit['tdc_step']:.6g}",
                            f"insertion_rise={fit['tdc_insertion_rise']:.6g}",
                            f"insertion_fall={fit['tdc_insertion_fall']:.6g}",
                            f"aperture={fit['tdc_aperture']:.6g}",
                            f"clk_to_q={fit['tdc_clk_to_q']:.6g}"], "xtdc")
        if "counter" in transistor:
            lines += _wrap([ckv_cnt, "ckr"] + COUNTS + WRAPS + ["vdd", "vss", "counter"], "xcnt")
        else:
            lines += _wrap([ckv_cnt, "ckr"] + COUNTS + WRAPS +
                           ["vdd", "vss", "counter_behavioural",
                            f"clk_to_q={fit['counter_clk_to_q']:.6g}",
                            f"sample_to_q={fit['counter_sample_to_q']:.6g}"], "xcnt")
        if "retimer" in transistor:
            lines.append(f"xret    fref_b  {ckv_cnt}  ckr  vdd  vss  retimer")
        else:
            lines.append(f"xret    fref_b  {ckv_cnt}  ckr  vdd  vss  retimer_behavioural"
                         f" clk_to_q={fit['retimer_clk_to_q']:.6g}")

        # Edge guards on the sampled clocks
        lines.append("")
        lines.append("* Step guards on the clocks that the bridges sample")
        guarded = ["fref_b"] + ([ckv_tdc, ckv_cnt] if "dco" in transistor else ["fref"])
        for node in guarded:
            lines.append(f"nguard_{node} {node} 0 step_guard")
        lines.append(f".model step_guard edge_guard vdd={{vdd}} edge_step={edge_step:.4g}")

        # Output
        lines += _section("Output")
        if "dco" in transistor:
            lines += [f"xout    {ckv_out}  clk_out  vddo  vsso  out_buffer",
                      "cload   clk_out  0  1p"]
        else:
            # The output buffer only delays ckv, so the behavioural deck takes
            # ckv as its output and keeps the buffer's input as a load.
            lines += ["cin_out  ckv  vss  5f     $ output buffer input, 3 um of gate"]

        # Wires
        lines += _section("Wires between blocks, 0.2 fF/um")
        lines += ["cw_fref_b   fref_b   vss  8f     $ 40 um, buffer to TDC driver and retimer",
                  "cw_ckr      ckr      vss  20f    $ 100 um, retimer to counter register and logic"]
        if "dco" in transistor:
            lines += ["cw_ckv_cnt  ckv_cnt  vss  6f     $ 30 um, DCO tap to counter and retimer",
                      "cw_ckv_tdc  ckv_tdc  vss  4f     $ 20 um, DCO tap to TDC chain",
                      "cw_ckv_out  ckv_out  vss  4f     $ 20 um, DCO tap to output buffer"]
        else:
            lines += ["cw_ckv      ckv      vss  14f    $ 70 um, DCO to TDC, counter, retimer, output"]

    else:
        lines += ["cload   clk_out  0  1p"]
    output = "clk_out" if joined or "dco" in transistor else "ckv"

    # Logic
    lines += _section("Logic")
    inputs = [output, reset, "ckr"] + WRAPS + COUNTS + QS[::-1]
    outputs = INTEGRAL_BITS + BANDS + FINES + ["lock", "error"] + PHASE_BITS + PERIOD_BITS + STATE_BITS
    lines += _wrap(["[" ] + inputs + ["]"], "alogic_in")
    lines += _wrap(["["] + [f"d_{name}" for name in inputs] + ["]", "logic_adc"], "+")
    lines += _wrap(["["] + [f"d_{name}" for name in inputs] + ["]"], "alogic")
    lines += _wrap(["["] + [f"d_{name}" for name in outputs] + ["]", "logic_core"], "+")
    lines += _wrap(["["] + [f"d_{name}" for name in pins] + ["]"], "alogic_out")
    lines += _wrap(["["] + [f"b_{name}" for name in pins] + ["]", "logic_dac"], "+")
    lines += ["",
              ".model logic_adc  adc_bridge (in_low={vdd/2} in_high={vdd/2}"
              " rise_delay=1p fall_delay=1p)",
              f".model logic_core d_cosim    (simulation=\"{cosim_library}\""
              " delay=100p queue_size=512)",
              ".model logic_dac  dac_bridge (out_low=0 out_high={vdd}"
              " t_rise=50p t_fall=50p)"]

    # Bank drivers
    lines += _section("Bank drivers")
    for name in pins:
        if bank_drivers:
            lines.append(f"xdrv1_{name:<6s} drv_{name:<6s} b_{name:<6s} vdd vss sg13g2_inv_1")
            lines.append(f"xdrv2_{name:<6s} {name:<10s} drv_{name:<6s} vdd vss sg13g2_inv_2")
        else:
            lines.append(f"r_{name:<6s} b_{name:<6s} {name:<6s} 1")

    # Analysis
    lines += _section("Analysis")
    digital = " ".join(f"d_{name}" for name in outputs)
    reference = "xpll.fref_b" if joined else "fref_b"
    if kick:
        supply = f" v({ring_supply[0]})={ring_supply[1]:.4f}" if ring_supply else ""
        lines += _wrap([f"v({node})=0" for node in grounded] + [f"v({kick})=0{supply}"], ".ic")
        lines.append("")
    if guessed or start:
        # A node that only voltage sources touch has no diagonal entry, and
        # KLU cannot add one for its .nodeset, after which the transient
        # fails with "out of memory".
        values = {**{node: 0.0 for node in guessed}, **(start or {})}
        values = {node: value for node, value in values.items() if node not in SOURCE_NODES}
        lines += _wrap([f"v({node})={value:.9g}" for node, value in values.items()], ".nodeset")
        lines.append("")
    lines += [".control",
              "set num_threads=1",
              "set rndseed=1",
              "set wr_singlescale",
              "set wr_vecnames",
              # Nine digits of time collapse steps under 10 fs late in a
              # microsecond run, and the edge reader stops on equal times.
              "set numdgt=14",
              "option method=trap",
              # KLU gave the same clk_out edges as Sparse 1.3 to 0.3 ps over
              # the first 40 ns of the tt transistor deck, in a quarter of the
              # CPU time (190 s against 835 s, 2026-12-20).
              *([] if operating_point else ["option klu"]),
              # XSPICE cuts trtol to 1 whenever an A device is present; the
              # fit decks have none and run at the SPICE default of 7, which
              # the loop decks keep so that both see the same DCO. In the same
              # 40 ns run, trtol 1 gave a DCO period 0.05 % shorter. The step
              # stays bounded by 1/50 of a DCO period.
              "set xtrtol=7",
              f"pre_osdi {osdi}"]
    if operating_point:
        lines += ["op", "print all > op.txt"]
    else:
        lines += [f"save v({output}) v({reference}) i(v_vdda) i(v_vdd) i(v_vddo) "
                  + " ".join(f"v({probe})" for probe in probes),
                  # Every event node keeps its whole history unless told, and the
                  # TDC's 81 nodes toggle at the DCO rate.
                  f"esave {digital}",
                  f"tran 10p {stop:.6g} 0 {max_step:.4g}",
                  f"eprvcd {digital} > logic.vcd",
                  f"wrdata waves.txt v({output}) v({reference}) " + " ".join(f"v({probe})" for probe in probes),
                  "wrdata supplies.txt i(v_vdda) i(v_vdd) i(v_vddo)"]
    lines += [".endc",
              "",
              ".end"]

    deck = folder / "loop.cir"
    deck.write_text("\n".join(lines) + "\n")
    return str(deck)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

ERROR_PATTERN = re.compile(r"^\s*(error|fatal)|timestep too small|simulation interrupted"
                           r"|doanalyses|cannot|not found|unknown", re.IGNORECASE)


def run(folder, spiceinit=True, outputs=("waves.txt", "supplies.txt", "logic.vcd")):
    """Run ngspice on folder/loop.cir and return the paths of its results."""
    folder = Path(folder).resolve()
    deck = folder / "loop.cir"
    if not deck.is_file():
        raise LoopError(f"{deck} is missing")
    environment = dict(os.environ)
    if not environment.get("PDK_ROOT"):
        raise LoopError("PDK_ROOT is not set, so the kit's models can't be found")
    environment["PDK"] = "ihp-sg13g2"
    if spiceinit:
        source = Path(environment["PDK_ROOT"]) / environment["PDK"] / \
            "libs.tech" / "ngspice" / ".spiceinit"
        shutil.copy(source, folder / ".spiceinit")
    for name in (*outputs, "ngspice.log"):
        (folder / name).unlink(missing_ok=True)

    # The run's own rusage, since runs may go side by side in one bench
    with spice.SLOTS, open(folder / "ngspice.log", "w") as log:
        wall = time.time()
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment)
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            # ngspice's last resort for the operating point is a transient of
            # 10 us, hours of CPU for the transistor loop, so the run stops there.
            if TRANSIENT_OP in (folder / "ngspice.log").read_text(errors="replace"):
                process.kill()
                _, status, usage = os.wait4(process.pid, 0)
                raise OperatingPointError(f"the operating point of {deck} did not converge, and ngspice "
                                          f"started its transient operating point")
            time.sleep(1)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.time() - wall
    cpu = usage.ru_utime + usage.ru_stime
    result = process

    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR_PATTERN.search(line)]
    paths = {name.split(".")[0]: str(folder / name) for name in outputs}
    missing = [path for path in paths.values() if not Path(path).is_file()]
    if result.returncode != 0 or errors or missing:
        raise LoopError(f"ngspice failed in {folder} (exit {result.returncode}):\n"
                        + "\n".join(errors[:20] + [f"missing {path}" for path in missing]))
    paths["log"] = str(folder / "ngspice.log")
    paths["cpu_s"] = cpu
    paths["wall_s"] = wall
    return paths


def operating_point(folder, spiceinit=True):
    """Run the operating-point deck in folder and return its node voltages, by node name."""
    paths = run(folder, spiceinit, outputs=("op.txt",))
    values = {}
    for line in Path(paths["op"]).read_text().splitlines():
        found = re.match(r"^\s*([^\s#=]+)\s*=\s*(\S+)\s*$", line)
        if found and not found.group(1).startswith(("i(", "@")):
            values[found.group(1)] = float(found.group(2))
    if not values:
        raise LoopError(f"{paths['op']} holds no node voltage")
    paths["values"] = values
    return paths
