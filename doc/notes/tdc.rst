.. ============================================================================
.. tdc.rst      TDC note
.. ============================================================================

===============================
TDC (time-to-digital converter)
===============================

1 Design
========

The TDC is the pseudo-differential inverter-chain converter of
"Time-to-Digital Converter (TDC) for WiMAX ADPLL in State-of-The-Art 40-nm
CMOS" (Section 3-6 and Chapter 4), carried to SG13G2 with a coarser step and
built from two matched chains. ckv passes one buffer inverter and is then
split into an inverted copy, through an inverter, and an in-phase copy,
through a pass gate. The inverted copy drives the tap chain (``tap0`` to
``tap40``) and the in-phase copy drives the complement chain (``tapb0`` to
``tapb40``). Both chains have 41 inverters of one size and equal loads, so
tap k and tapb k carry opposite phases of the same ckv edge with no designed
skew.

A weak inverter each way between tap k and tapb k couples the two chains.
Without it, mismatch lets the chains drift apart by up to 32 ps along their
length, because each stage's rise and fall delays differ and add up in
opposite order in the two chains. The pair then crosses far from
mid-supply, and the sampler decides low crossings later than high ones. The
coupling holds the chains within 9 ps of each other in the mismatch samples
tried and every pair crossing between 0.52 and 0.64 V (Section 7.2).

Sampler k compares tap k (its + input) with tapb k on the rising edge of fref
and sets ``q<k>`` when tap k is the higher. Every input pair therefore
crosses near mid-supply, whichever way ckv moves, and every code step has the
same sampling aperture. Each code step is one inverter delay. Its rising and
falling parts cancel between the chains, because when one chain's stage
rises the other's falls.

Each sampler is a StrongARM sense amplifier followed by a NAND set-reset
latch, as in the sense-amplifier flip-flop of the thesis (Section 4-2-5). The
amplifier precharges both its outputs and both internal nodes while fref is
low, so every decision starts from the same state, and the latch holds q
through the rest of the reference period. A spare inverter and a spare
sampler input on tap 40 and tapb 40 give every tap the same load.

fref reaches the samplers through one root inverter and four leaf inverters,
each leaf driving ten samplers over an equal wire, so the clock has no
designed skew between samplers.

2 Ports
=======

The ports are listed below.

==================  =========  ===================================================
Port                Direction  Function
==================  =========  ===================================================
``ckv``             in         DCO clock into the split buffer
``fref``            in         Reference clock, sampled on its rising edge
``q0`` to ``q39``   out        Sampler outputs, latched after the fref edge
``vdd``             supply     1.2 V
``vss``             ground
==================  =========  ===================================================

Tap k is ckv after k + 3 inversions, so the ckv level at tap k is ``q<k>``
XOR (k even), and later taps show older ckv. This is the polarity of the
adjacent-tap design that came before, so the decoder is unchanged.

3 Sizing
========

Each device carries its reason in ``cells/tdc.spice``. Every device has the
minimum length of 0.13 um. The main choices are listed below.

==================  ========  ========  ==============================================
Device              nMOS W    pMOS W    Reason
==================  ========  ========  ==============================================
Delay inverter      0.55 um   0.80 um   About 51 ps step at tt into one tap load (next
                                        inverter, one sampler input, two coupling
                                        inverters, 10 um of wire)
Chain coupling      0.15 um   0.22 um   About a quarter of a delay inverter, holds the
                                        chains within 9 ps of each other in the
                                        mismatch samples tried
Split pass gate     0.30 um   0.90 um   Arrives with the split inverter, within 4.5 ps
                                        at tt
Sampler input pair  0.40 um             Light tap load, offset small against a step
Sampler tail        2.0 um              Short aperture after the clock edge
Sampler precharge             0.30 um   Outputs and internal nodes reset within the
                                        10 ns low phase of fref
NAND latch          0.60 um   1.20 um   Sets q from a partly discharged output at ss
Clock root          3 um      6 um      Four leaf drivers and 200 um of trunk
Clock leaf          4 um      8 um      Ten samplers and 100 um of wire
==================  ========  ========  ==============================================

