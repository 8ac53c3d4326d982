.. ============================================================================
.. tdc.rst      TDC: design, benches and failures
.. ============================================================================

TDC (time-to-digital converter)
===============================

1 Design
--------

The TDC is the pseudo-differential inverter-chain converter of
"Time-to-Digital Converter (TDC) for WiMAX ADPLL in State-of-The-Art 40-nm
CMOS" (Section 3-6 and Chapter 4), carried to SG13G2 with a coarser step and
built from two matched chains (``cells/tdc.spice``). ckv passes one buffer
inverter and is split into an inverted copy, through an inverter, which
drives the tap chain (``tap0`` to ``tap40``), and an in-phase copy, through
a pass gate, which drives the complement chain (``tapb0`` to ``tapb40``).
Both chains have 41 inverters of one size and equal loads, so tap k and
tapb k carry opposite phases of the same ckv edge. A weak inverter each way
between tap k and tapb k couples the chains. Without it, mismatch lets them
drift apart along their length, because each stage's rise and fall delays
add up in opposite order in the two chains, and a pair that crosses far
from mid-supply is decided late on low crossings.

Sampler k compares tap k (its + input) with tapb k on the rising edge of
fref and sets ``q<k>`` when tap k is the higher. Every pair crosses near
mid-supply whichever way ckv moves, so every code step has the same
aperture, and each step is one inverter delay whose rising and falling
parts cancel between the chains. Each sampler is a StrongARM sense
amplifier and a NAND set-reset latch, as in the sense-amplifier flip-flop
of the thesis (Section 4-2-5). The amplifier precharges its outputs and
internal nodes while fref is low, so every decision starts from the same
state, and the latch holds q through the rest of the reference period. A
spare inverter and a spare sampler input give tap 40 and tapb 40 the load of
every other tap. fref reaches the samplers through one root inverter and
four leaf inverters, each driving ten samplers over an equal wire.

The ports are listed below. Tap k is ckv after k + 3 inversions, so the ckv
level at tap k is ``q<k>`` XOR (k even), and later taps show older ckv. Tap
0 lies about two stage delays later than a single chain's would, a constant
offset of every reading.

==================  ======  ===============================================
Port                Dir     Function
==================  ======  ===============================================
``ckv``             in      DCO clock (``ckv_tdc``) into the split
``fref``            in      Reference clock, sampled on its rising edge
``q0`` to ``q39``   out     Sampler outputs, latched after the fref edge
``vdd``, ``vss``    supply  1.2 V and ground
==================  ======  ===============================================

Every device has the minimum length of 0.13 um. The cell holds 1110 MOS
devices, 760 of them in the samplers and 164 in the chain coupling. The
sizes are listed below.

==================  ========  ========  =============================================
Device              nMOS W    pMOS W    Reason
==================  ========  ========  =============================================
Delay inverter      0.55 um   0.80 um   Sets the step (Section 3.1) into one tap load
                                        (next inverter, one sampler input, two
                                        coupling inverters, 10 um of wire)
Chain coupling      0.15 um   0.22 um   About a quarter of a delay inverter
Split pass gate     0.30 um   0.90 um   Arrives with the split inverter
Sampler input pair  0.40 um             Light tap load, offset small against a step
Sampler tail        2.0 um              Short aperture after the clock edge
Sampler precharge             0.30 um   Outputs and internal nodes reset within the
                                        10 ns low phase of fref
NAND latch          0.60 um   1.20 um   Sets q from a partly discharged output at ss
Clock root          3 um      6 um      Four leaf drivers and 200 um of trunk
Clock leaf          4 um      8 um      Ten samplers and 100 um of wire
==================  ========  ========  =============================================

The pass gate and the coupling were sized in scratch runs of the cell with
fref held low (logs not kept). At 0.3/0.9 um, before the coupling, tap k
and tapb k crossed mid-supply within 0.5 and 4.5 ps of each other (by edge
direction) at tt, 0.1 and 8.4 ps at slow and 0.8 and 3.4 ps at fast. At tt
with the mismatch headers of samples 4 and 8 (cell of commit c5e3f3f), the
largest skew between the chains was 15.3 and 31.8 ps without coupling, 7.2
and 8.7 ps with the 0.15/0.22 um pair and 8.0 and 9.2 ps with a pair twice
as wide, and the pairs crossed at 0.26 to 0.94 V without coupling and 0.52
to 0.64 V with it. The coupling lengthened the step by about 20 % at every
corner.

2 Benches
---------

2.1 Transfer bench
~~~~~~~~~~~~~~~~~~

