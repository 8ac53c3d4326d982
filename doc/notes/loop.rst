.. ============================================================================
.. loop.rst      Closed-loop bench: runs, figures and failures
.. ============================================================================

Closed-loop bench
=================

1 Design
--------

The ``loop`` bench of ``signoff/kitdcsynth.toml`` runs ``model/loop.py`` once
for each corner, with all seven cells read from ``$SIGNOFF_NETLIST`` and the
corner's models from ``$SIGNOFF_HEADER``. It has three parts.

1. Block fits. The DCO with its bias, bank drivers and next stages is run at
   fine code 128 over a binary search of the bands for the one nearest
   900 MHz, and once at the band above. Each run starts the ring's supply at
   the running level of the run before it. The fine codes 96, 128 and 160 of
   the chosen band are then run from that band's own running level, which
   the transistor run also starts from. A quadratic in the fine code, the
   band ratio, the duty cycle of ``ckv_tdc``, the retimer's delay and the
   reference buffer's delay and edge come from these runs. The TDC is run
   with a clock of the DCO's period and two reference edges, and gives its
   step, its insertion delay for each ckv edge, its sampling instant and
   its clock-to-output. A short counter run gives the counter's delays
   (doc/notes/model.rst, Section 3.1). The band search runs in sequence.
   The three fine codes then run side by side, and the TDC and counter
   runs side by side after them, since they need the period at code 128.
   The preset (band, fine
   code for 900 MHz, high and low times in TDC steps, K_DCO as the slope of
   the fitted curve over 32 codes either side) follows from the fits.
2. Settling run. The loop runs with the behavioural DCO (OpenVAF), TDC,
   counter, retimer and reference buffer fitted above, and the logic through
   d_cosim. It starts in preset mode at FCW 18.0, four codes above the
   fitted lock code (about 1200 ppm at tt) with a phase error of 0.3 cycle,
   so that only acquisition can bring it to lock. It settles for 240
   reference cycles, about four time constants of the integral path, and is
   then read over 136 cycles for the phase tone and over the last 30 of them
   for the lock figure. It then steps to FCW 18.06 for 150 cycles.
3. Transistor run. Every block of ``cells/pll_analog.spice`` is a
   transistor, the bank pins are driven by kit inverters from the bridges,
   and the logic runs through d_cosim. The DCO is held at the preset codes
   from the start, and the run is preset at FCW 18.06, so that the step
   lands as tracking begins. The logic is pre-rolled (Section 1.1), so that
   it tracks from reference edge 3. The cycles from edge 1 to tracking give
   the transistor DCO's free-running frequency at the preset code. The run
   ends one cycle after the tenth tracking cycle, 285 ns in all, since a
   rerun started at the transistor DCO's phase can begin tracking a cycle
   later.
4. Rerun. The behavioural loop runs again from the same start, with its
   DCO moved to the transistor DCO's free-running frequency at the preset
   code, and the two phase-error trajectories are compared.
5. Spur run. Every block is a transistor again, at FCW 18.0 with no step.
   The DCO is preset at the code that the transistor run's free-running
   frequency asks for, and the reference is delayed so that tracking
   starts at the lock point. The reference spur is read over the locked
   cycles (Section 1.3).

1.1 Pre-roll of the logic
~~~~~~~~~~~~~~~~~~~~~~~~~

In preset mode the logic loads its registers and then waits in its settle
state for the serial dividers of 1/T_V and of the filter gains, about eight
reference cycles in all, so tracking began at reference edge 12 and half of
the transistor run went by before it. The cosimulation host
(``model/pll_cosim.sv``, bench logic) therefore clocks the logic from the
output clock from the reset until one cycle before its period and gains are
ready, and parks the logic's clock high there. From the rise of ckr cycle 3
the logic runs on ckr. Its first falling edge captures a real sample as the
gains become current, and the next one aligns on it, so no sample taken
during the pre-roll reaches the phase detector. The host stops the
simulation with an error if the logic becomes ready during the pre-roll.
The DCO stays at its preset codes until tracking. The settling run, the
transistor run and the reruns are all pre-rolled, the model bench's cold
start is not. Behavioural runs of the tt fits at FCW 18.06, with and
without the pre-roll, gave phase errors over the ten tracking cycles within
0.015 cycle of each other, the DCO being at another phase when the logic
aligns (scratch runs of the CI fits of commit 450f4e1 with the logic of
commit ef52cf4).

1.2 Solver and operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transistor deck's operating point is found with the ring node ``n0``
held at 0 V, which starts the ring, and the ring supply at its fitted
running level. The bottom plates of the band units whose switch is off have
no other DC path than that switch's leakage. Left free, they failed the
operating point at the slow corner, and held at 0 V (``.ic``) they failed it
at the fast corner. In both cases ngspice fell back on its transient
operating point, a 10 us transient of the whole deck. The deck therefore
gives the 15 plates a starting guess of 0 V (``.nodeset``), where their
leakage takes them, and leaves them free once the solution has converged.

The three ways were tried on 5 ns scratch runs of the transistor deck at
each corner, with the cells of commit 1765bc9 and the block fits of the
loop bench in the clean-clone CI run of commit bac95ba, whose DCO is the
same. The runs are listed below with their ngspice CPU time, which holds
the operating point and 5 ns of transient.