The pass gate was sized in a run of the cell alone with fref held low (tt,
the split pass gate at 0.4/0.6, 0.7/0.4 and 0.3/0.9 um), before the chains
were coupled. At 0.3/0.9 um tap k and tapb k crossed mid-supply within
0.5 ps (one edge direction) and 4.5 ps (the other) of each other at tt,
within 0.1 ps and 8.4 ps at the slow corner and within 0.8 ps and 3.4 ps at
the fast corner.

The cell holds 1110 MOS devices, 760 of them in the samplers and 164 in the
chain coupling.

4 Performance
=============

The figures below come from ``benches/tdc_transfer.spice`` with
``benches/tdc_transfer.py`` (Sections 5 and 9), run with ``signoff sim
signoff/kitdcsynth.toml tdc_transfer --corner C --samples 0`` on the bench
of commit 43faabd and the cell of commit 44f6467. The later commits of the
branch changed neither the deck nor the functions it uses. The TDC and its
testbench hold no kit resistor or capacitor, so the passive corners do not
change these figures. CPU is the simulator's ``deck_cpu_s``, with two or
three runs at once on a machine shared with other simulations.

=======================  =======  =======  =======  =======  =======  ======
Corner                   Step ps  Span ps  DNL LSB  INL LSB  Bin ps   CPU s
=======================  =======  =======  =======  =======  =======  ======
tt, 1.20 V, 25 C         51.01    2040.3   0.049    0.049    50.95    211
slow: ss, 1.14 V, 125 C  72.15    2886.0   0.050    0.050    72.07    193
fast: ff, 1.26 V, -40 C  36.34    1453.5   0.049    0.049    36.30    236
=======================  =======  =======  =======  =======  =======  ======

The step stays within the limit of 100 ps at the slow corner and the span
exceeds 835 ps at the fast corner. With nominal devices bins 3 to 38 lie
within 0.15 ps of the mean at tt. Bin 0 is 2.5 ps (rising ckv) and 1.4 ps
(falling ckv) wider and the rising kind's bin 1 is 0.4 ps narrower, since
tap 0 is driven by the split and not by a chain stage. That sets the worst
DNL and INL at every corner, at about +0.05 LSB. The bin LSB is the mean
bin width, 0.1 % below the step, which is read from the vdd/2 crossings of
single taps.

The power of the coupled cell was last read by the code-density deck of
commit c5e3f3f, 1.08 mW at tt with ckv at 900 MHz and fref at 50 MHz (0.95 mW
at slow, 1.24 mW at fast), against the 1.5 mW budget. The present bench
does not read it, and the loop bench's power row covers the whole PLL.

5 Linearity
===========

5.1 Bin edges from timing
-------------------------

Code j is held when a ckv edge has passed sampler j and not sampler j + 1,
so the width of bin j is the time between the instants at which samplers j
and j + 1 turn over. The bench finds those instants from timing rather than
from a code-density ramp, in two runs of one deck with one circuit, so that
a mismatch sample keeps its devices in both.

The chain run sends one rising and, 0.66 ns later, one falling ckv edge down
the chains with fref low, at a time step of 1 ps. For each edge it gives the
time after the ckv pin at which tap k minus tapb k crosses the offset of
sampler k. The first fref edge comes after both edges have passed tap 40,
and gives the arrival of each leaf clock after the fref pin.

The sampler run switches every tap k to a source ``vp`` and every tapb k to
``vn`` through switches of 0.01 Ω, open in the chain run, and converts
16 times at 50 MHz while ``vp`` minus ``vn`` ramps from -150 to +150 mV about
mid-supply. Each sampler must read 0 and then 1 along the ramp with exactly
one turn, and its offset is the midpoint of the two inputs about the turn,
within 10 mV. Tap pairs cross at about 41 mV/ps, so this places a bin edge
within 0.25 ps. The ramp moves 1 mV/ns, so each conversion sees a settled
input, and every conversion has the 10 ns high and 10 ns low phases of the
product.

