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
Delay inverter      0.55 um   0.80 um   About 42 ps step at tt into one tap load (next
                                        inverter, one sampler input, 10 um of wire)
Split pass gate     0.30 um   0.90 um   Arrives with the split inverter, within 4.5 ps
                                        at tt
Sampler input pair  0.40 um             Light tap load, offset small against a step
Sampler tail        2.0 um              Short aperture after the clock edge
Sampler precharge             0.30 um   Outputs and internal nodes reset within the
                                        shortest low phase of the testbench
NAND latch          0.60 um   1.20 um   Sets q from a partly discharged output at ss
Clock root          3 um      6 um      Four leaf drivers and 200 um of trunk
Clock leaf          4 um      8 um      Ten samplers and 100 um of wire
==================  ========  ========  ==============================================

The pass gate was sized in a run of the cell alone with fref held low (tt,
the split pass gate at 0.4/0.6, 0.7/0.4 and 0.3/0.9 um). At 0.3/0.9 um
tap k and tapb k cross mid-supply within 0.5 ps (one edge direction) and
4.5 ps (the other) of each other at tt, within 0.1 ps and 8.4 ps at the slow
corner and within 0.8 ps and 3.4 ps at the fast corner. They cross each
other between 0.50 V and 0.62 V.

The cell holds 946 MOS devices, 760 of them in the samplers.

4 Performance
=============

The figures below come from ``benches/tdc_transfer.spice`` with
``benches/tdc_transfer.py``, run with ``signoff sim`` at each corner on the
deck of commit 759e9e3. The TDC and its testbench hold no kit resistor or
capacitor, so the passive corners do not change these figures. Time points
are those of both runs of the deck. The last column is the analysis time
that ngspice prints, which is an elapsed time, on a machine running 7 to 11
simulations on 8 cores. The slow and fast runs, made by one call, took
1894 s of CPU together with their scripts.
The deck of commit 8f8f636, which adds the print of the simulator's CPU
time, gave the tt row again to the printed digits with ``deck_cpu_s`` of
995.2 s.

=======================  =======  =======  ========  =======  =======  =========  ===========  ========
Corner                   Step ps  Span ps  Power mW  DNL LSB  INL LSB  Code LSB   Time points  Analysis
                                                                       ps                      s
=======================  =======  =======  ========  =======  =======  =========  ===========  ========
tt, 1.20 V, 25 C         42.79    1712     0.85      0.226    0.275    43.75      28 177       1069
slow: ss, 1.14 V, 125 C  60.74    2430     0.75      0.341    0.341    62.20      21 407       595
fast: ff, 1.26 V, -40 C  30.48    1219     0.96      0.332    0.332    31.39      37 505       1314
=======================  =======  =======  ========  =======  =======  =========  ===========  ========

The step stays within the limit of 100 ps at the slow corner and the span
exceeds 835 ps at the fast corner. Power is scaled to a 50 MHz reference with
ckv at 900 MHz. It is below the 1.5 mW budget, since the two chains are made
of small inverters. The mean code width of the ramp (code LSB) is 2 % to 3 %
longer than the chain step measured with fref held low, because the samplers
load the taps more while they evaluate.

The deck's step limit of 10 ps is not converged. A run at tt with a 5 ps
limit read a DNL and an INL of 0.341 LSB, since the falling-edge code 0 is
one ramp step wider there (Section 7.1), so the tt figures of the table can
read up to one ramp step (0.125 LSB) low. The slow and fast corners were not
run with the 5 ps limit.

5 Linearity
===========

5.1 Code density
----------------

DNL and INL come from a code-density ramp. ckv runs free at 900 MHz and fref
runs at one ckv period plus a ramp step of 1/8 of the step measured at the
corner, so every conversion samples ckv 1/8 LSB later than the one before.
After 20 ns of warm-up, the ramp covers one ckv period and two steps more,
so that an edge of each kind crosses every code from end to end whatever the
duty cycle.

