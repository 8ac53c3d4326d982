# ============================================================================
# fit.py      DCO, TDC and counter fits at a corner
# ============================================================================

import concurrent.futures
from dataclasses import asdict, dataclass, field

import numpy as np

from measure.counter import counter_samples
from measure.edges import edge_times
from measure.waveform import read_wrdata
from model import spice

F_REF = 50e6
BANDS = 32
MIN_RISES = 6          # edges from 8 to 28 ns of a DCO above about 300 MHz
FINE_CODES = 256
BAND_PINS = [f"band{bit}" for bit in range(4, -1, -1)]
FINE_PINS = [f"fine{bit}" for bit in range(7, -1, -1)]
MIN_CHANGED_BITS = 10        # q bits that change at the second reference edge
MAX_WRONG_BITS = 2           # q bits of the two reference edges that the line may miss
COUNTER_SAMPLES = 3          # ckr edges of the counter run after its first
MIN_COUNT_CROSSINGS = 12
MIN_SAMPLE_CROSSINGS = 5

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

SUPPLIES = """\
* Supplies through 1 ohm and 1 nH per pin
vsup_vdda  sup_vdda 0 {vdd}
rsup_vdda  sup_vdda sup_vdda_l 1
lsup_vdda  sup_vdda_l vdda 1n
vsup_vdd   sup_vdd 0 {vdd}
rsup_vdd   sup_vdd sup_vdd_l 1
lsup_vdd   sup_vdd_l vdd 1n
vsup_vddo  sup_vddo 0 {vdd}
rsup_vddo  sup_vddo sup_vddo_l 1
lsup_vddo  sup_vddo_l vddo 1n
cdec_vdda  vdda 0 50p
cdec_vdd   vdd 0 50p
cdec_vddo  vddo 0 50p
"""


def bank_drivers(band, fine):
    """Code sources into kit inverter pairs, which drive the DCO's bank pins."""
    lines = ["* Bank drivers"]
    bits = [(pin, (band >> (4 - k)) & 1) for k, pin in enumerate(BAND_PINS)]
    bits += [(pin, (fine >> (7 - k)) & 1) for k, pin in enumerate(FINE_PINS)]
    for pin, bit in bits:
        lines.append(f"vcode_{pin} code_{pin} 0 {{vdd*{bit}}}")
        lines.append(f"xdrv1_{pin} mid_{pin} code_{pin} vdd 0 sg13g2_inv_1")
        lines.append(f"xdrv2_{pin} {pin} mid_{pin} vdd 0 sg13g2_inv_2")
    return "\n".join(lines) + "\n"


# Vectors of the oscillator run, as read back and as written by the deck
OSCILLATOR_WAVES = {
    "ckv_tdc": "v(ckv_tdc)",
    "ckv_cnt": "v(ckv_cnt)",
    "ckr":     "v(ckr)",
    "fref":    "v(fref)",
    "fref_b":  "v(fref_b)",
    "i_vdda":  "i(vsup_vdda)",
    "vring":   "v(xdco.vring)",
}


def oscillator_deck(corner, band, fine, stop_ns, kick, vring):
    """The DCO with its bias, drivers and next stages; fref_b runs at 50 MHz."""
    pins = " ".join(BAND_PINS + FINE_PINS)
    return f"""* DCO at band {band}, fine {fine}
.include "{corner.header}"
.include "{corner.netlist}"
.option method=trap
{SUPPLIES}
ven        en 0 {{vdd}}
xbias      en vbp vdda 0 bias
{bank_drivers(band, fine)}
xdco       vbp {pins} ckv_tdc ckv_cnt ckv_out vdda 0 dco

* Next stages
vfref      fref_src 0 pulse(0 {{vdd}} 3n 100p 100p 9.9n 20n)
rfref      fref_src fref 50
xref       fref fref_b vdd 0 ref_buffer
xret       fref_b ckv_cnt ckr vdd 0 retimer
xout       ckv_out clk_out vddo 0 out_buffer
cload      clk_out 0 1p
* The counter and the TDC chain are stood in by kit inverters with their input
* capacitance, since 250 and 800 devices would set the fit's run time.
xcntload   cntload ckv_cnt vdd 0 sg13g2_inv_1
ccntload   cntload 0 5f
xtdcload1  tdcload1 ckv_tdc vdd 0 sg13g2_inv_1
xtdcload2  tdcload2 tdcload1 vdd 0 sg13g2_inv_1
.ic v({kick})=0 v(xdco.vring)={vring:.4f}

.control
set num_threads=1
option klu
tran 20p {stop_ns}n
wrdata ckv.txt {' '.join(OSCILLATOR_WAVES.values())}
echo "ngspice done"
.endc
.end
"""