==========  ======================  ======================  ======================
Corner      Plates free             Plates held at 0 V      Plates from 0 V
==========  ======================  ======================  ======================
tt          dynamic gmin, 36.6 s    dynamic gmin, 41.0 s    dynamic gmin, 30.8 s
slow        transient op, stopped   dynamic gmin, 41.9 s    dynamic gmin, 36.1 s
fast        source stepping, 73.8   transient op, stopped   source stepping, 82.4
==========  ======================  ======================  ======================

The coupled TDC chains (commit 44f6467) make KLU's own operating point
unreliable, so the bench first finds the operating point alone with the
Sparse solver and runs the deck with KLU started from every node of that
solution (``.nodeset``). Only if that fails does it try KLU with the plates
started from 0 V, then free, then held at 0 V. On commit 44f6467 every
corner converged at the first start. It logs each attempt, so a failed attempt shows in the
bench's CPU time.

The Sparse step was added after the band units became arrays of equal MIM
units (``m=`` on ``cap_cmim``, commit b50572d). On commit 4447c55 the tt
transistor run then failed the operating point all three ways with KLU
(dynamic and true gmin stepping, then source stepping), and the tt bench
gave no figure. The same deck with Sparse converged through source
stepping, and KLU started from that solution converged at once (scratch
runs of the tt deck, 0.3 ns of transient each).

Both loop decks use the KLU solver and keep the SPICE default trtol of 7,
which XSPICE would cut to 1, with the step held to 1/50 of a DCO period. On
the first 40 ns of the tt transistor deck, KLU gave the same clk_out edges as
Sparse 1.3 to 0.3 ps in 190 s of CPU against 835 s, and trtol 1 gave a DCO
period 0.05 % shorter. The transistor deck then runs at about 3.4 s of CPU a
simulated nanosecond at tt. The whole transistor loop of the architecture
(settle, measure and step on transistors, about 1.8 us after the preset)
would take about 1.7 hours of CPU a corner, against a budget of 25 minutes,
so the two shorter runs that the specification allows take its place. The
transistor run alone took 27 minutes of CPU in earlier runs, and 705 to
911 s at slow and tt on commit 4143e90 (Section 3).

1.3 Spur run
~~~~~~~~~~~~

The spur row asks for a locked transistor loop at FCW 18.0, and a reference
cycle on transistors costs about 35 s of CPU at slow and more at the other
corners, so the locked cycles are bought as cheaply as possible.

A locked window at FCW 18.0 in the transistor run, before its step, was not
chosen. From the fitted preset the transistor DCO runs 473 to 1430 ppm off
the fit, and for 16 updates after a preset the logic holds its integral, so
the proportional path alone leaves a phase error of e = f_off / (alpha f_R)
with alpha = 0.149, which is 0.17 cycle at slow, beyond the 1/8-cycle lock
window. The integral then takes the rest with its time constant of about 61
cycles, so the window would come some 60 cycles after tracking starts, about
2000 s of CPU more a corner. The step would also no longer land as tracking
begins, so the agreement would compare another response.

A second, short transistor run starts at the lock state instead. It runs
after the transistor run and the reruns, since it needs both.

1. The preset fine code is the fitted curve's code for 900 MHz less the
   transistor DCO's offset from the fit at the preset code, read before
   tracking in the transistor run. The code is then within half a code of
   the lock code, which the sigma-delta and proportional paths hold inside
   one TDC step.
2. At integer FCW the reference accumulator keeps its fraction, so the
   first tracking error is set by the DCO's phase at the reference edge. A
   behavioural run from the rerun's start, whose first tracking error
   matched the transistor run's, gives that error at the new code
   (``spur_plan``). The reference source is delayed by that error's
   distance above the lock point, modulo one cycle, and a second
   behavioural run checks the result (``spur_plan_shifted``). The two take
   about 2 s of CPU.
3. The logic hands over to ckr at cycle 2, one cycle earlier than in the
   transistor run, since this run reads no free-running cycles. It tracks
   from reference edge 2, and the window takes every whole cycle from edge
   3 whose phase error the logic has registered before the run ends. The run
   stops 185 ns after the reference start, which leaves a window of 5
   cycles, or 4 if tracking starts a cycle late. A shorter window stops the
   bench.

The figure is printed only for a locked window. The logic must be in its
tracking state at every edge of the window, its fine code must span at most
2 codes there (a locked loop dithers one code about its lock code, and a
pull-in moves it further), and ``reference_spur_dbc``
(``measure/spur.py``) raises ``NotLocked`` unless the mean of the logic's
phase error lies within 1/8 cycle of the lock point, as for ``lock_ppm``, a
line through it moves by at most 1/8 cycle across the window, and the output
phase against FCW times the reference phase spans at most one TDC step (the
fitted step times the DCO frequency, 0.055 cycle at slow). The bench then
logs the reason and prints no ``spur_dbc``, so the row fails. The settling
run's ``settling_spur_dbc`` passes the same lock check over its lock window.

The last check is the one that can see a small slip in a short window. A
code stuck k codes off the lock code slips k K_DCO / f_R cycles each cycle.
Over 5 cycles at slow (K_DCO 0.333 MHz) the window refuses more than 1.7
codes, about 600 ppm. A loop left at the fitted preset code (4 codes and
1430 ppm off at slow) is refused by its slip if it is held there and by its
code span if it pulls in, and a frozen logic is refused by its state.
A DCO held within about 1.5 codes of its lock code is not told apart from
lock in 5 cycles, and the window reads the same edges in both cases.