``benches/tdc_transfer.spice`` with ``benches/tdc_transfer.py`` gives the
rows ``tdc_step``, ``tdc_span``, ``tdc_dnl`` and ``tdc_inl`` (ten tt
mismatch samples), ``tdc_dnl_corners`` and ``tdc_inl_corners``. Pulse
sources drive ckv and fref, each squared up by two kit inverters standing in
for the DCO tap buffer and the reference buffer, and each q is loaded with a
kit inverter and 10 fF. The bench holds no kit resistor or capacitor, so the
passive corners do not change its figures.

Code j is held when a ckv edge has passed sampler j and not sampler j + 1,
so bin j is the time between the turn-over instants of samplers j and
j + 1. The bench finds these from timing, in two KLU runs of one deck, so
that a mismatch sample keeps its devices in both. The chain run sends one
rising and, 0.66 ns later, one falling ckv edge down the chains with fref
low, at a 1 ps step that the script checks, and gives the time at which tap
k less tapb k crosses the offset of sampler k, and the arrival of each leaf
clock at the first fref edge. The sampler run switches tap k to a source
``vp`` and tapb k to ``vn`` (switches of 0.01 ohm, open in the chain run)
and converts 16 times at 50 MHz while ``vp`` less ``vn`` ramps from -150 to
+150 mV about mid-supply. Each sampler must turn from 0 to 1 exactly once,
and its offset is the midpoint of the two inputs about the turn, within
10 mV, which places a bin edge within 0.25 ps (pairs cross at about
41 mV/ps). Every q is read at the fref fall, about when the logic captures
it, and again 0.5 ns before the next fref edge, and a bit within vdd/4 of
mid-supply at either read, or one that changed between them, fails the run.

The bin edge of sampler k is its crossing time less its leaf clock's
arrival. Bins are taken for each kind of ckv edge apart, because the
decoder uses the newest rising and falling edges and a bin alternating in
opposite order for the two kinds would cancel in a common histogram. The
LSB is the mean of the 39 bins of a kind, DNL is width/LSB - 1, and INL is
the running sum of DNL (end-point INL). The method leaves out kickback on
the chain and any sampler aperture beyond its static offset and leaf clock,
which the ramp of Section 2.2 covers. The functions are in
``measure/tdc_timing.py`` with their tests in
``tests/test_measure_tdc_timing.py``, and the script's in
``tests/test_tdc_transfer.py``. A missing edge, crossing or conversion, a
sampler that does not turn exactly once, a bin of negative width or an
undecided bit ends the script with an error and no figure. The figures are
listed below.

========================  ==========================================================
Figure                    Meaning
========================  ==========================================================
``step_ps``               Mean tap delay over 40 stages, both ckv edges, from the
                          vdd/2 crossings of ``tap0`` and ``tap40``
``span_ps``               40 times ``step_ps``
``dnl_lsb``, ``inl_lsb``  Largest DNL and INL magnitude over both kinds
``bin_lsb_ps``            Mean bin width of both kinds
``offset_max_mv``         Largest sampler offset magnitude
``offset_resolution_mv``  Half the ramp step between conversions
``q_settle_ps``           Latest time after fref at which a q leaves the band within
                          vdd/4 of mid-supply
``undecided_bits``        0, printed only when no bit was undecided
========================  ==========================================================

2.2 Code-density ramp at 50 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/tdc_ramp.spice`` holds the same circuit and runs and, between
them, a code-density ramp. fref runs at 50 MHz and ckv at 18 periods and
12.5 ps to a reference period, so each conversion samples ckv 12.5 ps
(1/4 LSB at tt) later than the one before, over one ckv period and two
steps in 99 counted conversions after two of warm-up, with the step limit
at the ramp step. ``make tdc-ramp`` writes the deck under the header that
signoff writes for tt mismatch sample 1 and runs it in plain ngspice with
``PDK`` set to the kit, since ``signoff sim`` runs no single sample.
``benches/tdc_ramp.py`` fits one common aperture after the leaf clock and
sets every bit against the timing method's bin edges. It runs outside CI.

3 Results
---------

The rows of the transfer bench are in the README's results table. The
results below are not, and a figure that the table gives is named by its
row.

3.1 Corners and mismatch samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The corner figures come from ``signoff sim signoff/kitdcsynth.toml
tdc_transfer --corner C --samples 0`` on commit 43faabd, with nominal
devices, two or three runs at once, and CPU from ``deck_cpu_s``.