def reference_period(period_ns, cycles):
    """A reference period near cycles clock periods, with half a period over.

    Two reference edges then sample the chain half a clock period apart, so
    that nearly every q bit changes between them.
    """
    return (round(cycles) + 0.5) * period_ns


def clock_sources(corner, period_ns, ckv, fref_start_ns, reference_ns):
    """Models, supplies, a ckv of real edges on node ckv, and fref_b from the reference buffer."""
    half = period_ns / 2
    return f""".include "{corner.header}"
.include "{corner.netlist}"
.option method=trap
{SUPPLIES}
vckv       ckv_src 0 pulse(0 {{vdd}} 0.5n 80p 80p {half - 0.08:.4f}n {period_ns:.4f}n)
xckv1      ckv_mid ckv_src vdd 0 sg13g2_inv_4
xckv2      {ckv} ckv_mid vdd 0 sg13g2_inv_4
vfref      fref_src 0 pulse(0 {{vdd}} {fref_start_ns:g}n 100p 100p {reference_ns / 2 - 0.1:.4f}n {reference_ns:.4f}n)
rfref      fref_src fref 50
xref       fref fref_b vdd 0 ref_buffer"""


def chain_deck(corner, period_ns, stop_ns):
    """The TDC driven by a clock of the DCO's period, with real edges, and two reference edges."""
    taps = " ".join(f"v(xtdc.tap{k})" for k in range(41))
    q = " ".join(f"q{k}" for k in range(40))
    reference = reference_period(period_ns, 5 / period_ns)
    loads = "\n".join(f"xlq{k:<3d} lq{k} q{k} vdd 0 sg13g2_inv_1\ncw_q{k:<3d} q{k} 0 10f" for k in range(40))
    return f"""* TDC chain at a {period_ns:.4f} ns clock
{clock_sources(corner, period_ns, "ckv", 3, reference)}
xtdc       ckv fref_b {q} vdd 0 tdc
cw_ckv     ckv 0 4f
cw_fref_b  fref_b 0 8f

* Capture flop input of the logic, with 50 um of route, on each bit
{loads}

.control
set num_threads=1
option klu
tran 10p {stop_ns}n
wrdata taps.txt v(ckv) v(fref_b) {taps} {" ".join(f"v({name})" for name in q.split())}
echo "ngspice done"
.endc
.end
"""


def counter_deck(corner, period_ns, stop_ns):
    """The counter clocked at the DCO's period, with ckr from the retimer, loaded as in pll_analog."""
    reference = reference_period(period_ns, 3 / period_ns)
    outputs = ["cnt4", "cnt3", "cnt2", "cnt1", "cnt0", "wrap1", "wrap0"]
    loads = "\n".join(f"xl{name:<6s} l{name} {name} vdd 0 sg13g2_inv_1\ncw_{name:<6s} {name} 0 10f"
                      for name in outputs)
    vectors = ["ckv_cnt", "ckr"] + outputs + [f"xcnt.q{bit}" for bit in range(5)]
    return f"""* Counter at a {period_ns:.4f} ns clock
{clock_sources(corner, period_ns, "ckv_cnt", 1.5, reference)}
xret       fref_b ckv_cnt ckr vdd 0 retimer
xcnt       ckv_cnt ckr {" ".join(outputs)} vdd 0 counter
cw_fref_b  fref_b 0 8f
cw_ckv_cnt ckv_cnt 0 6f
cw_ckr     ckr 0 20f

* Capture flop input of the logic, with 50 um of route, on each output
{loads}

.control
set num_threads=1
option klu
tran 20p {stop_ns}n
wrdata count.txt {" ".join(f"v({name})" for name in vectors)}
echo "ngspice done"
.endc
.end
"""

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------


@dataclass
class Oscillation:
    frequency: float
    duty: float
    current: float
    vring: float