Code j lies between taps j and j + 1. For each edge kind (rising and falling
ckv), the number of consecutive conversions in which an edge sits at code j
is the width of that code in ramp steps. Runs that touch either end of the
ramp are not counted, and a code crossed twice gets the mean of its two runs.
The LSB is the mean width, DNL is width/LSB - 1, and INL is the running sum of
DNL, which is the end-point INL (zero at the lower boundary of code 0 and the
upper boundary of code 38). The figures ``dnl_lsb`` and ``inl_lsb`` are the
largest magnitudes over both kinds.

The two edge kinds are kept apart on purpose. In the adjacent-tap design, a
code alternated long and short along the chain for one kind and in the
opposite order for the other, so a histogram of both kinds together would
have hidden it.

The resolution is one ramp step, so a width reads to within 1/8 LSB and DNL
to within about 1/8 LSB.

5.2 Histogram functions
-----------------------

The functions are in ``measure/histogram.py`` and are listed below.

=====================  ============================================  ==========================================
Function               Input                                         Result
=====================  ============================================  ==========================================
``ckv_levels``         sampler bits, conversions x samplers (0, 1)   ckv level at each tap (even bits inverted)
``edge_codes``         levels, ``"rise"`` or ``"fall"``              where each conversion shows that edge kind
``code_widths``        edge codes of a ramp                          width of each code in ramp steps
``dnl_inl``            code widths                                   DNL and end-point INL (LSB)
``worst``              values                                        value of largest magnitude, with its sign
``tdc_linearity``      sampler bits of a ramp                        widths, DNL and INL of each edge kind
=====================  ============================================  ==========================================

``code_widths`` gives a code that no edge held, while both its neighbours
were crossed, a width of 0, so a missing code reads -1 LSB. A code that the
ramp did not cross from end to end, bits other than 0 and 1, and an empty
input raise an error. The tests are in ``tests/test_measure_histogram.py``.

5.3 Results
-----------

The code widths at tt and slow are within one ramp step of the mean for the
falling kind, apart from code 0, which is 10 ramp steps wide at tt
(+0.22 LSB) and 11 at slow (+0.34 LSB) against a mean of about 8.2. The
rising kind alternates between 9 and 7 ramp steps along the chain (about
+0.11 and -0.14 LSB), with single codes at 10 at the slow corner. Alternating codes are the largest term of
DNL in the mismatch samples (Section 7.2). The worst INL with nominal
devices is 0.341 LSB, at the slow corner.

The ten tt samples were run with ``signoff sim signoff/kitdcsynth.toml
tdc_transfer --corner tt --samples 10 -j 3``, which reruns the nominal tt
row as well, on the deck of commit 759e9e3. They are listed below against
the CI run of commit 450f4e1, which had pulse sources and a ramp of three
steps more than a period. Every sample used the header that signoff writes
for a tt sample (``mos_tt_mismatch`` and the other mismatch libraries of the
corner, ``.option seed=N`` for sample N). The last column is the analysis
time that ngspice prints (elapsed), with three runs at once on a machine
running 7 to 11 simulations on 8 cores.

======  ==========  ==========  ==========  ==========  =======  =========  ==========  ========
Sample  DNL LSB     DNL LSB     INL LSB     INL LSB     Step ps  Code LSB   Undecided   Analysis
        450f4e1     759e9e3     450f4e1     759e9e3              ps         bits        s
======  ==========  ==========  ==========  ==========  =======  =========  ==========  ========
1       0.460       0.394       0.460       0.476       42.79    44.06      3           1057
2       0.341       0.269       0.362       0.447       42.74    43.77      0           1074
3       0.388       0.511       0.388       0.372       42.73    43.76      2           824
4       0.633       0.509       0.531       0.349       42.71    43.73      0           882
5       0.467       0.506       0.577       0.582       42.68    43.50      1           836
6       0.504       0.739       0.522       0.627       42.94    43.42      0           1013
7       0.234       0.449       0.350       0.381       42.94    44.18      1           1024
8       0.756       0.634       0.662       0.584       42.68    43.88      0           1013
9       0.458       0.579       0.476       0.645       43.09    43.85      0           1048
10      0.579       0.514       0.458       0.411       42.92    44.02      0           1029
======  ==========  ==========  ==========  ==========  =======  =========  ==========  ========