=======================  ============  ============  =====================  =====================  ======  =====
Corner                   Step ps       Span ps       DNL LSB                INL LSB                Bin ps  CPU s
=======================  ============  ============  =====================  =====================  ======  =====
tt, 1.20 V, 25 C         51.01         2040.3        0.049                  0.049                  50.95   211
slow: ss, 1.14 V, 125 C  ``tdc_step``  2886.0        ``tdc_dnl_corners``    ``tdc_inl_corners``    72.07   193
fast: ff, 1.26 V, -40 C  36.34         ``tdc_span``  0.049                  0.049                  36.30   236
=======================  ============  ============  =====================  =====================  ======  =====

With nominal devices bins 3 to 38 lie within 0.15 ps of the mean at tt. Bin
0 is 2.5 ps (rising ckv) and 1.4 ps (falling ckv) wider and the rising
kind's bin 1 is 0.4 ps narrower, because tap 0 is driven by the split, and
this sets the worst DNL and INL at every corner. The bin LSB is 0.1 % below
the step read from single taps.

The ten tt samples ran with ``signoff sim signoff/kitdcsynth.toml
tdc_transfer --corner tt --samples 10 -j 1`` on commit 43faabd (signoff's
tt mismatch header, ``.option seed=N`` for sample N), which reran the
nominal tt row with the same figures, in 2084 s of CPU for eleven runs. The
samples are listed below. The largest offset is read to the 20 mV grid of
the conversions and given as the midpoint of its bracket.

======  =======  ===========  ============  ===========  ============  =======
Sample  Step ps  DNL LSB      Worst DNL at  INL LSB      Worst INL at  Offset
                                                                       mV
======  =======  ===========  ============  ===========  ============  =======
1       51.04    -0.074       rise, 19      -0.140       rise, 27      60
2       50.90    +0.088       rise, 0       +0.134       fall, 31      60
3       51.09    +0.073       fall, 5       +0.138       fall, 14      60
4       50.87    +0.083       rise, 4       +0.180       fall, 20      60
5       50.89    -0.077       rise, 29      ``tdc_inl``  rise, 16      100
6       50.88    -0.081       fall, 18      +0.091       rise, 5       60
7       51.22    -0.096       rise, 19      +0.149       fall, 14      80
8       51.09    ``tdc_dnl``  rise, 18      -0.138       fall, 23      60
9       51.03    +0.060       fall, 15      +0.149       rise, 14      60
10      51.17    -0.067       rise, 7       -0.126       rise, 15      60
======  =======  ===========  ============  ===========  ============  =======

3.2 Crossings
~~~~~~~~~~~~~

``signoff sim benches/crossings.toml tdc_transfer --corner
ss_cold,ff_hot_low -j 1`` on commit 43faabd, with nominal devices, gave the
figures below, which meet every limit. The two passive crossings simulate
the netlists of the slow and fast corners and were not run.

=============================  =======  =======  =======  =======  ======
Case                           Step ps  Span ps  DNL LSB  INL LSB  CPU s
=============================  =======  =======  =======  =======  ======
ss, 1.14 V, -40 C, wcs         69.09    2763.7   0.058    0.058    167
ff, 1.14 V, 125 C, bcs         46.37    1854.6   0.070    0.070    170
=============================  =======  =======  =======  =======  ======

3.3 Code-density ramp and power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make tdc-ramp`` ran once, on commit 9c3adb3 (5123 s of CPU, one thread).
Its chain and sampler runs read sample 1's figures exactly (DNL 0.0744, INL
0.1403 LSB). No bit was within vdd/4 of mid-supply at the fref fall. With a
common aperture of 68.3 ps after the leaf clock, the timing method's bin
edges predict 3941 of 3960 bits, and each of the other 19 lies within
6.4 ps (0.13 LSB) of its predicted boundary. The histogram reads a DNL of
0.276 LSB (rising kind, code 12) and an INL of 0.350 LSB (rising kind, code
27), because its widths are whole ramp steps of 1/4 LSB and its INL gathers
those errors. The ramp is the cross-check of the method, and the
signed-off figures are the timing ones. q settled within 652 ps of fref in
the median conversion and 1237 ps at worst, and 6 of the 99 conversions
took over 1 ns.

The power was last read on the same cell by the code-density deck of
commit c5e3f3f, as the idle power with ckv at 900 MHz plus the energy of one
conversion at a 50 MHz reference. It read 1.08 mW at tt (``make tdc``),
0.95 mW at slow and 1.24 mW at fast (plain ngspice under the corner header
that signoff writes), against the TDC's 1.5 mW in the power budget of
"kitdcsynth architecture" (Section 6). The present bench does not read
power, and the row ``power`` covers the whole PLL.

4 Open items
------------

The items of ``signoff/pending`` that bear on the TDC are listed below.