@dataclass
class Fit:
    corner: str
    band: int
    f_center: float
    k_fine: float
    k_fine2: float
    band_ratio: float
    duty: float
    step: float
    retimer_delay: float
    ring_supply: float
    reference_delay: float
    reference_edge: float
    tdc_insertion_rise: float
    tdc_insertion_fall: float
    tdc_aperture: float
    tdc_clk_to_q: float
    counter_clk_to_q: float
    counter_sample_to_q: float
    fine_weights: list = field(default_factory=list)

    def weights(self):
        """Frequency step of each fine bit from code 128, LSB first."""
        if self.fine_weights:
            return list(self.fine_weights)
        return [self.k_fine * 2**bit for bit in range(8)]

    def fine_for(self, frequency):
        """The fine code, as a real number, that the fitted curve gives for frequency.

        Between the two codes that bracket the frequency, or at the nearest
        code where no two do, so that a bank out of order is still read.
        """
        codes = np.arange(FINE_CODES)
        curve = self.frequency(codes)
        above = np.flatnonzero((curve[:-1] <= frequency) & (curve[1:] > frequency))
        if above.size:
            low = above[np.argmin(np.abs(above - 128))]
            return float(low + (frequency - curve[low]) / (curve[low + 1] - curve[low]))
        return float(codes[np.argmin(np.abs(curve - frequency))])

    def frequency(self, fine):
        fine = np.asarray(fine)
        offset = fine.astype(float) - 128
        linear = sum(weight * (((fine >> bit) & 1) - (bit == 7)) for bit, weight in enumerate(self.weights()))
        return self.f_center + linear + self.k_fine2 * offset**2

    def as_dict(self):
        return asdict(self)