Seven samples miss the DNL limit of 0.5 LSB with the present deck: 3, 4, 5,
6, 8, 9 and 10, at 0.506 to 0.739 LSB, where the CI run of commit 450f4e1
had four (Section 7.2). Samples 3, 4 and 5 miss by less than 0.011 LSB,
far less than the one ramp step (0.125 LSB) by which the 10 ps step limit
misread the worst code of the nominal tt run (Section 7.1). The INL meets its limit of 1 LSB in
every sample, at 0.349 to 0.645 LSB. The call took 10 838 s of CPU for its
eleven runs and their scripts.

6 Crossings
===========

The crossing runs are listed below. They used ``signoff sim
benches/crossings.toml tdc_transfer --corner C`` on commit 7520363, with the
sine deck of Section 5.1, four runs at a time, outside CI. CPU is the
simulator's ``deck_cpu_s``.

=============================  =======  =======  =======  =======  =========  ======
Case                           Step ps  Span ps  DNL LSB  INL LSB  Undecided  CPU s
                                                                   bits
=============================  =======  =======  =======  =======  =========  ======
ss, 1.14 V, -40 C, wcs         59.23    2369     0.270    0.308    4          438
ff, 1.14 V, 125 C, bcs         38.55    1542     0.225    0.265    0          620
ss, 1.14 V, 125 C, bcs         60.74    2430     0.341    0.341    10         413
ff, 1.26 V, -40 C, wcs         30.48    1219     0.332    0.332    0          848
=============================  =======  =======  =======  =======  =========  ======

Every crossing meets the step, span, DNL and INL limits. The TDC and its
testbench hold no kit resistor or capacitor, so the two passive crossings
simulate the same netlist as the slow and fast corners, and they read the
same figures as those corners in the CI run of commit bed26dd. At ss,
1.14 V and -40 C both operating points of the deck converged, so the
``uic`` start of the adjacent-tap design is no longer needed (Section 7.5).
The figures carry the one-ramp-step uncertainty of the 10 ps step limit
(Section 7.1).

7 Known issues
==============

7.1 CPU time of the ramp
------------------------

The time of the ramp goes into the device models. At tt a time point costs
about 34 ms of CPU on a quiet machine, and 39 to 44 ms with step limits of
10 to 17 ps in the runs of this section, which shared 8 cores with 9 to 11
other simulations (32 ms with the 5 ps limit). The ramp takes
4.2 Newton iterations a point, and 93 % of the time is spent loading the
matrix, so the CPU time follows the number of time points. The step is
capped at the tran step of 10 ps, where the truncation error alone would
allow about 13.6 ps a point. The number of conversions is the ckv period
over the ramp step plus 16, and the warm-up adds 18 (242 at tt). A
conversion can't be made much shorter than one ckv period, since at that
rate a few bits are already unresolved at the slow corner (Section 7.3).

Earlier runs compared pulse and sine sources and two longer step limits
against the CI run of commit 450f4e1 with pulse sources, each in plain
ngspice with the header that signoff writes for tt. They are listed below.

======================  ==========  =======  ===========  ======  ===========  =======  =======  =========
Run                     Step limit  Warm-up  Time points  CPU s   Widths       DNL LSB  INL LSB  Code LSB
                                                                  within 1                       ps
                                                                  (equal)
======================  ==========  =======  ===========  ======  ===========  =======  =======  =========
Reference, pulse        10 ps       20 ns    35 003       1208                 0.230    0.286    43.58
Pulse                   22 ps       20 ns    19 953       730     78/78 (47)   0.330    0.330    44.13
Pulse                   22 ps       5 ns     18 929       689     78/78 (47)   0.328    0.328    44.20
Sine                    14 ps       20 ns    20 190       811     78/78 (38)   0.269    0.271    43.96
Sine                    10 ps       20 ns    28 262       965     78/78 (39)   0.225    0.258    43.75
======================  ==========  =======  ===========  ======  ===========  =======  =======  =========

The sine sources set no breakpoints and need 19 % fewer time points than
the pulse sources, so they were kept. The 22 ps and 14 ps limits were
rejected at the time because they stretched the mean code by 1.3 % and
0.9 % and raised the worst DNL by 0.10 and 0.039 LSB.

The error of the trapezoidal rule grows as the square of the step.