* ``tdc_q_settling``. With a static input within about 10 mV of a
  sampler's offset, q settled up to 1.76 ns after fref at tt (sample 1) and
  2.17 ns at slow (``q_settle_ps`` of the runs of Section 3.1), and with
  the chain's own inputs 6 of the ramp's 99 conversions took over 1 ns
  (Section 3.3). q is therefore not always valid 1 ns after the reference
  edge, as the architecture's TDC entry gives ("kitdcsynth architecture",
  Section 3), but it is decided well before the ckr fall that captures it.
* ``loop_tone_margin``. The integer-FCW limit cycle grows with the TDC
  step, which the coupling lengthened at slow. The uncoupled cell read
  -43.1 dBc there with a 61.5 ps step (``signoff sim
  signoff/kitdcsynth.toml loop --corner slow``, commit f40f0ae), and the
  coupled cell -38.01 dBc with a 73.3 ps step (commit ae543ee). The row is
  met at -44.56 dBc since the loop decks got their package (clean-clone CI
  run of commit 5275ffd), with the limit cycle as large (closed-loop bench
  note, Section 4).
* ``tdc_model_offset``. The behavioural TDC samples at a fitted instant,
  good to about half a step (behavioural loop model note, Section 3.1).
* The ramp of Section 3.3 ran at tt and mismatch sample 1 only.

5 Failures and fixes
--------------------

Each entry gives a failure met in design, its cause and its fix. The first
three were met before the first commit, and the first-cut cell (commit
2a194bd) holds their fixes.

Step 62 ps at tt
   Minimum inverters drove two sampler inputs and wire. The inverter is
   0.55/0.80 um and the sampler input narrower.

Steps 5 to 15 ps longer after the fref edge
   The sampler inputs load the taps more while they evaluate. The step is
   read with fref low, when the taps are sampled.

Sampler clock 270 ps after fref, q late at ss
   The clock drivers were too small for their wires. The root is 3/6 um and
   the leaves 4/8 um.

Code steps alternating long and short by nearly 1 LSB
   Adjacent taps of one chain crossed near 0.2 or 1.0 V by turns, and the
   low crossings were decided 33 to 70 ps late. Two matched chains, with
   sampler k comparing tap k of each (commit 8843e80).

Split skew of -10 and +2 ps by edge direction
   A 0.4/0.6 um pass gate rose and fell unlike the split inverter. The pass
   gate is 0.3/0.9 um (commit 8843e80).

q lost at ss, 125 C at 900 MHz conversions
   sb stayed near 0.35 V, and a 0.45 um NAND pull-up could not set q before
   precharge. The pull-up is 1.2 um (commit 8843e80).

First conversions decided late at ss, 125 C
   The amplifier's internal nodes kept charge from the last decision. They
   are precharged with the outputs (commit 8843e80).

DNL -0.63 LSB in mismatch sample 4
   Four of ten samples exceeded 0.5 LSB as the chains drifted apart. The
   chains are coupled (commit c5e3f3f).

Coupling taken out twice
   The model's chain fit could not hold the coupled 2.9 ns span at slow
   (commit be25c2b), and KLU found no operating point for the transistor
   loop deck at tt and slow (clean-clone CI run of commit bac95ba). The fit
   takes only ckv edges that reach tap 40 before its run ends (commit
   67c8575), and the loop deck starts KLU from the operating point that
   Sparse finds (closed-loop bench note, Section 1.7), which put the
   coupling back (commit 44f6467).

Code-density ramp at 900 MHz
   The amplifier had 0.56 ns to precharge and decide, the 10 ps step limit
   did not resolve the 5.3 ps ramp step, so DNL read one step low, and a run
   took up to 1314 s of CPU. Bin edges come from timing (commit 43faabd),
   and the ramp runs at 50 MHz outside CI (commits ba588af and 785f730).

Duplicate time rows in a ramp file
   wrdata writes 8 digits by default. ``set numdgt=14`` precedes it (commit
   8843e80).

Behavioural clock sources stopped at the first step
   KLU failed with B sources ("timestep too small"). Plain sources squared
   up by kit inverters drive the clocks (commit 824f736, pulse sources since
   commit 43faabd).

q near mid-supply 1 ns after fref in the sampler run
   A static input near the offset leaves the amplifier a small difference.
   Bits are read at the fref fall, where the logic captures them (commit
   43faabd, open item ``tdc_q_settling``).

``make tdc-ramp`` found no kit models
   The kit's ``.spiceinit`` reads ``$PDK``, which named another kit.
   ngspice runs with ``PDK=ihp-sg13g2`` (commit 9c3adb3).