Every q is read at the fref fall, about when the logic captures it on the
ckr fall, and again 0.5 ns before the next fref edge. A bit within vdd/4 of
mid-supply at either read, or one that changed between them, fails the run.

The bin edge of sampler k is its crossing time less the clock arrival at its
leaf. Bin k is edge k + 1 less edge k, for each kind of ckv edge apart. The
LSB is the mean of the 39 bins of a kind, DNL is width/LSB - 1, and INL is
the running sum of DNL (end-point INL). ``dnl_lsb`` and ``inl_lsb`` are the
largest magnitudes over both kinds. The two kinds are kept apart, because
the decoder uses the first rising and the first falling edge, and a bin that
alternates long and short along the chain for one kind and in the opposite
order for the other would cancel in a histogram of both.

What the timing method leaves out is any effect of the samplers' decisions
on the chain while it is sampled (kickback), and any per-sampler aperture
other than its static offset and its leaf clock. The code-density ramp of
Section 5.4 covers both.

5.2 Measurement functions
-------------------------

The functions are in ``measure/tdc_timing.py`` and are listed below. Their
tests are in ``tests/test_measure_tdc_timing.py``.

=====================  ============================================  ==========================================
Function               Input                                         Result
=====================  ============================================  ==========================================
``level_crossings``    waveform, level, window, count                exactly count crossing times, either way
``decided_bits``       q levels, supply                              bits, or an error at any level within
                                                                     vdd/4 of mid-supply
``sampler_offsets``    rising ramp inputs, bits of each sampler      offset of each sampler, or an error if one
                                                                     never turns or turns back
``bin_edges``          crossing times, clock arrivals                bin edge of each sampler
``timing_linearity``   bin edges of one kind                         widths, LSB, DNL and end-point INL
``worst_of_kinds``     results of both kinds, figure name            largest magnitude, its kind and bin
``predicted_bits``     fref instants, ckv edges, bin edges           bits the edges predict, distance of each
                                                                     from its boundary
``fit_aperture``       as above and measured bits                    common aperture, bits unlike, distances
=====================  ============================================  ==========================================

Two edges out of order give a bin of negative width, which reads below
-1 LSB. A sampler that reads 1 over the whole ramp, a garbled or
non-increasing waveform and a missing kind raise an error, and the bench
then prints no figure. The code-density functions of
``measure/histogram.py`` serve the ramp of Section 5.4.

5.3 Mismatch samples
--------------------

The ten tt samples were run with ``signoff sim signoff/kitdcsynth.toml
tdc_transfer --corner tt --samples 10 -j 1`` on the bench of commit 43faabd
and the cell of commit 44f6467, which reran the nominal tt row as well (the
same figures as Section 4, 215 s). Every sample used the header that signoff
writes for a tt sample (``mos_tt_mismatch`` and the other mismatch libraries
of the corner, ``.option seed=N`` for sample N). They are listed below, with
the kind and bin of the worst DNL and INL. The call took 2084 s of CPU for
its eleven runs and their scripts.

======  =======  ========  =============  ========  =============  =========  ======
Sample  Step ps  DNL LSB   Worst DNL at   INL LSB   Worst INL at   Offset mV  CPU s
                                                                   largest
======  =======  ========  =============  ========  =============  =========  ======
1       51.04    -0.074    rise, bin 19   -0.140    rise, bin 27   60         235
2       50.90    +0.088    rise, bin 0    +0.134    fall, bin 31   60         193
3       51.09    +0.073    fall, bin 5    +0.138    fall, bin 14   60         173
4       50.87    +0.083    rise, bin 4    +0.180    fall, bin 20   60         172
5       50.89    -0.077    rise, bin 29   +0.195    rise, bin 16   100        172
6       50.88    -0.081    fall, bin 18   +0.091    rise, bin 5    60         183
7       51.22    -0.096    rise, bin 19   +0.149    fall, bin 14   80         192
8       51.09    +0.099    rise, bin 18   -0.138    fall, bin 23   60         179
9       51.03    +0.060    fall, bin 15   +0.149    rise, bin 14   60         184
10      51.17    -0.067    rise, bin 7    -0.126    rise, bin 15   60         172
======  =======  ========  =============  ========  =============  =========  ======