1.4 Values taken from the fits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted DCO can run at 0.45 to 0.8 of the schematic's frequency at the
same code, so every value of the loop that depends on the DCO is taken from
the corner's block fit, as listed below. ``model/loop.py`` and
``model/behavioural_loop.py`` were read for numbers of the schematic DCO.

==============================  ==============================================
Value                           Source
==============================  ==============================================
Band, fine preset               Fit: band nearest 900 MHz, fitted curve's code
High and low times              Fitted period over the fitted TDC step, duty
K_DCO register                  Fitted curve over 32 codes either side
Loop gains                      The logic's alpha and rho scaled by f_R /
                                K_DCO from that register
Settling start                  At least 4 codes and 1000 ppm, in codes of the
                                fitted K_DCO
Spur preset                     Fitted curve less the transistor run's offset
Spur window's slip limit        Fitted TDC step times the DCO frequency
Ring supply start               Fitted running level
Deck time step                  1/50 of the fitted DCO period at the preset
==============================  ==============================================

Two values did not follow the DCO and were changed. The settling run
started 4 codes above the lock code, about 1000 ppm for the schematic's
0.24 to 0.33 MHz a code, and now starts at the larger of 4 codes and
1000 ppm in codes of the fitted K_DCO. The bottom-plate nodes given an
operating-point guess were read from ``cells/dco.spice`` and are now read
from the dco subcircuit of the netlist that the run reads. A netlist whose
dco has no such nodes runs one operating point with no guess, and says so.
The plate names are read whatever the case of the instance lines, since
the extractor writes ``X``. The ring nodes ``xdco.n0`` (the start kick) and
``xdco.vring`` (the ring supply) are still taken by name, in these decks and
in the fits' own deck, so an extracted dco must keep those two names. The
merged extracted netlist of the drawn DCO that was on the machine at the
time of writing (read, not run in this bench) keeps ``n0``, ``vring`` and
the 15 plate names.

2 Figures
---------

The figures that the bench prints are listed below with the run that makes
them.

============================  ================  =======================================================
Figure                        Run               Meaning
============================  ================  =======================================================
lock_ppm                      settling          Frequency error of a linear fit of clk_out edges over
                                                the last 30 cycles before the step, printed only when
                                                the logic's mean phase error there lies within 1/8
                                                cycle of the lock point
tone_dbc                      settling          Largest phase tone of the output from fR/64 to fR/2
                                                over the 136 cycles before the step (row loop_tone),
                                                printed only with lock_ppm, since a DCO held at one
                                                code also reads a clean spectrum
settling_spur_dbc             settling          Reference spur from the phase of those edges,
                                                printed only when the lock window is locked
settled_phase_cycles          settling          Mean phase error of the logic over the lock window
period_estimate_steps         settling          The logic's T_V, 150 cycles after the step to 18.06
period_error_pct              settling          T_V against the fitted period at 903 MHz
power_mw                      transistor        Average power of the three supplies over the ten
                                                tracking cycles
agreement_pct                 transistor,       RMS difference of the two runs' phase error against
                              rerun             FCW 18.06 over the ten tracking cycles, in percent of
                                                the rerun's largest deviation from its last value
transistor_free_running_ppm   transistor        DCO frequency at the preset code before tracking,
                                                against the fit
transistor_count_errors       transistor        Counter steps that differ from the ckv edges counted
                                                between ckr edges
transistor_first_correction   transistor        Fine-code change of the first tracking update
transistor_kdco_ratio         transistor        Slope of the output frequency against the fine code
                                                over the tracking cycles, over the preset K_DCO
spur_dbc                      spur              Reference spur from the phase of clk_out edges over
                                                the locked window (row spur), printed only when
                                                the window is locked (Section 1.3)
spur_window_cycles            spur              Whole reference cycles of the window
spur_settled_phase_cycles     spur              Mean phase error of the logic over the window
spur_phase_move_cycles        spur              Span of the output phase against FCW times the
                                                reference phase over the window
spur_fine_code                spur              Preset fine code of the spur run
spur_reference_shift_ps       spur              Delay of the reference source in the spur run
spur_first_error_cycles       spur              The logic's first tracking phase error, against
                                                ``spur_planned_first_error_cycles`` of the plan
settling_cpu_s_per_us         settling          CPU time of the settling run a simulated microsecond
transistor_cpu_s, spur_cpu_s  transistor, spur  ngspice CPU time of each transistor run
bench_cpu_s                   all               CPU time of the bench and every ngspice run in it
============================  ================  =======================================================

The bench exits with an error, so that no figure is taken, when the
transistor run shows a wrong count, a first correction of the wrong sign, or
a code slope outside half to twice the preset K_DCO. ``lock_ppm`` and
``tone_dbc`` come from one function (``lock_figures``), which the tests of
``tests/test_loop_gates.py`` hold to the lock check. With both gates in
place, ``signoff sim signoff/kitdcsynth.toml loop --corner tt`` on commit
6a6f900 printed ``lock_ppm`` 1.499 and ``tone_dbc`` -40.58 (at 0.78 MHz),
with every row of the bench met, in 1520 s of CPU. The spur run is read
from the schematic DCO until the extracted DCO reaches the bench through the
configuration.

3 Results
---------