Accuracy rule for a cheaper ramp. The 10 ps run is itself not converged,
so every candidate deck is judged at tt against a reference run whose step
limit is 5 ps in both runs of the deck (plain ngspice, the header that
signoff writes for tt, cell of commit 1765bc9). The 10 ps run of the same
deck is compared with that reference in the same way and sets the bar. A
candidate is accepted when all four of the following hold:

- ``step_ps`` differs from the reference by no more than the 10 ps run's does,
- the number of codes, of the 78 of both edge kinds, whose width differs from
  the reference is no larger than the 10 ps run's,
- no code width differs from the reference by more ramp steps than the
  10 ps run's largest difference,
- ``dnl_lsb`` and ``inl_lsb`` each differ from the reference by no more than
  the 10 ps run's do.

The rule was written down before any candidate's result was read and is
kept whatever the outcome. Among the accepted candidates the one with the
fewest time points is taken.

The reference and the 10 ps run (``signoff sim`` at tt) used the deck of
commit 1765bc9, whose ramp ran one period and three steps. Both were cut to
one period and two steps by dropping their last conversions, which gives
exactly the shorter ramp, since no conversion depends on a later one. Every
candidate ran the shorter ramp, in plain ngspice with the header of tt, and
kept the 10 ps limit in the first run, so that ``step_ps`` and the ramp step
are those of the 10 ps run. The candidates moved the warm-up to 5 ns and
the first fref edge by the 13 conversions saved, so that the counted
conversions sample the same ckv phases as the 10 ps run.

The reference reads a step of 42.69 ps, a DNL of 0.341 LSB and an INL of
0.341 LSB, both at the falling-edge code 0, and a code LSB of 43.75 ps. That
code is 11 ramp steps wide in the reference and 10 in every run with a
limit of 10 ps or more, so the 10 ps deck reads the worst DNL at tt one
ramp step low. The runs are listed below against the reference. The time
points are those of the first run and the ramp together (for the reference
and the 10 ps run, of the three-step span they ran), and CPU is the user and
system time of the process.

======================  ===========  ======  =========  ==========  ========  =======  =======  ========
Run                     Time points  CPU s   Codes      Largest     Step ps   DNL LSB  INL LSB  Accepted
                                             differing  difference
                                                        (steps)
======================  ===========  ======  =========  ==========  ========  =======  =======  ========
Reference, 5 ps         58 347       1853                           42.692    0.341    0.341
10 ps, 20 ns warm-up    29 070       1201    30         1           42.792    0.226    0.275    bar
10 ps, 5 ns warm-up     26 732       1053    31         1           42.792    0.225    0.275    no
12 ps, 5 ns warm-up     22 413       906     26         1           42.792    0.221    0.329    no
14 ps, 5 ns warm-up     19 328       838     32         1           42.792    0.221    0.250    no
17 ps, 5 ns warm-up     16 061       699     32         1           42.792    0.219    0.233    no
10 ps, looser Newton    28 985       1034    30         1           42.792    0.226    0.275    yes
======================  ===========  ======  =========  ==========  ========  =======  =======  ========

No candidate that saves time points meets the rule. Against the reference the DNL of the 10 ps run
differs by 0.114 LSB and those of the candidates by 0.116 to 0.122 LSB, since
each keeps the worst code at 10 ramp steps while its mean code width moves
a little. The 5 ns warm-up also changes one code more, and the 14 and 17 ps
limits change two codes more and move the INL by 0.091 and 0.107 LSB
against 0.066 LSB. These differences are below the ramp resolution of
0.125 LSB, but the rule is kept. The 12 ps limit failed only on the DNL, by
0.006 LSB.

