===============================
TDC (time-to-digital converter)
===============================

1 Design
========

The TDC is the pseudo-differential inverter chain of "Time-to-Digital
Converter (TDC) for WiMAX ADPLL in State-of-The-Art 40-nm CMOS" (Section 3-6
and Chapter 4), carried to SG13G2 with a coarser step. Forty-one inverters
carry ckv, and inverter k drives node ``tap<k>``, so tap k is ckv after k+1
inversions. Sampler k compares tap k (its + input) with tap k+1 on the rising
edge of fref and sets ``q<k>`` when tap k is the higher. Because the two
inputs of a sampler carry opposite phases, every code step spans one rising
and one falling inverter delay, and a difference between the nMOS and pMOS
strengths does not show as alternating steps.

Each sampler is a StrongARM sense amplifier followed by a NAND set-reset
latch, as in the sense-amplifier flip-flop of the thesis (Section 4-2-5) and
the StrongARM poster ("StrongARM based Time to Digital Converter"). The
amplifier precharges while fref is low, so the latch holds q through the
whole reference period. A spare inverter and a spare sampler input on tap 40,
and a spare sampler input on tap 0, give every tap the same load.

fref reaches the samplers through one root inverter and four leaf inverters,
each leaf driving ten samplers over an equal wire, so the clock has no
designed skew between samplers.

2 Ports
=======

The ports are listed below.

==================  =========  ===================================================
Port                Direction  Function
==================  =========  ===================================================
``ckv``             in         DCO clock into inverter 0
``fref``            in         Reference clock, sampled on its rising edge
``q0`` to ``q39``   out        Sampler outputs, valid 1 ns after the fref edge
``vdd``             supply     1.2 V
``vss``             ground
==================  =========  ===================================================

The ckv level at tap k is ``q<k>`` XOR (k even), and later taps show older
ckv.

3 Sizing
========

Each device carries its reason in ``cells/tdc.spice``. Every device has the
minimum length of 0.13 um. The main choices are listed below.

==================  ========  ========  ==============================================
Device              nMOS W    pMOS W    Reason
==================  ========  ========  ==============================================
Delay inverter      0.55 um   0.80 um   45 ps step at tt into one tap load (next
                                        inverter, two sampler inputs, 10 um of wire)
Sampler input pair  0.40 um             Light tap load, offset small against a step
Sampler tail        2.0 um              Short aperture after the clock edge
NAND latch          0.60 um   0.45 um   q into a capture flop and 50 um of route
Clock root          3 um      6 um      Four leaf drivers and 200 um of trunk
Clock leaf          4 um      8 um      Ten samplers and 100 um of wire
==================  ========  ========  ==============================================

The cell holds 776 MOS devices, 680 of them in the samplers. The testbench
ran at about 5.5 s of CPU per ns of simulated time with a 10 ps time step
limit. This block therefore dominates the CPU time of any transistor-level
loop run.

4 Performance
=============

The figures below come from ``benches/tdc_transfer.spice``, run with ngspice
45 outside signoff with the corner's model library (``cornerMOSlv.lib``), the
kit standard cells, the cell and ``.param vdd`` put in front of the deck. The
TDC holds no kit resistor or capacitor, so the passive corners do not change
these figures. ``signoff sim signoff/kitdcsynth.toml tdc_transfer --corner
tt`` gave the same tt figures, and its ten mismatch samples gave a step of
44.9 ps to 45.5 ps with no q errors. The slow and fast corners and the two
crossings were not run through signoff.

===============================  =======  =======  ========  ========  ===========  ======
Corner                           Step ps  Span ps  Power mW  q errors  Bits judged  CPU s
===============================  =======  =======  ========  ========  ===========  ======
tt, 1.20 V, 25 C                 45.1     1805     0.48      0         138          98
slow: ss, 1.14 V, 125 C          64.1     2563     0.43      0         109          89
fast: ff, 1.26 V, -40 C          32.1     1284     0.55      0         157          102
ss, 1.14 V, -40 C                62.6     2502     0.43      0         109          94
ff, 1.14 V, 125 C                40.5     1622     0.45      0         145          97
===============================  =======  =======  ========  ========  ===========  ======

The step stays within 80 ps at the slow corner and the span exceeds 1.04 ns
at the fast corner, which leaves margin on the specification's limits
(100 ps and 835 ps). Power is scaled to a 50 MHz reference with ckv at
900 MHz. It is well below the 1.5 mW budget, because the chain is made of
42 small inverters.

The median bit settles 0.17 ns (ff) to 0.34 ns (ss) after the sampler clock,
which itself follows the fref pin by 0.12 ns (ff) to 0.24 ns (ss). In the 25
conversions at each corner, the slowest bit settled 0.93 ns to 1.25 ns after
the fref edge. Every bit that took longer than 0.75 ns had its taps cross
within 0.22 ns after the sampler clock, that is, at a ckv edge (Section 5).
The logic captures q on the falling edge of ckr, about half a reference
period later, so such a bit has several ns to resolve.