The runs of ``signoff sim signoff/kitdcsynth.toml loop`` on the schematic
DCO are listed below, with the spur run, at tt on commit 0b00d3d and at slow
and fast on commit 4447c55, which differ only in the Sparse operating point
that tt needed. The slow bench of commit 75e98f1, before the spur run, gave
every other figure of the slow column again, in 652.8 s of CPU (transistor
run 483 s) and 564 s of wall time, so the spur run adds 287 s of CPU and
292 s of wall time at slow. The machine carried 3 to 6 simulations on 8
cores.

At tt both transistor runs failed their first operating point and took
the Sparse one (25 and 24 s of CPU), and the bench's CPU holds the two
failed tries. There the spur run's first error came one TDC step above
the plan (0.2764 against 0.2371 cycle), and the loop moved its code once
in the window. In every column the spur lies 34.7 dB or more under the
-40 dBc stretch. The spur run added 297, 289 and 362 s of CPU at tt, slow
and fast, 948 s (15.8 minutes) for the three corners.

============================  ====================  ====================  ====================
Figure                        tt, 0b00d3d           slow, 4447c55         fast, 4447c55
============================  ====================  ====================  ====================
Band, fine preset             19, 163               26, 114               11, 133
lock_ppm                      1.16                  0.26                  20.7
tone_dbc                      -46.5 (at 0.78 MHz)   -41.2 (at 0.78 MHz)   -49.8 (at 0.78 MHz)
settling_spur_dbc             -82.0                 -100.4                -95.4
power_mw                      5.21                  4.26                  6.25
agreement_pct                 0.70                  2.41                  2.53
transistor_free_running_ppm   -668                  -1430                 -303
Count errors                  0 of 9                0 of 9                0 of 9
transistor_kdco_ratio         1.039                 1.060                 1.015
spur_dbc                      -79.9                 -76.0                 -74.7
spur_fine_code                165                   118                   134
spur_reference_shift_ps       420.5                 433.5                 352.1
First error, plan (cycle)     0.2764, 0.2371        0.2524, 0.2524        0.2595, 0.2595
spur_window_cycles            5                     5                     5
spur_phase_move_cycles        0.015                 0.021                 0.003
spur_code_span                1                     0                     0
Settling run CPU (s)          51                    56                    54
transistor_cpu_s              430                   484                   610
spur_cpu_s                    297                   289                   362
Reruns and plan CPU (s)       6                     8                     6
bench_cpu_s                   995                   940                   1151
Bench wall time (s)           922                   856                   1068
============================  ====================  ====================  ====================

After the merge of the drawn DCO (commit f40f0ae), whose configuration
gives every bench the merged extracted netlist (``make gds``), the tt, slow
and fast benches read the figures below, with the 15 plate names read from
the extracted dco. The operating points converged at the first try at tt
and slow. At fast both transistor runs took the Sparse operating point (34
and 39 s of CPU), and the bench's CPU holds the two failed tries. The fast
transistor run's first tracking error read 1.047 cycle, a whole cycle above
its phase, so its first correction was 28 codes, while the rerun matched it
and the agreement read 2.47 %.

============================  ====================  ====================  ====================
Figure                        tt, f40f0ae           slow, f40f0ae         fast, f40f0ae
============================  ====================  ====================  ====================
Band, fine preset             22, 109               30, 53                12, 140
K_DCO (MHz per code)          0.233                 0.268                 0.212
TDC step (ps)                 43.4                  61.5                  31.0
lock_ppm                      1.50                  0.89                  1.08
tone_dbc                      -40.6 (at 0.78 MHz)   -43.1 (at 0.78 MHz)   -46.7 (at 1.01 MHz)
settling_spur_dbc             -86.0                 -79.4                 -85.6
power_mw                      5.18                  4.26                  6.19
agreement_pct                 1.76                  3.42                  2.47
transistor_free_running_ppm   -572                  -1445                 -308
transistor_kdco_ratio         1.039                 1.068                 1.052
spur_dbc                      -88.6                 -56.7                 -74.6
spur_fine_code                112                   58                    141
First error, plan (cycle)     0.2771, 0.2771        0.3079, 0.2524        0.2595, 0.2595
spur_phase_move_cycles        0.016                 0.039                 0.010
spur_code_span                1                     2                     1
transistor_cpu_s              498                   477                   579
spur_cpu_s                    345                   278                   362
bench_cpu_s                   1000                  932                   1240
Bench wall time (s)           923                   841                   1157
============================  ====================  ====================  ====================

The tt bench again after a second merge of main (commit 604d579, which
changed the layout script but not the tt fit) gave every tt figure of the
table again, spur_dbc -88.6 dBc among them, in 902 s of CPU (transistor run
445 s, spur run 311 s) and 830 s of wall time.

At slow on the drawn DCO the spur run's first error came one TDC step
above the plan (0.3079 against 0.2524 cycle), and the loop answered it
inside the window, moving its code from 58 to 60 and back. The output
phase stayed within one step (0.039 cycle) and the code within 2 codes, so
the lock check passed. The figure, -56.7 dBc, is set by that correction, as
in the behavioural pull-in cases of Section 3.1, and not by the coupling
that the schematic runs read near -76 dBc. It stands 21.7 dB under the
-40 dBc stretch. A locked loop makes such a correction whenever its phase
crosses a TDC step, so the spur of steady lock lies between the two
readings, depending on how often that happens.