The deck therefore keeps the 10 ps limit and the 20 ns warm-up, and its
ramp now runs one period and two steps, as Section 5.1 prescribes, where it
ran three. This saves 8 of 250 conversions at tt, about 3 % of the time
points, and moves the INL at tt from 0.258 to 0.275 LSB, because the
falling-edge code 17 is no longer crossed twice and reads 9 ramp steps
where it read a mean of 8.5. The cut of 40 % is not
reached. The 17 ps limit would have given it (45 % fewer time points).
The last row kept the 10 ps limit and the 20 ns warm-up and loosened the
Newton tolerances of both runs (``abstol=1e-10 vntol=1e-5``). Every code kept
its width and ``step_ps`` moved by 0.4 fs, so it meets the rule, but it
takes only 1.6 % fewer Newton iterations (115 759 against 117 672) on the
same time points. It was not landed, since the corners and samples could not
be run again in the time left. A looser reltol, gear integration and a
shorter first run were not tried. The deck landed gives exactly the codes of
the 10 ps run at tt in ``signoff sim`` (28 177 time points, commit 759e9e3).

7.2 Alternating codes
---------------------

Without the chain coupling, the codes of rising ckv edges alternated by about
two ramp steps (0.25 LSB) at tt, slow and ss at -40 C with nominal devices,
while the falling-edge codes did not. In the mismatch samples the alternation
grew. The rising-edge codes of sample 4 alternated between 11 to 13 and 3 to
5 ramp steps from code 1 to code 38, which gave a DNL of -0.63 LSB. In the CI
run of commit 450f4e1, four of the ten tt samples missed the DNL limit of
0.5 LSB: 0.633 (sample 4), 0.504 (6), 0.756 (8) and 0.579 (10).

The cause is the skew between the two chains. Runs of 6 ns with fref held
low, as in the first run of the deck, at tt with the mismatch header of each
sample, give for the first rising and falling ckv edge the time between the vdd/2
crossings of tap k and tapb k and the level at which the two cross each
other. They are listed below. Without the coupling, the skew walks along the
chain, because each stage's rise and fall delays differ by mismatch and add
up in opposite order in the two chains. The sampler then sees the pair cross
far from mid-supply, and it decides low crossings later than high ones. The
good sample 7 has as much skew as sample 4, so the skew read this way does
not rank the samples. In sample 8 the largest alternation (rising-edge codes
30 to 38, 2 to 14 ramp steps) sits where the skew is largest (20 to 32 ps).

======  ============  ========  ============  =====
Sample  Coupling      Largest   Pair          CPU s
                      skew ps   crossing V
======  ============  ========  ============  =====
4       none          15.3      0.42 to 0.77  16
8       none          31.8      0.26 to 0.94  16
7       none          14.2      0.43 to 0.76  15
2       none          9.8       0.48 to 0.71  16
4       0.15/0.22 um  7.2       0.53 to 0.64  18
8       0.15/0.22 um  8.7       0.52 to 0.62  18
4       0.30/0.44 um  8.0       0.53 to 0.61  17
8       0.30/0.44 um  9.2       0.52 to 0.60  18
======  ============  ========  ============  =====

Three attempts were allowed: weak cross-coupled inverters between tap k and
tapb k, a larger split, and a sampler whose aperture depends less on the
crossing level. The first was tried first, since the skew grows along the
chain and a larger split would only remove its start. The stronger pair
(0.30/0.44 um) held the chains no closer than the minimum one, so the minimum
pair was run through the ramp. The ramps used the deck of Section 9 and the
header of each tt sample, in plain ngspice, one process a sample.

The ramps of the first attempt, at commit c5e3f3f, are listed below against
the CI run of commit 450f4e1 without the coupling, the worst samples first
in time (8, 4, 10 and 6). The power read 1.08 to 1.09 mW in every sample.
The CPU times were taken on a machine running up to ten other simulations.

======  ==========  ==========  ==========  ==========  =======  =========  ======  ==========
Sample  DNL LSB     DNL LSB     INL LSB     INL LSB     Step ps  Code LSB   CPU s   Undecided
        before      coupled     before      coupled              ps                 bits
======  ==========  ==========  ==========  ==========  =======  =========  ======  ==========
1       0.460       0.226       0.460       0.340       51.31    52.42      1206    0
2       0.341       0.226       0.362       0.255       51.17    52.24      1150    0
3       0.388       0.223       0.388       0.282       51.36    52.52      1172    0
4       0.633       0.221       0.531       0.324       51.14    52.16      1085    0
5       0.467       0.228       0.577       0.276       51.16    52.19      1213    0
6       0.504       0.225       0.522       0.225       51.16    52.27      1251    0
7       0.234       0.265       0.350       0.291       51.49    52.69      1174    1
8       0.756       0.226       0.662       0.291       51.36    52.52      1078    0
9       0.458       0.146       0.476       0.291       51.30    52.49      1140    0
10      0.579       0.142       0.458       0.208       51.44    52.39      1058    0
======  ==========  ==========  ==========  ==========  =======  =========  ======  ==========