def oscillate(corner, band, fine, kick, name, vring):
    """Frequency, duty and supply current of ckv_tdc over its last 20 cycles."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(oscillator_deck(corner, band, fine, 28, kick, vring), folder, "dco")
    wave = read_wrdata(folder / "ckv.txt", list(OSCILLATOR_WAVES))
    t = wave["time"]
    level = corner.vdd / 2
    rises = edge_times(t, wave["ckv_tdc"], level, "rise")
    falls = edge_times(t, wave["ckv_tdc"], level, "fall")
    rises = rises[rises > 8e-9]
    # The band search starts at band 15, which the drawn DCO runs near 470
    # MHz at the slow corner, and its lowest band near 370 MHz gives 7 edges.
    if rises.size < MIN_RISES:
        raise spice.SimulationError(f"{name}: the DCO gave {rises.size} rising edges from 8 to 28 ns")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    high = np.mean([fall - rises[rises < fall][-1] for fall in falls])
    window = (t >= rises[0]) & (t <= rises[-1])
    current = -np.trapezoid(wave["i_vdda"][window], t[window]) / (rises[-1] - rises[0])
    vring = np.trapezoid(wave["vring"][window], t[window]) / (rises[-1] - rises[0])
    return Oscillation(1 / period, high / period, current, float(vring))


def retimer_delay(corner, folder):
    """Last retimer flop's ckv_cnt fall to ckr rise, from the oscillator run's waveform.

    The behavioural retimer gives each of its three flops this delay, which
    matters only for the last one, since the first two are read a whole
    DCO period later.
    """
    wave = read_wrdata(folder / "ckv.txt", list(OSCILLATOR_WAVES))
    level = corner.vdd / 2
    falls = edge_times(wave["time"], wave["ckv_cnt"], level, "fall")
    delays = [rise - falls[falls < rise][-1] for rise in edge_times(wave["time"], wave["ckr"], level, "rise")]
    if not delays:
        raise spice.SimulationError("the retimer gave no ckr edge in the oscillator run")
    return float(np.mean(delays))


def reference_buffer(corner, folder):
    """Delay of the reference buffer, fref to fref_b at half supply, and its 20 to 80 % rise."""
    wave = read_wrdata(folder / "ckv.txt", list(OSCILLATOR_WAVES))
    t = wave["time"]
    level = corner.vdd / 2
    delays, edges = [], []
    for kind in ("rise", "fall"):
        inputs = edge_times(t, wave["fref"], level, kind)
        outputs = edge_times(t, wave["fref_b"], level, kind)
        for edge in inputs:
            later = outputs[outputs > edge]
            if later.size:
                delays.append(later[0] - edge)
    rises_low = edge_times(t, wave["fref_b"], 0.2 * corner.vdd, "rise")
    for rise in edge_times(t, wave["fref_b"], 0.8 * corner.vdd, "rise"):
        earlier = rises_low[rises_low < rise]
        if earlier.size:
            edges.append(rise - earlier[-1])
    if not delays or not edges:
        raise spice.SimulationError("the reference buffer gave no edge in the oscillator run")
    return float(np.mean(delays)), float(np.mean(edges))


def chain_edges(t, ckv, taps, level, start, stop):
    """Crossing times of every tap for each ckv edge from start to stop.

    Returns the rows, one a ckv edge (the ckv edge, then taps 0 to 40), and
    for each row whether ckv rose.
    """
    rows, rising = [], []
    for edge in ("rise", "fall"):
        for time in edge_times(t, ckv, level, edge):
            if not start < time < stop:
                continue
            times = [time]
            for k in range(41):
                kind = edge if k % 2 == 1 else ("fall" if edge == "rise" else "rise")
                later = edge_times(t, taps[k], level, kind)
                later = later[later > times[-1]]
                if later.size == 0:
                    raise spice.SimulationError(f"the ckv {edge} at {time * 1e9:.3f} ns never reached tap {k}")
                times.append(later[0])
            rows.append(times)
            rising.append(edge == "rise")
    if not rising.count(True) or not rising.count(False):
        raise spice.SimulationError("no rising and falling clock edge crossed the whole TDC chain")
    return np.array(rows), np.array(rising)


def chain_line(rows, rising):
    """Step, and insertion delays for rising and falling ckv, of the chain's straight line.

    The insertion is the time from the ckv edge at the TDC's pin to the line
    at tap 0, each a mean over the edges of its kind.
    """
    steps = (rows[:, 41] - rows[:, 1]) / 40
    insertions = np.mean(rows[:, 1:] - rows[:, :1] - np.outer(steps, np.arange(41)), axis=1)
    return float(np.mean(steps)), float(np.mean(insertions[rising])), float(np.mean(insertions[~rising]))


def line_bits(rises, falls, insertion_rise, insertion_fall, step, times, guard, initial=False):
    """Bits of the chain's straight line at times: q[k] is tap k high, and tap 0 is ckv inverted.

    initial is the ckv level before its first edge, which the taps hold
    until that edge reaches them. Returns the bits (40 rows) and a mask of
    the bits whose tap crosses within guard of the time, which can resolve
    either way.
    """
    arrivals = np.concatenate([[-np.inf], rises + insertion_rise, falls + insertion_fall])
    levels = np.concatenate([[initial], np.ones(rises.size, dtype=bool), np.zeros(falls.size, dtype=bool)])
    order = np.argsort(arrivals)
    arrivals, levels = arrivals[order], levels[order]
    bits = np.zeros((40, times.size), dtype=bool)
    unsure = np.zeros((40, times.size), dtype=bool)
    for k in range(40):
        at_tap = arrivals + k * step
        last = np.searchsorted(at_tap, times, side="right") - 1
        bits[k] = levels[last] != (k % 2 == 0)
        following = at_tap[np.minimum(last + 1, at_tap.size - 1)]
        unsure[k] = (times - at_tap[last] < guard) | (np.abs(following - times) < guard)
    return bits, unsure


def sampling_window(codes, edges, bits_at, guard, span=(-0.3e-9, 0.8e-9), resolution=0.5e-12):
    """Offsets after the reference edges at which the chain's line gives their q codes.

    codes holds each edge's settled q code (40 booleans), bits_at(times,
    guard) the line's bits and unsure mask at those times. A bit whose tap
    crosses within guard of the time may read either way. One whose tap
    crosses within twice guard may read wrong, since the cell's DNL moves a
    few code boundaries that far off the line, and the window is then where
    the fewest of those are wrong. A bit wrong further out fails. Returns the
    first and last offset of the window.
    """
    offsets = np.arange(span[0], span[1], resolution)
    hard = np.zeros(offsets.size, dtype=int)
    soft = np.zeros(offsets.size, dtype=int)
    for code, edge in zip(codes, edges):
        bits, unsure = bits_at(edge + offsets, guard)
        _, near = bits_at(edge + offsets, 2 * guard)
        wrong = (bits != np.asarray(code)[:, None]) & ~unsure
        hard += np.sum(wrong & ~near, axis=0)
        soft += np.sum(wrong & near, axis=0)
    allowed = hard == 0
    if not allowed.any():
        raise spice.SimulationError(f"no sampling instant from {span[0] * 1e9:g} to {span[1] * 1e9:g} ns "
                                    f"after the reference edges gives their q codes ({hard.min()} bits wrong "
                                    "at best away from a code boundary)")
    fewest = soft[allowed].min()
    if fewest > MAX_WRONG_BITS:
        raise spice.SimulationError(f"no sampling instant gives the q codes with at most {MAX_WRONG_BITS} bits "
                                    f"wrong near a code boundary ({fewest} bits wrong at best)")
    # Boundaries off the line can split the window by a few ps, and two
    # edges far from every boundary leave it wide. It stands as one while
    # its ends lie within two steps, which is eight guards.
    good = np.flatnonzero(allowed & (soft == fewest))
    if offsets[good[-1]] - offsets[good[0]] > 8 * guard:
        raise spice.SimulationError("the sampling instants that give the q codes spread over more than two steps")
    if good[0] == 0 or good[-1] == offsets.size - 1:
        raise spice.SimulationError("the q codes fit sampling instants up to the end of the search span, "
                                    "so the chain did not move across the reference edges")
    return float(offsets[good[0]]), float(offsets[good[-1]])


def clock_to_output(t, clock, bits, level, start, minimum):
    """Median time from each clock rise to the bits' crossings of level after it, from start.

    Fewer than minimum crossings raise, since no figure can be given.
    """
    rises = edge_times(t, clock, level, "rise")
    delays = []
    for bit in bits:
        for kind in ("rise", "fall"):
            for crossing in edge_times(t, bit, level, kind):
                earlier = rises[rises < crossing]
                if crossing > start and earlier.size:
                    delays.append(crossing - earlier[-1])
    if len(delays) < minimum:
        raise spice.SimulationError(f"{len(delays)} output crossings after {start * 1e9:.3f} ns, "
                                    f"fewer than the {minimum} that a clock-to-output figure needs")
    return float(np.median(delays)), len(delays)


@dataclass
class ChainTiming:
    step: float
    insertion_rise: float
    insertion_fall: float
    aperture: float
    aperture_width: float
    clk_to_q: float
    changed_bits: int


def run_chain(corner, period):
    folder = corner.folder / "tdc_fit"
    folder.mkdir(parents=True, exist_ok=True)
    cpu = spice.run(chain_deck(corner, period * 1e9, 14), folder, "tdc")
    names = ["ckv", "fref_b"] + [f"tap{k}" for k in range(41)] + [f"q{k}" for k in range(40)]
    return read_wrdata(folder / "taps.txt", names), cpu


def chain_timing(wave, level):
    """Step, insertion, sampling instant and clock-to-output of the TDC run."""
    t = wave["time"]
    taps = [wave[f"tap{k}"] for k in range(41)]
    q = [wave[f"q{k}"] for k in range(40)]
    ckv = wave["ckv"]
    # A ckv edge must reach tap 40 before the run ends, and at the slow
    # corner and the sagged supply the chain and its insertion take about
    # 3.5 ns.
    step, insertion_rise, insertion_fall = chain_line(*chain_edges(t, ckv, taps, level, 4e-9, t[-1] - 4.5e-9))

    # A third reference edge may come near the end of the run, and the
    # second code is read just before it.
    edges = edge_times(t, wave["fref_b"], level, "rise")
    if edges.size not in (2, 3):
        raise spice.SimulationError(f"the TDC run gave {edges.size} reference edges, not 2 or 3")
    second = edges[1]
    reads = (second - 0.1e-9, edges[2] - 0.1e-9 if edges.size == 3 else t[-1])
    edges = edges[:2]
    codes = [[np.interp(read, t, bit) > level for bit in q] for read in reads]
    rises, falls = edge_times(t, ckv, level, "rise"), edge_times(t, ckv, level, "fall")

    # The sampling instant is fitted against the chain's straight line, which
    # the behavioural TDC is, so that it takes in the line's error at the taps
    # that the edges passed and the samplers' kickback on the chain.

    def bits_at(times, guard):
        return line_bits(rises, falls, insertion_rise, insertion_fall, step, times, guard, ckv[0] > level)

    low, high = sampling_window(codes, edges, bits_at, step / 4)

    # The samplers start from their operating point, which can hold a latch
    # at mid-supply, so the clock-to-output comes from the second edge alone.
    changed = [bit for bit, old, new in zip(q, *codes) if old != new]
    clk_to_q, count = clock_to_output(t, wave["fref_b"], changed, level, second, MIN_CHANGED_BITS)
    return ChainTiming(step, insertion_rise, insertion_fall, (low + high) / 2, high - low, clk_to_q, count)


def tdc_step(corner, period):
    """Mean tap delay of the chain over its 40 compared stages, rising and falling."""
    return chain_timing(run_chain(corner, period)[0], corner.vdd / 2).step


@dataclass
class CounterTiming:
    clk_to_q: float
    sample_to_q: float
    samples: int


def counter_timing(wave, level):
    """ckv_cnt rise to the internal count, and ckr rise to cnt, from the counter run."""
    t = wave["time"]
    ckr = edge_times(t, wave["ckr"], level, "rise")
    if ckr.size < COUNTER_SAMPLES + 1:
        raise spice.SimulationError(f"the counter run gave {ckr.size} ckr edges, "
                                    f"fewer than {COUNTER_SAMPLES + 1}")

    # The count must be right before its delays mean anything
    counts = [wave[f"cnt{bit}"] for bit in range(4, -1, -1)]
    wraps = [wave["wrap1"], wave["wrap0"]]
    records = counter_samples(t, wave["ckv_cnt"], wave["ckr"], counts, wraps, level, ckr[0] + 1e-12)
    wrong = [record for record in records if not (record["count_ok"] and record["wrap_ok"])]
    if wrong:
        raise spice.SimulationError(f"the counter miscounted in the fit run at {wrong[0]['time'] * 1e9:.3f} ns "
                                    f"({wrong[0]['count']} against {wrong[0]['expected_count']})")

    # The first ckr edge samples flops that start from their operating point
    internal = [wave[f"q{bit}"] for bit in range(5)]
    clk_to_q, _ = clock_to_output(t, wave["ckv_cnt"], internal, level, ckr[0], MIN_COUNT_CROSSINGS)
    sample_to_q, _ = clock_to_output(t, wave["ckr"], counts, level, ckr[0] + 1e-12, MIN_SAMPLE_CROSSINGS)
    return CounterTiming(clk_to_q, sample_to_q, len(records))


def counter_run(corner, period):
    folder = corner.folder / "counter_fit"
    folder.mkdir(parents=True, exist_ok=True)
    reference = reference_period(period * 1e9, 3e-9 / period)
    stop = 1.5 + (COUNTER_SAMPLES + 1) * reference + 1.5
    cpu = spice.run(counter_deck(corner, period * 1e9, stop), folder, "counter")
    names = ["ckv_cnt", "ckr", "cnt4", "cnt3", "cnt2", "cnt1", "cnt0", "wrap1", "wrap0"]
    return read_wrdata(folder / "count.txt", names + [f"q{bit}" for bit in range(5)]), cpu


def fit_corner(corner, kick, target=900e6, log=print, bits=False):
    """Pick the band nearest the target at fine 128, then fit the fine curve there."""
    runs = {}

    # The ring's supply starts at the running level of the last run. A step
    # of it at the start reaches vbp through the head's gate-drain
    # capacitance, and vbp then drifts for microseconds behind the bias filter.
    vring = [corner.vdd - 0.15]

    def at(band, fine):
        if (band, fine) not in runs:
            runs[band, fine] = oscillate(corner, band, fine, kick, f"dco_b{band}_f{fine}", vring[-1])
            vring.append(runs[band, fine].vring)
            log(f"fit: band {band:2d} fine {fine:3d}: {runs[band, fine].frequency / 1e6:8.2f} MHz")
        return runs[band, fine]

    low, high = 0, BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle, 128).frequency < target:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda b: abs(at(b, 128).frequency - target))
    neighbour = band + 1 if band < BANDS - 1 else band - 1

    band_ratio = (at(neighbour, 128).frequency / at(band, 128).frequency - 1) * (1 if neighbour > band else -1)

    # The fine curve is run again from the band's own running level
    return fit_band(corner, band, kick, at(band, 128).vring, band_ratio, log, bits)


def fit_band(corner, band, kick, vring, band_ratio, log=print, bits=False, centre=None):
    """Fine curve, duty, TDC, counter, retimer and reference buffer at one band.

    With bits, each fine bit is also run alone against code 128 (code 0 for
    the MSB), and its own step is fitted less the curve's quadratic term.
    centre is a run already made at code 128 from vring, in the folder that
    this fit would give it.
    """
    level = corner.vdd / 2
    with concurrent.futures.ThreadPoolExecutor(max_workers=4 * spice.PROCESSES) as pool:

        def dco(code, kind):
            return pool.submit(oscillate, corner, band, code, kick, f"dco_b{band}_f{code}_{kind}", vring)

        # Fine curve, then the TDC and counter at the DCO's period, then the bits
        jobs = {code: dco(code, "curve") for code in (96, 160)}
        if centre is None:
            centre = dco(128, "curve").result()
        chain_job = pool.submit(lambda: run_chain(corner, 1 / centre.frequency))
        count_job = pool.submit(lambda: counter_run(corner, 1 / centre.frequency))
        bit_codes = [0 if bit == 7 else 128 + 2**bit for bit in range(8)] if bits else []
        for code in bit_codes:
            if code not in jobs:
                jobs[code] = dco(code, "bit")
        curve = {code: job.result() for code, job in jobs.items()}
        curve[128] = centre
        for code in (128, 96, 160):
            log(f"fit: band {band:2d} fine {code:3d}: {curve[code].frequency / 1e6:8.2f} MHz from its running supply")

        wave, cpu = chain_job.result()
        chain = chain_timing(wave, level)
        log(f"fit: TDC step {chain.step * 1e12:.2f} ps, insertion {chain.insertion_rise * 1e12:.1f} ps rising "
            f"and {chain.insertion_fall * 1e12:.1f} ps falling, "
            f"sampling {chain.aperture * 1e12:.1f} ps (window {chain.aperture_width * 1e12:.1f} ps), "
            f"clock to q {chain.clk_to_q * 1e12:.1f} ps over {chain.changed_bits} bits, {cpu:.1f} s of CPU")
        wave, cpu = count_job.result()
        count = counter_timing(wave, level)
        log(f"fit: counter clock to count {count.clk_to_q * 1e12:.1f} ps, ckr to cnt "
            f"{count.sample_to_q * 1e12:.1f} ps, {count.samples} samples right, {cpu:.1f} s of CPU")

    codes = np.array([96, 128, 160])
    frequencies = np.array([curve[code].frequency for code in codes])
    k_fine2, k_fine, f_center = np.polyfit(codes - 128, frequencies, 2)
    folder = corner.folder / f"dco_b{band}_f128_curve"
    delay = retimer_delay(corner, folder)
    reference, reference_edge = reference_buffer(corner, folder)
    weights = []
    for code in bit_codes:
        offset = code - 128
        change = curve[code].frequency - centre.frequency - k_fine2 * offset**2
        weights.append(float(change if offset > 0 else -change))
    if bits:
        log(f"fit: band {band:2d} fine bit steps " + " ".join(f"{w / 1e6:.4g}" for w in weights) + " MHz")
    return Fit(corner=corner.name, band=band, f_center=float(f_center), k_fine=float(k_fine),
               k_fine2=float(k_fine2), band_ratio=float(band_ratio), duty=float(centre.duty), step=chain.step,
               retimer_delay=delay, ring_supply=centre.vring, reference_delay=reference,
               reference_edge=reference_edge, tdc_insertion_rise=chain.insertion_rise,
               tdc_insertion_fall=chain.insertion_fall, tdc_aperture=chain.aperture,
               tdc_clk_to_q=chain.clk_to_q, counter_clk_to_q=count.clk_to_q,
               counter_sample_to_q=count.sample_to_q, fine_weights=weights), centre