3.1 Floor of the spur figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cases below were run at the slow corner from scratch scripts (not in
the repository) with the code of commit 4447c55, on the fits and the
transistor run of a slow bench of commit 75e98f1, whose spur run gave the
same preset code (118), reference delay (433.5 ps) and figure as the bench
itself. Each reads the spur run's window, reference edges 3 to 8, through
``sideband_dbc`` with no lock check, and the lock check is given beside.

==========================================  ===========  ==========================================
Case                                        Figure       Lock check
==========================================  ===========  ==========================================
Spur run, locked                            -76.0 dBc    passed, printed
Same deck, logic parked after the pre-roll  -76.0 dBc    refused: not tracking (state 4), reading
(the DCO runs free at code 118)                          5.45 cycles off the lock point
Spur run with 1 mV at 50 MHz on vdda        -38.7 dBc    passed, printed
Behavioural spur run, locked                -131.8 dBc   passed, printed
==========================================  ===========  ==========================================

The parked run gave the locked run's edges to the last digit, since the
locked loop moved its code in neither window (it stayed at 118, and the
output phase moved 0.021 cycle, under the 0.055-cycle step). In 5 cycles
from the lock point the loop's own corrections therefore add nothing, and
the figure is the DCO at its lock code with every block clocked at f_R. A
loop that is open at that code reads the same, and only the lock check
tells the two apart.

The 1 mV supply tone gives the known answer. The fits' DCO deck at code
118, with the reference buffer and retimer as its loads, was run for 95 ns
with a 50 MHz tone on its vdda source of 0, 5 and 50 mV (20 s of CPU each).
Its edges read -64.5, -24.6 and -4.5 dBc with ``sideband_dbc``, and -68.4,
-24.7 and -4.7 dBc from the frequency deviation of their periods
(20 log10(delta_f / 2 f_R)), so the DCO moves by 1.17 MHz a millivolt at
50 MHz. The 5 mV figure scaled to 1 mV is -38.5 dBc, and the loop's spur
run read -38.7 dBc. A tone at f_R reaches the loop's sampler as a constant
phase, so the loop does not take it out. The 0 mV figure of this deck lies
above the loop's -76.0 dBc because its window starts 10 ns after the ring's
start, while the ring supply still settles.

The behavioural run, with no coupling between the blocks, shows that the
edge reading and the single-bin DFT over 5 cycles resolve far below the
limits (-131.8 dBc). The transistor deck's -76.0 dBc holds both its
coupling at f_R and the solver's error, which were not separated (a run at
half the time step was not made). Either way a spur S adds to a residue R
within 20 log10(1 +- 10^((R - S) / 20)), which is 0.14 dB at -40 dBc, so
5 cycles resolve both the -35 dBc limit and the -40 dBc stretch at slow,
and the slow run was not lengthened.

The lock check was tried on behavioural spur runs of the same corner with
the preset moved off the lock code, with the logic tracking and parked.

=============  ==================  ==========  ==============================================
Preset offset  Logic               Figure      Lock check
=============  ==================  ==========  ==============================================
0              tracking            -131.8 dBc  passed
+1 code        tracking            -125.6 dBc  passed (code held, phase moved 0.049 cycle)
+2 codes       tracking            -125.7 dBc  refused: output phase spans 0.083 cycle
+4 codes       tracking            -57.2 dBc   refused: fine code moves over 4 codes
-4 codes       tracking            -54.5 dBc   refused: fine code moves over 3 codes
0 to -4        parked              (various)   refused: the logic never tracks
=============  ==================  ==========  ==============================================

A loop pulling in from 4 codes off, the case of a preset from the fit with
no transistor offset, keeps its phase within one TDC step over the window
but moves its code, and reads -55 to -57 dBc from that motion. The check of
the code span (at most 2 codes) refuses it.

3.2 Runs before the spur run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs of ``signoff sim signoff/kitdcsynth.toml loop`` on commit 4143e90
at tt and slow, with the fits side by side and the bottom plates started
from 0 V, are listed below. The machine carried 8 to 11 simulations on 8
cores during the runs. At both corners the operating point converged at the
first try, through dynamic gmin stepping. The block fits took about 180 s
of ngspice CPU and 3.2 minutes of wall time at tt. The fast corner was not
run on this commit.

============================  ====================  ====================
Figure                        tt, 4143e90           slow, 4143e90
============================  ====================  ====================
Band, fine preset             19, 147               26, 109
lock_ppm                      25.9                  30.5
tone_dbc                      -47.2 (at 0.78 MHz)   -44.6 (at 0.78 MHz)
settling_spur_dbc             -86.3                 -82.1
Settled phase (cycle)         0.250                 0.219
period_error_pct              0.02                  0.21
power_mw                      5.21                  4.26
agreement_pct                 1.65                  2.89
agreement_dco_phase_pct       1.65                  2.89
rerun_start_shift_cycles      0.000                 0.000
transistor_free_running_ppm   -758                  -1430
Count errors                  0 of 9                0 of 9
First correction              -3 codes              -2 codes
transistor_kdco_ratio         1.046                 1.048
Tracking edge                 3                     3
Settling run CPU (s)          83                    74
Transistor run CPU (s)        911                   705
Reruns CPU (s)                7                     7
Script CPU (s)                9                     10
Bench CPU (s)                 1188                  960
Bench wall time (s)           1062                  834
============================  ====================  ====================

The same bench at tt on commit 5963b74, after a merge that left the cells
and the model alone, gave every figure above again, in 1153 s of CPU
(transistor run 892 s) and 1022 s of wall time.