Every sample meets the DNL limit of 0.5 LSB, at 0.060 to 0.099 LSB, and the
INL limit of 1 LSB, at 0.091 to 0.195 LSB. The largest sampler offset is
read to the 20 mV grid of the ramp's conversions, so the column shows the
midpoint of the bracket (60 mV for an offset between 50 and 70 mV). The
ramp reaches 150 mV, so sample 5's sampler of about 100 mV turns over with
two conversions to spare.

The code-density deck of commit c5e3f3f, at about 900 MHz, read 0.142 to
0.265 LSB of DNL on the same cell. Its widths were whole ramp steps of
1/8 LSB, so a single code read up to 0.125 LSB off, and its 10 ps step limit
did not resolve the 5.3 ps ramp step. Section 5.4 sets the timing method
against a ramp that has neither fault.

5.4 Code-density ramp at 50 MHz
-------------------------------

``make tdc-ramp`` ran once, on commit 9c3adb3, at tt with the header of
sample 1, in plain ngspice at one thread (5123 s of CPU for the deck and
script). fref runs at 50 MHz and ckv at 18 periods and 12.5 ps to a
reference period, so each conversion samples ckv 12.5 ps (1/4 LSB) later
than the one before. The ramp covers one ckv period and two steps in 99
counted conversions after two of warm-up, and its step limit equals the
ramp step. The same deck holds the chain and sampler runs, and they read
the figures of sample 1 in Section 5.3 exactly (DNL 0.0744, INL
0.1403 LSB), so the mismatch draws are the same.

No bit was within vdd/4 of mid-supply at the fref fall. With one common
aperture of 68.3 ps after the leaf clock fitted, the timing method's bin
edges predict 3941 of the 3960 bits, and each of the 19 others lies within
6.4 ps of its predicted boundary, about half a ramp step and 0.13 LSB.

The code-density histogram of the same ramp reads a DNL of 0.276 LSB (rising
kind, code 12) and an INL of 0.350 LSB (rising kind, code 27), against
0.074 and 0.140 LSB from timing. Its widths are whole ramp steps of
1/4 LSB, so a single code reads up to 0.25 LSB off and the INL gathers
those errors, while the bit-by-bit comparison places every edge within
0.13 LSB. The ramp is the cross-check of the method, and the CI figure is the
timing one.

6 Crossings
===========

The crossings ran with ``signoff sim benches/crossings.toml tdc_transfer
--corner ss_cold,ff_hot_low -j 1`` on the bench of commit 43faabd and the
cell of commit 44f6467, with nominal devices. The TDC and its testbench hold
no kit resistor or capacitor, so the two passive crossings simulate the
same netlists as the slow and fast corners of Section 4 and were not run.

=============================  =======  =======  =======  =======  ======
Case                           Step ps  Span ps  DNL LSB  INL LSB  CPU s
=============================  =======  =======  =======  =======  ======
ss, 1.14 V, -40 C, wcs         69.09    2763.7   0.058    0.058    167
ff, 1.14 V, 125 C, bcs         46.37    1854.6   0.070    0.070    170
=============================  =======  =======  =======  =======  ======

Both meet the step, span, DNL and INL limits.

7 Known issues
==============

7.1 q settling
--------------

The logic reads q at the ckr fall, about 10 ns after fref, and the bench
reads it there. With a static input within about 10 mV of a sampler's
offset, as in the sampler run, q settles up to 1.76 ns after fref at tt
(sample 1) and 2.17 ns at the slow corner, since the amplifier starts from a
small difference. With the chain's own inputs in the ramp of Section 5.4, q settled within
652 ps of fref in the median conversion and 1237 ps at worst, and 6 of the
99 conversions took longer than 1 ns. q is therefore not always valid 1 ns
after fref, as the plan assumed, but it is decided well before the ckr fall
that captures it.