All ten samples meet the DNL limit with the coupling, at 0.142 to
0.265 LSB, and the INL is at most 0.340 LSB.

The coupling ends the alternation. The rising-edge codes of sample 8 run
between 7 and 10 ramp steps along the whole chain, where they ran from 2 to
14 before. The coupling pair loads each tap, so the step grows by about 20 %
at every corner, the power by 0.2 to 0.3 mW, and the ramp needs 14 % fewer
conversions at the longer step. A time point of the ramp costs about 45 %
more CPU (Section 7.1). The coupling adds 164 MOS devices to every
transistor-level run that holds the TDC, the loop bench among them, and its
effect on the loop bench's CPU was not measured.

The coupled cell, at commit c5e3f3f, ran at the three corners as listed
below (tt with ``make tdc``, slow and fast in plain ngspice). Every row of
the TDC is met there. The tt CPU is the analysis time that the deck prints,
which reads about 8 % above the CPU of the process (Section 7.1).

=======================  =======  =======  ========  =======  =======  =========  ======
Corner                   Step ps  Span ps  Power mW  DNL LSB  INL LSB  Code LSB   CPU s
                                                                       ps
=======================  =======  =======  ========  =======  =======  =========  ======
tt, 1.20 V, 25 C         51.28    2051     1.08      0.226    0.226    52.31      1229
slow: ss, 1.14 V, 125 C  72.39    2896     0.95      0.140    0.156    73.66      842
fast: ff, 1.26 V, -40 C  36.67    1467     1.24      0.142    0.208    37.32      1682
=======================  =======  =======  ========  =======  =======  =========  ======

The coupling is nevertheless not in the cell. The TDC fit of the model and
loop benches runs the chain for 12 ns and takes every ckv edge up to 9 ns,
which must reach tap 40 within the run. At the slow corner the coupled
chain's span of 2.9 ns and about 0.2 ns from ckv to tap 0 bring a ckv edge
at 8.965 ns (the edge of an earlier fit run at that corner) to tap 40 at
about 12.07 ns, so that fit would stop with an error and the model and loop
rows at the slow corner would fail. The coupling can be put back from commit
c5e3f3f once the fit's run is long enough for a span of 3 ns. The second and
third attempts were not made.

The coupling was then put back into the cell with the model's fit made
to hold the longer chain, and the clean-clone CI run of commit bac95ba met
every TDC row with it, DNL 0.142 to 0.265 LSB over the ten samples. The
transistor loop deck's operating point with the coupled cell converged
neither with the band-unit bottom plates free nor held at 0 V at tt and at
the slow corner, so the loop bench gave no figure there (loop note,
Section 1.2), and the coupling was taken out once more. The cell is the
uncoupled one of commit b09cac9.

7.3 Conversion rate of the ramp
-------------------------------

The ramp clocks fref at about 900 MHz, so the samplers have 0.56 ns of high
and of low phase against 10 ns in operation. q is read just before the next
fref edge. At the slow corner 7 bits (10 with the sine sources), and at ss
and -40 C 3 bits, were still within vdd/4 of mid-supply there and were
decided at mid-supply. With the chain coupling of Section 7.2 it was 8 bits
at slow and none at tt or fast. The 1 ns settling of q that the logic relies
on was not checked for the present sampler.

7.4 Delay from ckv to tap 0
---------------------------

Tap 0 is three inversions and the split after ckv, about two stage delays
later than tap 0 of the adjacent-tap design. This is a constant offset of
every reading.

7.5 Earlier issues
------------------

The adjacent-tap design decided low crossings 33 to 70 ps later than high
ones, which made the code steps alternate long and short by nearly 1 LSB.
The two chains remove that cause. Its operating point did not converge at
ss, 1.14 V and -40 C, so its deck started from ``uic``. The present deck
converges there, since the second run of the deck starts from the first
run's solution.