In the clean-clone CI run of commit bac95ba the fast bench took 1486 s of
CPU and 24 minutes of wall time, with its fits in sequence, and the tt and
slow benches gave no figure, since the coupled TDC chains of that commit
failed the operating point both ways.

The earlier runs of ``signoff sim signoff/kitdcsynth.toml loop`` with the
pre-roll, on commits 3370390 (tt and fast) and ef52cf4 (slow), before the
fitted delays of the model and the coupled TDC chains, are listed below. They ran
on a machine carrying 10 to 13 simulations on 8 cores, so their CPU times
are high. The README's results table gives the figures of the CI run of
the final commit.

============================  ==========  ==========  ==========
Figure                        tt          slow        fast
============================  ==========  ==========  ==========
lock_ppm                      17.3        6.1         20.4
tone_dbc                      -46.8       -43.2       -50.7
power_mw                      5.21        4.26        6.25
agreement_pct                 2.66        4.83        1.49
agreement_dco_phase_pct       16.2        20.8        12.9
transistor_free_running_ppm   -758        -1430       -473
Count errors                  0 of 9      0 of 9      0 of 9
transistor_kdco_ratio         1.048       1.056       0.995
Tracking edge                 3           3           3
Transistor run CPU (s)        1133        917         1397
Bench CPU (s)                 1410        1184        1787
============================  ==========  ==========  ==========

The fast bench's CPU holds about 150 s of a first operating point that
fell back on the transient operating point and was stopped, since the
bottom plates were then tried held first. Behavioural reruns on the fast
transistor run with the fitted delays of the model read an agreement of
0.82 % and a start shift of 0.000 cycle (scratch run, commit 423ab7c).

3.3 Before the pre-roll
~~~~~~~~~~~~~~~~~~~~~~~

The figures of ``signoff sim signoff/kitdcsynth.toml loop --corner tt`` are
listed below for commit 4287c8f, with the logic and TDC of ``main`` merged
at that commit, and for commit bab61f1 before that merge. The slow and fast
corners were not run on either.

============================  ====================  ====================
Figure                        tt, 4287c8f           tt, bab61f1
============================  ====================  ====================
Band, fine preset             19, 147               19, 147
lock_ppm                      25.3                  11.8
tone_dbc                      -47.0 (at 0.78 MHz)   -45.8 (at 0.78 MHz)
settling_spur_dbc             -87.1                 -83.0
Settled phase (cycle)         0.243                 0.268
period_error_pct              0.03                  0.46
power_mw                      5.21                  4.79
agreement_pct                 6.6                   3.3
agreement_dco_phase_pct       8.5                   34.6
rerun_start_shift_cycles      0.098                 0.216
transistor_free_running_ppm   -665                  -670
Count errors                  0 of 9                0 of 9
First correction              +2 codes              -1 code
transistor_kdco_ratio         1.039                 1.035
Settling run CPU (s)          81 (7.3 s a us)       85 (7.7 s a us)
Transistor run CPU (s)        1318                  1323
Reruns CPU (s)                11                    12
Bench CPU (s)                 1540                  1566
============================  ====================  ====================

The bench took 26 minutes of CPU, over its 25-minute aim, with the machine
shared by other runs. The same transistor deck took 1042 s of CPU in an
earlier run on a quieter machine (commit 5289b40).

A run at the slow corner of commit 578c2d8 was stopped unfinished at the
end of the session, with its transistor run at 34 minutes of CPU (the
settling run took 87 s). The CI run of commit 3a2607e took 1351 s for the
slow transistor run. The cause of the longer run, the DCO held at its
preset codes from the reset or the merged TDC, was not traced.

3.4 Earlier results
~~~~~~~~~~~~~~~~~~~

The figures below are from ``signoff run signoff/kitdcsynth.toml`` in
``.ci/run`` on a clean clone of commit 3a2607e (2026-12-21, 00:43). The
preset and the ring's starting supply came from the block fits at each
corner.

======================  ==========  ==========  ==========
Figure                  tt          slow        fast
======================  ==========  ==========  ==========
Band, fine preset       19, 147     26, 109     11, 107
K_DCO (MHz per code)    0.277       0.332       0.241
TDC step (ps)           47.9        67.6        34.3
Ring supply start (V)   1.040       1.025       1.021
lock_ppm                1.3         15.3        3.2
settling_spur_dbc       -71.7       -65.2       -71.2
Settled phase (cycle)   0.263       0.244       0.259
period_error_pct        0.18        0.00        0.24
Settling run CPU (s)    884         820         897
power_mw                4.76        3.86        5.73
agreement_pct           24.2        39.7        7.1
Count errors            0 of 9      0 of 9      0 of 9
First correction        +8 codes    +7 codes    +9 codes
Phase move (cycle)      0.162       0.114       0.224
Transistor CPU (s)      1524        1351        1803
Bench CPU (s)           2620        2370        2946
======================  ==========  ==========  ==========

The same CI run of commit 2824350 (2026-12-20, 23:02), before the DCO's bit
drivers, the running-level start and the filter's changes at integer FCW,
read ``lock_ppm`` 17.2, 113.7 and 1.1 and ``agreement_pct`` 47.9, 59.4 and
127.1 at tt, slow and fast.