5 Sampler
=========

The sampler was characterised alone at tt (leaf driver, three loading
samplers, capture inverter and 10 fF on q), with inputs copied from the tap
waveforms of the tt bench run. The results are listed below.

========================================  ===================================
Quantity                                  Value at tt
========================================  ===================================
Offset, nominal devices, 1.0 V common     +47 mV (+12 mV at 0.6 V)
Offset, mismatch seeds 11 to 14, 1.0 V    -62, +45, +14 and -25 mV
Clock to split, crossing 10 ps early      0.17 ns
Clock to split, crossing 1 ps early       0.54 ns
Aperture, taps crossing near 1.0 V        39 ps after the clock
Aperture, taps crossing near 0.2 V        100 ps after the clock
========================================  ===================================

The offset was found by bisection on a static input difference, with the
kit's mismatch library for the seeded samples. The nominal part comes from
the latch, whose held state loads sb and rb unequally. At the slope of two
crossing taps (about 40 mV/ps at tt) 60 mV is worth about 1.5 ps, which is
small against a 45 ps step. Four samples give only a rough spread, and the
mismatch runs of the signoff configuration will give the DNL directly.

Near the aperture a sampler behaves as the thesis describes (Section 4-2-2).
The regeneration time grows by about 0.37 ns for each decade closer to the
balance point, so a bit within 1 ps of it needs about 0.5 ns. A sampler whose
taps cross near 0.2 V shows no such growth, because the input that rises
late decides it.

6 Known issues
==============

6.1 Aperture depends on the crossing level
------------------------------------------

Adjacent taps cross either near 1.0 V (tap k rising, tap k+1 falling) or near
0.2 V (tap k falling, tap k+1 rising). Along one ckv edge the two kinds
alternate, and each sampler sees both kinds over a ckv period. The nMOS input
pair is nearly off at 0.2 V, so such a pair is sampled later than a pair
crossing near 1.0 V. Sorting the tap crossings of the bench runs by kind
against q gives a difference of 33 ps (ff), 40 ps (tt) and about 70 ps (ss).
This makes alternate code steps longer and shorter by that amount, which is
close to 1 LSB of DNL. DNL has not been measured, since the code-density
bench does not exist yet, but this effect alone is expected to miss the
specification's limit of 0.5 LSB.

A complementary input was tried in single-sampler runs at tt: a pMOS input
pair feeding the sources of the pMOS latch devices, and an nMOS path that
discharges both sides when the inputs are low. It reversed the sign of the
difference, but the result moved erratically with size (the low crossing
was sampled 48 ps to 180 ps before the high one, and two sizings gave the
same decision whatever the timing of one crossing kind), probably because
the pMOS source nodes keep charge from earlier inputs. It is not a fix as it stands. A complementary stage
costs four or more devices per sampler, about 20 % more CPU time.

The same effect can surface in ``q_errors``. A run at the slow corner with
the final cell, started from an operating point rather than ``uic``, gave one
error, a low crossing decided 3.0 steps after the sampler clock.

6.2 Operating point at ss and -40 C
-----------------------------------

At ss, 1.14 V and -40 C the operating point of the bench failed in gmin
stepping, source stepping and the transient operating point, and the run
stopped with NaN node voltages. The cause is the forty bistable latches,
which sit at their metastable point with the capture inverters at high
gain. The cell alone converged. ``.nodeset`` on every q did not help. The
bench starts the transient with ``uic`` instead, which any deck holding this
cell at that corner will need.

7 Design notes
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
q rising late at ss                 0.3 um NAND latch into the capture flop    Latch 0.6 um n, 0.45 um p
Bench over 3 min at ss              5 ps time step limit                       10 ps limit, step error under 0.3 %
Bench stopped at ss, -40 C          Operating point of the latches             ``uic`` start (Section 6.2)
==================================  =========================================  ==========================================

8 Testbench
===========

``benches/tdc_transfer.spice`` drives ckv at 900 MHz and fref at 2.2 ckv
periods, both from 100 ps sources through a kit inverter, and loads each q
with a kit inverter and 10 fF of route. The supply enters through 1 Ω.

``step_ps`` is the mean tap delay over the 40 compared stages, from the
vdd/2 crossing times of ``tap0`` to ``tap40`` for one rising and one falling
ckv edge while fref is low, and ``span_ps`` is 40 times that. ``power_mw``
adds the chain power with fref idle to the energy of a conversion times
50 MHz. Five conversions step the fref edge through the ckv period in fifths.
A bit is judged when its two taps keep their order from one step before to
three steps after the sampler clock crosses vdd/2, and ``q_errors`` counts
judged bits whose q, read 1 ns after the fref edge, disagrees with that
order. ``q_checked`` is the number of judged bits. If any measurement is
missed, the deck prints no figures, so that a stale value never passes. DNL
and INL are not printed yet.