7.2 Chain coupling and the loop bench
-------------------------------------

Runs of 6 ns with fref held low, at tt with the mismatch header of each
sample, gave the largest skew between tap k and tapb k and the range of the
level at which they cross each other, listed below (cell of commit
c5e3f3f and before).

======  ============  ========  ============
Sample  Coupling      Largest   Pair
                      skew ps   crossing V
======  ============  ========  ============
4       none          15.3      0.42 to 0.77
8       none          31.8      0.26 to 0.94
4       0.15/0.22 um  7.2       0.53 to 0.64
8       0.15/0.22 um  8.7       0.52 to 0.62
4       0.30/0.44 um  8.0       0.53 to 0.61
8       0.30/0.44 um  9.2       0.52 to 0.60
======  ============  ========  ============

The stronger pair held the chains no closer than the minimum one, so the
minimum pair is in the cell. The coupling loads each tap, so the step grew
by about 20 % at every corner.

With the coupling, KLU found no operating point for the transistor loop deck
at tt and slow (clean-clone CI run of commit bac95ba). The joined deck now
starts KLU from the operating point that the Sparse solver finds (Section 1.2
of the loop note), and the coupling stays. The loop and model benches were run with the coupled cell on commit
44f6467 (``signoff sim signoff/kitdcsynth.toml loop --corner C`` and
``model --corner C``, one bench at a time). Every operating point converged
at the first try from the Sparse start (16 and 19 s of CPU at tt, 132 and
123 s at slow). The TDC fit read steps of 51.9 ps at tt and 73.2 ps at
slow and held the coupled chain at slow in its 14 ns run. The loop read
lock 1.25, 1.41 and 1.04 ppm, spur -66.3, -72.1 and -77.5 dBc, power 5.42,
4.47 and 6.47 mW and agreement 0.99, 2.52 and 0.61 % at tt, slow and fast,
and the tone -44.6, -39.1 and -48.2 dBc. The slow tone misses its limit of
-40 dBc, where the uncoupled cell read -43.1 dBc on commit f40f0ae with a
61.5 ps step. The loop bench took 1640, 1523 and 1565 s of CPU, against 940
to 1151 s before the coupling. The model met lock time (8.87, 8.86 and
8.77 us), bandwidth (1.71, 1.95 and 1.88 MHz), peaking and fit at all three
corners in 397, 277 and 286 s.

7.3 Delay from ckv to tap 0
---------------------------

Tap 0 is three inversions and the split after ckv, about two stage delays
later than tap 0 of the adjacent-tap design. This is a constant offset of
every reading.

8 Design notes
==============

The failures met during the design are listed below.

==================================  =========================================  ==========================================
What broke                          Cause                                      Fix
==================================  =========================================  ==========================================
Step 62 ps at tt in the first cut   Minimum inverters against two sampler      Inverter widened to 0.55/0.80 um, sampler
                                    inputs and wire                            input narrowed
Steps 5 ps to 15 ps longer after    Sampler inputs load the taps more while    Step measured only while fref is low,
the fref edge                       the amplifier evaluates                    which is when the taps are sampled
Sampler clock 270 ps after fref,    Root and leaf drivers too small for the    Root 3/6 um, leaves 4/8 um
q late at ss                        trunk and leaf wires
Code steps alternating long and     Adjacent taps of one chain cross near      Two matched chains, sampler k comparing
short by nearly 1 LSB (adjacent-    0.2 V or 1.0 V by turns, and the nMOS      tap k of each, so every pair crosses
tap design)                         pair decides low crossings 33 to 70 ps     near mid-supply
                                    late
First splitter cut, 0.4/0.6 um      Pass gate and inverter rise and fall       Pass gate 0.3/0.9 um
pass gate: skew of -10 ps and       differently
+2 ps by edge direction at tt
q lost at ss, 125 C at a 900 MHz    sb left near 0.35 V once the input turns   NAND pull-up 1.2 um, so q is set from a
conversion rate                     over, and the 0.45 um NAND pull-up too     partly discharged sb
                                    weak to set q before precharge