At the slow corner the settling run read ``lock_ppm`` 113.7 against 100 ppm
(clean-clone run of commit 2824350). At FCW 18.0 the TDC reading stands
still, so while the phase stays inside one 0.061-cycle step the filter sees a
constant error and the integral ramps. Code rounding, at 380 ppm a code, then
held one code for 10 to 13 cycles, and the integral carried the 0.3-cycle
preset error into the window. A dither of the lock point cannot fix this,
because it does not move the DCO phase at the TDC. The logic now passes the
two readings around ``phase_offset`` as plus or minus half a step while the
FCW fraction is still, so the phase sits on the edge between them. It also
carries the code fraction as a first-order sigma-delta, and holds the
integral for 16 updates after a preset (``doc/notes/logic.rst``). In
settling runs of ``python3 -m model.loop --skip-transistor`` on one clone
before and after the change, ``lock_ppm`` went from 113.7 to 17.5 at slow,
15.5 to 7.2 at tt and 1.1 to 3.9 at fast. ``period_error_pct`` after the
step to 18.06 went from 0.29 to 1.63 % at slow, which is the open
period-estimate bias.

The agreement misses its 20 % limit at tt and slow. Two causes were found in
the runs of commit 2824350 and fixed, as below. The remaining difference was
not traced. In a tt run of commit 99d6805 (``signoff sim``, 2026-12-20,
23:27) the transistor DCO ran at 1112.0 ps at the preset code against
1111.2 ps in the settling run (0.07 %), and its TDC reading changed every
third cycle where the settling run's changed every cycle.

- At tt the transistor DCO at the preset code ran at a period of 1109.0 ps
  when tracking began, against 1111.0 ps in the settling run, and it was
  still getting faster. Neither the stand-in tap loads nor the fit's
  extrapolation is the cause: separate runs of the fit deck at code 173 gave
  900.17 MHz with the stand-in loads and 900.19 MHz with every block of
  ``pll_analog`` in place, over the same 8 to 28 ns window. A 400 ns run of
  the fit deck showed the cause. The ring's start from the operating point
  pulls its supply node, and the head's gate-drain capacitance carries that
  step onto ``vbp``, which sits behind the bias's 270 kohm filter. ``vbp``
  started 6 mV above the bias's own gate and relaxed over microseconds, so
  the period fell from 1110.7 ps at 34 ns to 1107.9 ps at 367 ns. The fit
  reads the DCO early in this drift and the transistor run tracks it later.
  With the ring supply started 8 mV above its running level instead, the
  drift over the same 400 ns was under 0.1 %.
- At the slow corner the fine code went from 129 to 127 in the fourth
  tracking cycle. The DCO period fell from 1108.7 ps to 1057 ps at once and
  crept back over about ten DCO cycles, so the ring gained about 0.46 cycle
  in one reference cycle. The decoupling on ``fine7`` to ``fine4`` was
  charged through the bank driver over several ns, while ``fine3`` to
  ``fine0`` switched in well under 100 ps. The DCO now drives every bit node
  through copies of one unit driver and MIM, and the ``dco_step`` bench
  holds the kick at a carry to 0.1 cycle (``doc/notes/dco.rst``).

3.5 Third attempt at the agreement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first two attempts (above) compared ten cycles of pull-in from the
preset, where a static offset of the fitted DCO dominates the figure. The
third follows the fix of finding B5 of the design review. The DCO is held at
its preset codes from the reset, so the transistor DCO's free-running
frequency at the preset code is read over the reference cycles before
tracking. The transistor run is preset at FCW 18.06, so the step lands as
tracking begins. The behavioural loop is rerun from the same start with that
frequency, and the raw phase-error trajectories against FCW 18.06 are
compared over the ten tracking cycles.

The tt run of commit 6b7d1e2 (``signoff sim``, 2026-12-21) read the
transistor DCO at 899.354 MHz, 670 ppm below the fit at the preset code.
Its first tracking phase error was 0.200 cycle, and the rerun's 0.769 cycle,
so the rerun corrected by 14 codes at once where the transistor run moved by
-1 code, and the agreement read 239 %. The first correction had the right
sign for each run's own error, so the check of the first correction's sign
was replaced by the DCO gain check (``transistor_kdco_ratio``, 1.035 in that
run). Two causes of the different start were found:

- The model DCO starts at phase 0, and the transistor ring at the phase of
  its kick. With the model started at the transistor DCO's phase at the TDC
  at reference edge 3, the first tracking error was 0.415 cycle against
  0.200.
- The remaining 0.216 cycle is the offset between the transistor TDC and
  the behavioural chain, whose flops sample at the bridged fref edge, and
  one reference cycle between the two runs' starts of tracking (edge 11
  against 12).

Reruns on the data of that transistor run, with ``ckv_cnt`` standing in for
``ckv_tdc``, which that run did not write, gave 35.0 % with the DCO's phase
matched and 3.3 % with the first tracking error matched. The bench now
prints the second as ``agreement_pct`` and the first as
``agreement_dco_phase_pct``, with the phase shift between them as
``rerun_start_shift_cycles``. The TDC's static offset is not fitted, and
the lock point of the model therefore differs from the transistor loop's by
about 0.2 cycle with the TDC of commit bab61f1 and 0.1 cycle with the TDC
of commit 4287c8f, where the two agreements read 6.6 and 8.5 %.

4 Failures and fixes
--------------------

