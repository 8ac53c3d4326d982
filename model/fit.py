# ============================================================================
# fit.py      DCO and TDC measured at a corner, fitted for the model
# ============================================================================

from dataclasses import asdict, dataclass, field

import numpy as np

from measure.edges import edge_times
from measure.waveform import read_wrdata
from model import spice

F_REF = 50e6
BANDS = 32
FINE_CODES = 256
BAND_PINS = [f"band{bit}" for bit in range(4, -1, -1)]
FINE_PINS = [f"fine{bit}" for bit in range(7, -1, -1)]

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


def chain_deck(corner, period_ns, stop_ns):
    """The TDC driven by a clock of the DCO's period, with real edges, and fref at 50 MHz."""
    taps = " ".join(f"v(xtdc.tap{k})" for k in range(41))
    q = " ".join(f"q{k}" for k in range(40))
    half = period_ns / 2
    return f"""* TDC chain at a {period_ns:.4f} ns clock
.include "{corner.header}"
.include "{corner.netlist}"
.option method=trap
{SUPPLIES}
vckv       ckv_src 0 pulse(0 {{vdd}} 0.5n 80p 80p {half - 0.08:.4f}n {period_ns:.4f}n)
xckv1      ckv_mid ckv_src vdd 0 sg13g2_inv_4
xckv2      ckv ckv_mid vdd 0 sg13g2_inv_4
vfref      fref_src 0 pulse(0 {{vdd}} 3n 100p 100p 9.9n 20n)
rfref      fref_src fref 50
xref       fref fref_b vdd 0 ref_buffer
xtdc       ckv fref_b {q} vdd 0 tdc

.control
set num_threads=1
option klu
tran 10p {stop_ns}n
wrdata taps.txt {taps}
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
    if rises.size < 11:
        raise spice.SimulationError(f"{name}: the DCO gave {rises.size} rising edges from 8 to 28 ns")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    high = np.mean([fall - rises[rises < fall][-1] for fall in falls])
    window = (t >= rises[0]) & (t <= rises[-1])
    current = -np.trapezoid(wave["i_vdda"][window], t[window]) / (rises[-1] - rises[0])
    vring = np.trapezoid(wave["vring"][window], t[window]) / (rises[-1] - rises[0])
    return Oscillation(1 / period, high / period, current, float(vring))


def retimer_delay(corner, folder):
    """ckv_cnt falling edge to ckr rising edge, from the oscillator run's waveform."""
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


def tdc_step(corner, period):
    """Mean tap delay of the chain over its 40 compared stages, rising and falling."""
    folder = corner.folder / "tdc_fit"
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(chain_deck(corner, period * 1e9, 12), folder, "tdc")
    wave = read_wrdata(folder / "taps.txt", [f"tap{k}" for k in range(41)])
    t = wave["time"]
    level = corner.vdd / 2
    steps = []
    for edge in ("rise", "fall"):
        first = edge_times(t, wave["tap0"], level, edge)
        first = first[(first > 4e-9) & (first < t[-1] - 3e-9)]
        for start in first:
            times = [start]
            for k in range(1, 41):
                kind = edge if k % 2 == 0 else ("fall" if edge == "rise" else "rise")
                later = edge_times(t, wave[f"tap{k}"], level, kind)
                times.append(later[later > times[-1]][0])
            steps.append((times[40] - times[0]) / 40)
    if not steps:
        raise spice.SimulationError("no clock edge crossed the whole TDC chain")
    return float(np.mean(steps))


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


def fit_band(corner, band, kick, vring, band_ratio, log=print, bits=False):
    """Fine curve, duty, TDC step, retimer and reference buffer at one band.

    With bits, each fine bit is also run alone against code 128 (code 0 for
    the MSB), and its own step is fitted less the curve's quadratic term.
    """
    curve = {}
    for code in (128, 96, 160):
        curve[code] = oscillate(corner, band, code, kick, f"dco_b{band}_f{code}_curve", vring)
        log(f"fit: band {band:2d} fine {code:3d}: {curve[code].frequency / 1e6:8.2f} MHz from its running supply")
    codes = np.array([96, 128, 160])
    frequencies = np.array([curve[code].frequency for code in codes])
    k_fine2, k_fine, f_center = np.polyfit(codes - 128, frequencies, 2)
    centre = curve[128]
    step = tdc_step(corner, 1 / centre.frequency)
    folder = corner.folder / f"dco_b{band}_f128_curve"
    delay = retimer_delay(corner, folder)
    reference, reference_edge = reference_buffer(corner, folder)
    weights = []
    if bits:
        for bit in range(8):
            code = 0 if bit == 7 else 128 + 2**bit
            run = curve.get(code) or oscillate(corner, band, code, kick, f"dco_b{band}_f{code}_bit", vring)
            offset = code - 128
            change = run.frequency - centre.frequency - k_fine2 * offset**2
            weights.append(float(change if offset > 0 else -change))
        log(f"fit: band {band:2d} fine bit steps " + " ".join(f"{w / 1e6:.4g}" for w in weights) + " MHz")
    return Fit(corner.name, band, float(f_center), float(k_fine), float(k_fine2), float(band_ratio),
               float(centre.duty), step, delay, centre.vring, reference, reference_edge, weights), centre