First conversions after the         Internal nodes of the amplifier kept       Internal nodes precharged with the
operating point decided later than  charge from the last decision              outputs
the rest at ss, 125 C
DNL -0.63 LSB in mismatch sample    The two chains drift apart by up to 32 ps  Weak cross-coupled inverters between tap
4 at tt, four of ten samples over   along their length under mismatch, and     k and tapb k (Section 7.2)
0.5 LSB                             the pairs cross far from mid-supply
Coupling taken out once, since the  KLU found no operating point for the       The joined loop deck starts KLU from the
loop deck did not start             joined loop deck with it at tt and slow    Sparse operating point
Code-density ramp at 900 MHz:       fref at one ckv period plus the ramp gave  Bin edges from timing (Section 5.1), and
bits undecided when read, 375 to    0.56 ns to precharge and decide, a 10 ps   the ramp at 50 MHz with its step limit at
1314 s of CPU a run, DNL read one   step limit above its 5.3 ps ramp step,     the ramp step, outside CI (Section 5.4)
ramp step low                       and 250 conversions of 10 ps steps
Duplicate time rows in a ramp file  wrdata's default 8 digits                  ``set numdgt=14`` before wrdata
Behavioural (B) clock sources       KLU with the B sources failed at the       Pulse sources squared up by kit inverters
stopped at the first step           first time step ("timestep too small")
q within vdd/4 of mid-supply 1 ns   A static input near the offset leaves the  Bits read at the fref fall, where the
after fref in the sampler run       amplifier a small difference to start      logic captures them (Section 7.1)
                                    from
``make tdc-ramp`` found no kit      The kit's .spiceinit reads ``$PDK``, which ngspice run with ``PDK=ihp-sg13g2``
models                              named another kit in the shell
==================================  =========================================  ==========================================

9 Testbench
===========

``benches/tdc_transfer.spice`` drives ckv and fref from pulse sources, each
squared up by two kit inverters standing in for the DCO tap buffer and the
reference buffer. Each q is loaded with a kit inverter and 10 fF of route.
The deck runs the chain run and the sampler run of Section 5.1 with the KLU
solver and writes ``tdc_chain.txt`` and ``tdc_samplers.txt``. The chain run
uses a 1 ps step limit, which the script checks, and the sampler run 100 ps,
with a breakpoint at every fref edge. The sampler run's operating point
starts from the chain run's solution.

``benches/tdc_transfer.py`` prints the offset and the two edge times of each
sampler, the bins of each kind with their DNL and INL, the clock arrivals,
and the figures listed below. Any missing edge, crossing or conversion, a
sampler that does not turn over once, and any undecided bit end the script
with an error and no figure.

========================  ===========================================================
Figure                    Meaning
========================  ===========================================================
``step_ps``               Mean tap delay over the 40 stages, both ckv edges, from the
                          vdd/2 crossings of ``tap0`` and ``tap40`` in the chain run
``span_ps``               40 times ``step_ps``
``dnl_lsb``, ``inl_lsb``  Largest DNL and INL magnitude over both kinds (Section 5.1)
``bin_lsb_ps``            Mean bin width of both kinds
``offset_max_mv``         Largest sampler offset magnitude
``offset_resolution_mv``  Half the ramp step between conversions
``q_settle_ps``           Latest time after fref at which a q leaves the band within
                          vdd/4 of mid-supply
``undecided_bits``        0, printed only when no bit was undecided
========================  ===========================================================

``benches/tdc_ramp.spice`` holds the same circuit and runs, and a third run
between them, the code-density ramp of Section 5.4. ``make tdc-ramp`` writes
it under the header that signoff writes for tt sample 1 and runs it in plain
ngspice, since ``signoff sim`` runs no single sample, and
``benches/tdc_ramp.py`` reads all three runs.