The failures met while joining the loop are listed below with their cause
and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What broke
     - Cause
     - Fix
   * - A first transistor run of 38 reference cycles used over 70 minutes
       of CPU and was stopped unfinished
     - About 1200 devices, the TDC's 776 among them, at up to 50 time
       points a DCO period; 24 of the cycles went by before the first
       tracking update, 9 of them on register writes clocked by ckr
     - The bench's register host writes on the PLL's own output clock, so
       the first tracking update comes at reference edge 18, and the run
       stops 3 cycles after its ten tracking cycles
   * - In CI the tt transistor run had not ended after the bench's
       110-minute time-out, with all benches sharing the cores
     - Sparse 1.3 as the solver, trtol cut to 1 by XSPICE, and 18
       reference cycles before the first tracking update, 12 of them
       waiting for the serial dividers at two quotient bits a cycle
     - KLU and trtol 7 in both loop decks, four quotient bits a cycle,
       and the run ends one cycle after its ten tracking cycles, so the
       tt transistor run took 1624 s of CPU (about 485 ns)
   * - The fit of one DCO point took 49 s
     - The counter's 200 devices switched at the DCO rate as a tap load
     - Kit inverters with the counter's and the TDC's input capacitance
       stand in for them in the fit; the frequency moved by 0.16 %
   * - The loop bench took the settling and the transistor runs one after
       the other
     - They share no result
     - They run side by side, one ngspice thread each, and each run's CPU
       time is read from its own process
   * - In the first clean-clone run the loop bench exited at once
     - The configuration passed an option that the script no longer had
     - The configuration calls ``python3 -m model.loop`` with no option
   * - The DCO swap of the model failed three times
     - The presets came from separate DCO runs, before the bias had
       settled and with other tap loads, so the fine code railed
     - The bench fits the DCO on the same netlist, with the bias settled
       in the operating point, before it presets the loop
   * - The phase tone read -30.4 dBc at 0.78 MHz, the lowest offset of its
       window (tt, commit 5289b40)
     - The settling run, started four codes off lock, was read after 60
       cycles, while the integral path (time constant about 61 cycles)
       still pulled the phase
     - The run settles for 240 cycles before its windows, and the tone read
       -45.8 dBc
   * - The transistor run's first correction had the wrong sign by the old
       check (tt, commit 6b7d1e2)
     - With the step at the start of tracking the first correction follows
       each run's own starting phase, 0.200 cycle there, under the lock
       point
     - The right-sign check is the slope of the output frequency against
       the fine code over the tracking cycles, within half to twice the
       preset K_DCO
   * - At the slow corner the transistor run was stopped by the bench's
       60-minute time-out in the clean-clone CI run of commit 450f4e1
     - Its operating point failed gmin and source stepping, with the
       bottom plates of the band units that are off singular, and ngspice
       fell back on its transient operating point, a 10 us transient of the
       whole deck
     - The bench stops a run that starts a transient operating point and
       runs it again with the 15 bottom plates held at 0 V in the operating
       point, where their switches' leakage takes them. The slow operating
       point then converged through gmin stepping (24 s of analysis in a
       scratch run of commit 3370390)
   * - With 1 Tohm from every node to ground (``rshunt``) the slow
       operating point converged, but the tt one no longer did
     - The shunt reaches the devices' internal nodes as well
     - Not used
   * - With the logic pre-rolled on the output clock up to the cycle in
       which it became ready, the settling run's phase error read 13 cycles
       and the fine code railed
     - The logic aligned the reference phase on the sample that it had
       captured on the last pre-roll edge, several reference cycles old
     - The pre-roll stops one cycle before the logic is ready, so that it
       aligns on a sample taken one reference cycle earlier on ckr, and
       the host stops the run with an error if the logic becomes ready
       during the pre-roll
   * - The bench paid about 150 s of CPU at slow for a first operating point
       that was stopped at the transient operating point, and its block
       fits took about 270 s of CPU one after the other (clean-clone CI run
       of commit bac95ba)
     - The plates were tried free first, which fails at slow, and held at
       0 V, which fails at fast, so no one way served every corner
     - The plates start from 0 V as a ``.nodeset`` and are then left free,
       which converged at tt, slow and fast (Section 1.2). The fine codes,
       then the TDC and counter runs, go side by side, at most three
       ngspice processes at once
   * - The tt transistor run failed its operating point with the plates
       from 0 V, free and held, on commit 4447c55
     - The band units became arrays of equal MIM units in commit b50572d,
       and KLU's gmin and source stepping no longer converged at tt
     - A second try finds the operating point with Sparse and starts KLU
       from it (Section 1.2)
   * - A locked window before the step would have come about 60 cycles
       after tracking began
     - From the fitted preset the transistor DCO runs up to 1430 ppm off,
       and the integral is held for 16 updates after a preset, so the
       proportional path leaves 0.17 cycle of phase error at slow
     - A separate spur run preset at the code that the transistor run's
       free-running frequency asks for, with the reference delayed to the
       lock point (Section 1.3)
   * - The spur window's tracking start, read from the sequencer state,
       came one edge late in behavioural runs
     - The tracking state shows before edge k + 2 of the first tracking
       sample k, as the first code move does, not before k + 1
     - Read as k + 2, and checked against the first code move at
       handover 1, 2 and 3
   * - A behavioural spur run pulling in from 4 codes off the lock code
       passed the phase checks and read -54.5 dBc
     - The proportional path held the phase within one TDC step while the
       code moved by 3 codes
     - The window is refused when the fine code spans more than 2 codes