The cell grew from 776 to 946 MOS devices, so a transistor-level loop run
that holds it takes longer than before.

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
q lost at ss, 125 C at the ramp's   sb left near 0.35 V once the input turns   NAND pull-up 1.2 um, so q is set from a
900 MHz conversion rate             over, and the 0.45 um NAND pull-up too     partly discharged sb
                                    weak to set q before precharge
First conversions after the         Internal nodes of the amplifier kept       Internal nodes precharged with the
operating point decided later than  charge from the last decision              outputs; 20 ns of warm-up in the ramp
the rest at ss, 125 C
Duplicate time rows in the ramp     wrdata's default 8 digits                  ``set numdgt=14`` before wrdata
file
DNL -0.63 LSB in mismatch sample    The two chains drift apart by up to 30 ps  Weak cross-coupled inverters between tap
4 at tt, four of ten samples over   along their length under mismatch, and     k and tapb k meet the limit (Section
0.5 LSB                             the pairs cross far from mid-supply        7.2), not in the cell yet
Ramp at 1208 s of CPU at tt, twice  10 ps steps over 286 ns, and the pulse     Sine sources squared up by kit inverters,
the plan                            sources' breakpoints added 19 % more time  965 s; still above the plan (Section 7.1)
                                    points
Ramp with a 22 ps step limit read   Trapezoidal error adds up along the        10 ps limit kept
0.10 LSB more DNL                   chain, 1.3 % longer codes
Behavioural (B) clock sources       KLU with the B sources failed at the       Sine sources and kit inverters
stopped at the first step           first time step ("timestep too small")
Slow ramp of the coupled TDC        The second ckv wave of the 6 ns first run  First run lengthened to 8 ns
printed no figures                  had not reached tap 40 at a 72 ps step
DNL at tt 0.226 LSB against 0.341   Trapezoidal error at the 10 ps step limit  Not fixed, since a 5 ps limit doubles the
with a 5 ps step limit              keeps the falling-edge code 0 one ramp     time points (Section 7.1)
                                    step short
Step limits of 12 to 17 ps and a    Worst DNL 0.002 to 0.008 LSB further from  10 ps limit and 20 ns warm-up kept, only
5 ns warm-up rejected               the 5 ps reference than the 10 ps run      the span cut to two steps (Section 7.1)
==================================  =========================================  ==========================================

9 Testbench
===========

``benches/tdc_transfer.spice`` drives ckv at 900 MHz from a sine through
two kit inverters, and fref the same way. The first inverter of each clock
has a supply of its own, outside the measured power, since it draws crowbar
current from the sine. The clock at the TDC pins has the edges of a kit
inverter driven by a kit inverter. A sine sets no breakpoints, where a pulse
source set four a period (Section 7.1). The first fref edge of the ramp is
placed so that the ramp samples, at tt, the same ckv phases as the deck with
pulse sources, whose fref pin rose 470.8 ps after a falling ckv pin.

Each q is loaded with a kit inverter and 10 fF of route, and the supply
enters through 1 Ω. The deck runs twice. The first run, 8 ns with fref held
low, gives ``step_ps``, the mean tap delay over the 40 compared stages from
the vdd/2 crossings of ``tap0`` to ``tap40`` for one rising and one falling
ckv edge, and ``span_ps``, 40 times that, together with the idle supply
current. The second run is the ramp of Section 5.1 with the KLU solver.
Both runs cap the step at 10 ps. The ramp's limit (``tmax``) and warm-up
(``warmup_ns``) are set in the control block. ``power_mw`` adds the idle
chain power to the energy of a conversion times 50 MHz. If any measurement
is missed, the deck prints no figures, so that a stale value never passes.

``benches/tdc_transfer.py`` reads q of each conversion just before the next
fref edge, counts a bit that is still within vdd/4 of mid-supply there in
``undecided_bits`` and decides it at mid-supply, drops the warm-up, and
prints ``dnl_lsb``, ``inl_lsb``, ``code_lsb_ps`` (the mean code width, to set
against ``step_ps``), ``missing_codes`` and the code table.
