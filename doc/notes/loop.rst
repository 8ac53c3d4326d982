.. ============================================================================
.. loop.rst      Closed-loop bench: runs, figures and failures
.. ============================================================================

Closed-loop bench
=================

1 Design
--------

The ``loop`` bench of ``signoff/kitdcsynth.toml`` runs
``python3 -m model.loop loop`` once for each corner. It reads all seven cells
from ``$SIGNOFF_NETLIST``, which holds the extracted DCO (``make gds``) and
the other blocks as schematics, and the corner's models from
``$SIGNOFF_HEADER``. A transistor loop through settling, lock and an FCW step
would take about 1.7 hours of CPU a corner (Section 3.2), so the bench makes
shorter runs. Block fits give the behavioural blocks and the preset
(Section 1.1). A settling run of the behavioural loop gives the lock and tone
figures (Section 1.2), and a transistor run of every block gives the checks,
the power and the phase error after an FCW step (Section 1.3). Behavioural
reruns from the transistor run's start give the agreement (Section 1.4), and
a short transistor run from the lock point gives the spur (Section 1.5). The
settling and transistor runs go side by side, one ngspice thread each, and
``model/spice.py`` holds the bench to three ngspice processes at once.

1.1 Block fits and preset
~~~~~~~~~~~~~~~~~~~~~~~~~

The fits are those of ``model/fit.py``, which the behavioural loop model
note describes (Sections 2.1 and 3.1). A binary search over the bands at fine
code 128 finds the band nearest 900 MHz, and the band above gives the band
ratio. The search runs in sequence, because each run starts the ring supply
at the running level of the run before it. The fine codes 96, 128 and 160 of
the chosen band then run side by side from that band's own running level,
and the TDC and counter runs follow at the period of code 128.

An extracted DCO can run at 0.45 to 0.8 of the schematic's frequency at
the same code, so every value that depends on the DCO is taken from the
corner's fit, as listed below. The bench stops if the preset fine code lies
outside 32 to 223. ``phase_offset`` is 0.25 and ``preset_phase`` 0.3 cycle,
and the fits and the preset are written to ``fit.json`` in the run folder.

==============================  ==============================================
Value                           Source
==============================  ==============================================
Band, fine preset               Band nearest 900 MHz, fitted curve's code
High and low times              Fitted period over the fitted TDC step, duty
K_DCO register                  Fitted curve over 32 codes either side
Loop gains                      The logic's alpha and rho scaled by f_R /
                                K_DCO from that register
Settling start                  At least 4 codes and 1000 ppm above the lock
                                code, in codes of the fitted K_DCO
Spur preset                     Fitted curve less the transistor run's offset
Spur window's slip limit        Fitted TDC step times 900 MHz
Ring supply start               Fitted running level
Deck time step                  1/50 of the period at 1.02 times the fastest
                                of the preset code and the two FCW targets
==============================  ==============================================

The transistor decks, like the fits' own deck, hold ``xdco.n0`` at 0 V in
the operating point, which starts the ring, and start ``xdco.vring`` at the
fitted running level. An extracted dco must keep these two names, as the
merged extracted netlist does.

1.2 Settling run
~~~~~~~~~~~~~~~~

The settling run closes the loop with the behavioural blocks fitted above
and the logic through ``d_cosim``. It starts in preset mode at FCW 18.0 with
the fine code at least four codes and 1000 ppm above the fitted lock code
and a phase error of 0.3 cycle, so only acquisition can bring it to lock.
The logic is pre-rolled (Section 1.6) and tracks from reference edge 3.

The run settles for 240 reference cycles after tracking begins, about four
time constants of the integral path. The next 136 cycles form the tone
window, which holds two periods of fR/64, and its last 30 cycles the lock
window. The host writes the step to FCW 18.06 at ckr cycle 385, and the run
goes on for 150 cycles, which the period estimate needs, to about 10.8 us.
The bench stops if tracking begins too late to leave these windows before the
step.

1.3 Transistor run
~~~~~~~~~~~~~~~~~~

Every block is a transistor circuit, joined by ``cells/pll_analog.spice``.
The bank pins are driven from the logic's bridges by ``sg13g2_inv_1`` then
``sg13g2_inv_2``, and ``clk_out`` is loaded with 1 pF. The run is preset at
the fitted codes and at FCW 18.06, so the step lands as tracking begins.
The DCO runs at its preset codes from the reset until tracking. The logic is
pre-rolled and tracks from reference edge 3, or 4 at the latest. The cycles
from reference edge 1 until the code first moves give the transistor DCO's
free-running frequency at the preset code. The run ends one cycle after its
tenth tracking cycle, 285 ns in all, because a rerun started at the
transistor DCO's phase can begin tracking a cycle later.

Over the ten tracking cycles the bench checks the counter against the ckv
edges counted between ckr edges, and reads the slope of the output
frequency against the fine code. The bench exits with an error, so that no
figure is taken, on a wrong count or on a slope outside half to twice the
preset K_DCO, which a correction of the wrong sign or gain gives. It also
stops when the code moves by less than 2 codes over those cycles, too
little to read the slope.

1.4 Reruns
~~~~~~~~~~

The behavioural loop runs three more times from the transistor run's start,
at FCW 18.06, with its DCO moved to the transistor DCO's free-running
frequency at the preset code.

1. ``rerun_free`` starts the model DCO at phase 0, which gives its phase at
   the TDC at reference edge 1.
2. ``rerun_dco_phase`` starts it at the transistor DCO's phase there.
3. ``rerun`` starts it at the phase that gives the transistor run's first
   tracking phase error. This takes out the TDC's static offset against the
   model and a start of tracking one cycle apart.

The raw phase errors against FCW 18.06 over the ten tracking cycles of the
transistor run and of the third rerun give ``agreement_pct``, and those of
the second give ``agreement_dco_phase_pct``. The shift between the two
starts is ``rerun_start_shift_cycles``, the offset of the model against the
cells in the loop.

1.5 Spur run
~~~~~~~~~~~~

The spur row asks for a locked transistor loop at FCW 18.0. From the
fitted preset the transistor DCO runs up to 1430 ppm off the fit (slow,
commit 4143e90), and with the integral held for 16 updates after a preset
the proportional path leaves 0.17 cycle of error, beyond the 1/8-cycle lock
window. A locked window in the transistor run would therefore come some 60
cycles after tracking, about 2000 s of CPU more a corner, so a second, short
transistor run starts at the lock point.

1. The preset fine code is the fitted curve's code for 900 MHz less the
   transistor DCO's offset from the fit, read at the preset code in the
   transistor run. The code is then within half a code of the lock code.
2. At integer FCW the reference accumulator keeps its fraction, so the first
   tracking error is set by the DCO's phase at the reference edge. A
   behavioural run from the third rerun's start gives that error at the new
   code (``spur_plan``). The reference source is delayed by that error's
   distance above the lock point, modulo one cycle, and a second behavioural
   run checks the result (``spur_plan_shifted``).
3. The logic hands over to ckr at cycle 2 and tracks from reference edge 2.
   The window takes every whole cycle from edge 3 whose phase error the
   logic has registered before the run ends. The run stops 185 ns after
   the reference start, which leaves a window of 5 cycles, or 4 if tracking
   starts a cycle late. A shorter window stops the bench.

``spur_dbc`` is printed only for a locked window, which must meet all of
the conditions below. ``reference_spur_dbc`` (``measure/spur.py``) raises
``NotLocked`` for the last three.

- The logic is in its tracking state at every edge of the window.
- The fine code spans at most 2 codes. A locked loop dithers one code about
  its lock code, and a pull-in moves it further.
- The mean of the logic's phase error lies within 1/8 cycle of the lock
  point, and a line through it moves by at most 1/8 cycle across the window.
- The output phase against FCW times the reference phase spans at most one
  TDC step, the fitted step times 900 MHz.

Otherwise the bench logs the reason and prints no ``spur_dbc``, so the row
fails. The last check is the one that sees a small slip in a short window. A
code stuck k codes off the lock code slips k K_DCO / f_R cycles each cycle,
so over 5 cycles at slow (K_DCO 0.333 MHz, step 0.055 cycle, fits of commit
4447c55) the window refuses more than 1.7 codes. A DCO held within about 1.5
codes of its lock code reads the same edges as lock in 5 cycles, and only
the sequencer state refuses it.

1.6 Pre-roll of the logic
~~~~~~~~~~~~~~~~~~~~~~~~~

In preset mode the logic waits in its settle state for the serial dividers
of 1/T_V and of the filter gains, about eight reference cycles. To save them
on transistors, the cosimulation host (``model/pll_cosim.sv``, bench logic)
clocks the logic from the output clock from the reset until one cycle before
its period and gains are ready, and parks the logic's clock high there. From
the rise of ckr cycle 3 (2 in the spur run) the logic runs on ckr. Its first
falling edge captures a real sample as the gains become current, and the
next one aligns on it, so no sample taken during the pre-roll reaches the
phase detector. The host stops the simulation with an error if the logic
becomes ready during the pre-roll. The settling run, the transistor run, the
reruns and the spur runs are pre-rolled, and the model bench's runs are
not.

Behavioural runs of the tt fits at FCW 18.06 with and without the pre-roll
gave phase errors within 0.015 cycle of each other over the ten tracking
cycles (scratch runs on the fits of the clean-clone CI run of commit
450f4e1 with the logic of commit ef52cf4, not kept).

1.7 Decks, solver and operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decks are written by ``model/behavioural_loop.py``, which the behavioural
loop model note describes (Section 5). The supplies and grounds are
described in Section 1.8. Both loop decks use the KLU solver with trapezoidal
integration, keep the SPICE default trtol of 7, which XSPICE would cut to 1,
and bound the step to 1/50 of a DCO period. On the first 40 ns of the tt
transistor deck, KLU gave the same ``clk_out`` edges as Sparse to within
0.3 ps in 190 s of CPU against 835 s, and trtol 1 gave a DCO period 0.05 %
shorter (scratch runs of 2026-12-20 for commit 2824350, not kept).

The operating point of a transistor deck is tried in the order below. Only a
fall-back of ngspice on its transient operating point, a 10 us transient of
the whole deck, leads to the next try. The bench stops that run at once and
logs it, so a failed try shows in the bench's CPU time. Any other ngspice
error stops the bench.

1. The Sparse solver finds the operating point alone, with the band-unit
   bottom plates started from 0 V (``.nodeset``), and the KLU run starts
   from every node of that solution.
2. KLU with the plates started from 0 V and then left free.
3. KLU with the plates free.
4. KLU with the plates held at 0 V (``.ic``).

The bottom plates of the band units whose switch is off have no DC path but
that switch's leakage, which takes them to 0 V. They are read from the dco
subcircuit of the run's netlist (``bbK_N`` on a ``cap_cmim``, in either
case), 15 in the merged extracted netlist. A netlist without them runs the
operating point with no plate guess, then from Sparse, and says so.

1.8 Supplies and package
~~~~~~~~~~~~~~~~~~~~~~~~

Every loop deck feeds the IP through a package. Each of the six supply and
ground pins (``vdda``, ``vssa``, ``vdd``, ``vss``, ``vddo``, ``vsso``) has its
own ``package_pin`` (``benches/package.spice``) from the board's source or
node 0 to the pin on chip. No ground inside the IP is node 0. The bias cell
and the DCO sit on ``vdda`` and ``vssa``, the output buffer on ``vddo`` and
``vsso``, and the logic, TDC, counter, retimer and reference buffer on
``vdd`` and ``vss``. Each supply pair carries one ``decap`` cell on chip.

The package pin is listed below.

==========  ========  ==============================================
Element     Value     Reason
==========  ========  ==============================================
``rwire``   0.1 ohm   1 mm of 25 um gold wire and the package trace
``lwire``   1 nH      1 mm of bond wire
``cpad``    0.2 pF    Pad and ESD clamp to the package plane
==========  ========  ==============================================

The ``decap`` cell (``cells/decap.spice``) holds four MIM plates of 12.5 pF.
On their own, with two bond wires, they ring near 500 MHz with a peak of
about 190 ohm, at the tenth harmonic of the reference. A
damping branch in parallel, 3.1 ohm of silicided poly in series with about
204 pF of NMOS capacitance placed under the plates, moves the peak below
the output range and holds its Q near 2. The ``supply`` bench
(``benches/supply_impedance.py``) drives 1 A of AC current between a supply
and its ground on chip and reads the impedance from 10 MHz to 10 GHz, with
the plates alone as the reference case. Rows ``supply_resonance`` (the
peak's frequency) and ``supply_damping`` (its impedance) judge it. The
figures below are from ``signoff sim signoff/kitdcsynth.toml supply`` at
each corner on commit 897389b, about 0.25 s of CPU a run.

=======  ====================  =====================  ===================
Corner   Damped peak           Plates alone           Largest in 720 to
                                                      960 MHz
=======  ====================  =====================  ===================
tt       261.8 MHz, 5.16 ohm   502.3 MHz, 186.6 ohm   2.77 ohm
slow     330.4 MHz, 5.48 ohm   478.6 MHz, 169.5 ohm   3.52 ohm
fast     236.6 MHz, 5.57 ohm   529.7 MHz, 207.3 ohm   2.18 ohm
=======  ====================  =====================  ===================

Decks with the behavioural DCO take ``decap_behavioural``
(``model/behavioural.spice``), the cell's plates and damping branch as
linear elements (50 pF, 3.1 ohm and 204 pF). The twelve wide MOS plates of
the cell made a behavioural run about three times slower. On 1.5 us of the
tt model bench's cold-start deck of commit 914ac02, the run took 76.3 s of
CPU with the cell, 24.5 s with the linear elements and 18.0 s with ideal
supplies (scratch runs, not kept). The linear elements, with the package,
peak at 260.7 MHz and 5.12 ohm by calculation, against the ``supply``
bench's 261.8 MHz and 5.16 ohm at tt.

The ripple stage of the long transistor run (Section 3.3) adds a 50 MHz
ripple to ``vdda``
with a B source between the board's source and its package pin. The blocks'
own capacitance on each supply is not in the ``supply`` bench, so its peak
is the decoupling's and not the whole chip's.

2 Figures
---------

The figures that the rows judge, and those that the checks read, are listed
below with the run that makes them. The rows are ``loop_lock_tt`` and
``loop_lock`` (``lock_ppm``), ``loop_tone`` (``tone_dbc``), ``spur`` and
``spur_stretch`` (``spur_dbc``), ``power`` (``power_mw``, tt) and
``agreement`` (``agreement_pct``).

=================================  ==========  ==============================================
Figure                             Run         Meaning
=================================  ==========  ==============================================
lock_ppm                           Settling    Frequency error of a straight-line fit of the
                                               output edges over the lock window
tone_dbc, tone_offset_mhz          Settling    Largest phase tone of the output from fR/64 to
                                               fR/2 over the tone window, and its offset
settling_spur_dbc                  Settling    Reference spur over the tone window
settled_phase_cycles               Settling    Mean phase error of the logic, lock window
period_error_pct                   Settling    The logic's T_V at the end of the run against
                                               the fitted period at 903 MHz
power_mw                           Transistor  Average power drawn from the supplies over the
                                               ten tracking cycles
transistor_free_running_ppm        Transistor  DCO frequency at the preset code before
                                               tracking, against the fit
transistor_count_errors            Transistor  Counter steps unlike the ckv edges counted
                                               between ckr edges
transistor_kdco_ratio              Transistor  Slope of the output frequency against the fine
                                               code, over the preset K_DCO
agreement_pct                      Reruns      RMS difference of the phase errors of the
                                               transistor run and the third rerun, in percent
                                               of the rerun's largest deviation from its last
                                               value
agreement_dco_phase_pct            Reruns      The same with the second rerun
rerun_start_shift_cycles           Reruns      Start of the third rerun less the second's
spur_dbc                           Spur        Reference spur over the locked window
spur_code_span,                    Spur        Span of the fine code and of the output phase
spur_phase_move_cycles                         against FCW over the window
bench_cpu_s                        All         CPU time of the script and of every ngspice
                                               run that it waited for
=================================  ==========  ==============================================

The bench also prints, for the log, the parts of these figures
(``settled_phase_rms_cycles``, ``period_estimate_steps``,
``period_fit_steps``, ``transistor_count_samples``,
``transistor_first_correction_codes``, ``transistor_kdco_mhz``,
``transistor_tracking_edge``), the spur run's plan and window
(``spur_fine_code``, ``spur_reference_shift_ps``,
``spur_planned_first_error_cycles``, ``spur_first_error_cycles``,
``spur_window_cycles``, ``spur_settled_phase_cycles``), the ngspice CPU time
of each run (``settling_cpu_s``, ``settling_cpu_s_per_us``,
``transistor_cpu_s``, ``rerun_cpu_s``, ``spur_plan_cpu_s``, ``spur_cpu_s``)
and ``bench_wall_s``.

``lock_ppm``, ``tone_dbc`` and ``tone_offset_mhz`` are printed only when the
logic's mean phase error over the lock window lies within 1/8 cycle of the
lock point, since a DCO held at one code also reads a clean spectrum. One
function (``lock_figures``) gives them, and ``tests/test_loop_gates.py``
holds it to that check. ``settling_spur_dbc`` is printed only when the lock
check of ``measure/spur.py`` passes over the lock window. The spur run's
other figures are printed whenever its logic has tracked, locked or not.

3 Results
---------

The rows of the bench (``loop_lock_tt``, ``loop_lock``, ``loop_tone``,
``spur``, ``power`` and ``agreement``) are given in the results table of the
README (Section 1), from the clean-clone CI run that it names. The results
below are not in that table.

3.1 Floor of the spur figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cases below were run at the slow corner from scratch scripts (not in
the repository) with the code of commit 4447c55, on the fits and transistor
run of a slow bench of commit 75e98f1, whose spur run gave the same preset
code (118), reference delay (433.5 ps) and figure as the bench itself. The
DCO was the schematic one. Each case reads the spur run's window, reference
edges 3 to 8, through ``sideband_dbc`` with no lock check, and the lock
check is given beside it.

==========================================  ===========  ==========================================
Case                                        Figure       Lock check
==========================================  ===========  ==========================================
Spur run, locked                            -76.0 dBc    Passed
Same deck, logic parked after the pre-roll  -76.0 dBc    Refused: not tracking (state 4), reading
(the DCO runs free at code 118)                          5.45 cycles off the lock point
Spur run with 1 mV at 50 MHz on vdda        -38.7 dBc    Passed
Behavioural spur run, locked                -131.8 dBc   Passed
==========================================  ===========  ==========================================

The parked run gave the locked run's edges to the last digit, since the
locked loop did not move its code. Over 5 cycles from the lock point the
figure is that of the DCO at its lock code with every block clocked at f_R,
and only the lock check tells an open loop from a locked one. The fits' DCO
deck at code 118, run for 95 ns with 0, 5 and 50 mV at 50 MHz on vdda, read
-64.5, -24.6 and -4.5 dBc, so 1 mV gives -38.5 dBc against the loop's
-38.7 dBc. A tone at f_R reaches the sampler as a constant phase, so the
loop does not take it out. The transistor deck's -76.0 dBc holds both its
coupling at f_R and the solver's error, which were not separated. A spur S
adds to a residue R within 20 log10(1 +- 10^((R - S) / 20)), which is
0.14 dB at -40 dBc, so 5 cycles resolve both the -35 dBc limit and the
-40 dBc stretch.

The lock check was tried on behavioural spur runs of the same corner with
the preset moved off the lock code. The cases are listed below.

=============  ========  ==========  ==============================================
Preset offset  Logic     Figure      Lock check
=============  ========  ==========  ==============================================
0              Tracking  -131.8 dBc  Passed
+1 code        Tracking  -125.6 dBc  Passed (code held, phase moved 0.049 cycle)
+2 codes       Tracking  -125.7 dBc  Refused: output phase spans 0.083 cycle
+4 codes       Tracking  -57.2 dBc   Refused: fine code moves over 4 codes
-4 codes       Tracking  -54.5 dBc   Refused: fine code moves over 3 codes
0 to -4 codes  Parked    Various     Refused: the logic never tracks
=============  ========  ==========  ==============================================

3.2 Run time
~~~~~~~~~~~~

The whole-loop transistor deck runs at 52 to 56 s of CPU a reference
cycle, about 2.7 s a simulated nanosecond (the spur runs of the clean-clone
CI run of commit f1cc226: 506 and 510 s for 9 cycles at slow and tt; the
long runs of commit 906351d: 51.8 to 53.8 s a cycle), so a run from four
codes off to steady lock and through two ripple windows, 377 cycles, would
take about 5.5 hours a corner, and make loop-long runs it in two stages
(Section 3.3). The split of the bench's CPU in the clean-clone CI run of
commit 5275ffd is listed below, in seconds of ngspice CPU as the bench
printed them. The transistor and spur runs include their Sparse operating
points (15 to 22 s at tt and slow, 71 s at fast). The rest of the bench's
CPU is the block fits and the script. Two long transistor runs (make loop-long)
shared the machine, so the wall times are not those of an idle machine.

======  ========  ==========  ======  =====  =====  ====
Corner  Settling  Transistor  Reruns  Spur   Bench  Wall
======  ========  ==========  ======  =====  =====  ====
tt      88.8      663.5       8.0     466.7  1389   1484
slow    89.0      666.4       8.8     459.3  1396   1490
fast    87.1      775.4       7.5     522.4  1676   1783
======  ========  ==========  ======  =====  =====  ====

3.3 Long transistor run
~~~~~~~~~~~~~~~~~~~~~~~

``make loop-long`` (``model/loop_long.py``) runs the whole transistor loop
outside CI: the transistor run's deck (Section 1.3), every block on
transistors with the extracted DCO and the package of Section 1.8, at FCW
18.0 with the integral path on. A run of the whole sequence, 377 reference
cycles at 52 to 56 s of CPU a cycle (Section 3.2), would not end within a
5-hour session, so it runs in two stages, each its own run.

- ``make loop-long-settle`` starts four codes above the preset code and
  runs 255 reference cycles, 250 of them from the first tracking sample.
  It reads the integral path's code at each edge and the number of cycles
  for which it has stayed within one code of its final value (at least 60
  are needed), ``lock_ppm`` over the last 30 cycles, the lock detector's
  assertion and whether it held to the end, the spur over the last 32
  cycles with the loop bench's lock check, the power over them and
  ``lock_fine_code``, the mean fine code over them.
- ``make loop-long-ripple`` starts at the lock code and runs 48 cycles,
  time for the lock detector's 32 near cycles, then 60 cycles with 1 mV
  and 60 with 10 mV of 50 MHz ripple on ``vdda``. It reads the same lock
  figures over the 48 cycles (the integral within one code for at least
  32), then the spur of each ripple window over its last 56 cycles, 4 being
  left to the loop's response, and whether the lock output held in them.

The runs below were made on commit 906351d. The two stages ran side by
side, since one after the other they would take about 6.5 hours a corner,
so the ripple stage started at the loop bench's spur code
(``spur_fine_code`` 201 at slow and 96 at tt, clean-clone CI run of commit
3ccd764) in place of the settle stage's ``lock_fine_code``.

The settle stage's figures are listed below (``make loop-long-settle`` at
slow and tt on commit 906351d). ``lock_ppm_stable`` was added to the
reading afterwards (commit ac34fec) and read from the same runs with
``--read``.

==============================  ==================  ==================
Figure                          slow                tt
==============================  ==================  ==================
Start code, preset code         206, 202            104, 100
``tracking_edge``               3                   3
``settle_cycles``               251                 251
``integral_final_code``         198                 93
``integral_stable_cycles``      115                 109
``lock_ppm`` (last 30 cycles)   42.74               54.11
``lock_ppm_stable``             2.359               9.181
``lock_asserted_us``            1.235               1.475
``lock_held`` (to the end)      1                   1
``lock_fine_code``              198                 93
``spur_dbc`` (last 32 cycles)   -61.74              -61.03
``power_mw``                    4.468               5.445
``run_cpu_s``                   13718               13417
==============================  ==================  ==================

At tt the proportional path brings the fine code to the lock code within
about 25 cycles, and the integral path then carries the offset from the
start code: its code falls from 104 to 93 with a time constant of about 63
cycles (a fit of edges 20 to 130) and stays within one code of 93 from edge
145. The lock detector asserts at 1.475 us, 74 cycles in, and holds to the
end. Over the last 30 cycles ``lock_ppm`` reads 54.11 ppm, since the code
dithers over 91 to 94 and moves the phase within one TDC step, which over
30 cycles alone reads tens of ppm; over the 109 cycles in which the
integral stayed within a code it reads 9.181 ppm, where a DCO held one
code off would read about 250 ppm. The spur over the last 32 cycles, with
the integral on and settled, reads -61.03 dBc, against -55.26 dBc in the
spur row's 5-cycle window at tt (clean-clone CI run of commit 3ccd764).
At slow the integral falls from 206 to 198 with a time constant of about
67 cycles and stays within one code of 198 from edge 139; the lock
detector asserts at 1.235 us, 62 cycles in, ``lock_ppm`` reads 42.74 ppm
over 30 cycles and 2.359 ppm over the 115 stable cycles, and the spur
reads -61.74 dBc, against -69.84 dBc in the spur row's window at slow in
the same CI run. So the 5-cycle window reads the steady-lock spur 5.8 dB
high at tt and 8.1 dB low at slow; both steady-lock figures lie more than
26 dB under the limit of -35 dBc.

The ripple stage's figures are listed below (``make loop-long-ripple
CORNER=ss LOCK_FINE=201`` and ``CORNER=tt LOCK_FINE=96`` on commit 906351d).
The lock figures are those of its 48 lead cycles. ``run_cpu_s`` is the
ngspice CPU of the run, with its Sparse operating point.

==============================  ==================  ==================
Figure                          slow                tt
==============================  ==================  ==================
``lock_asserted_us``            0.8355              0.8353
``lock_held`` (to the ripple)   1                   1
``integral_stable_cycles``      49 (code 200)       49 (code 95)
``lock_ppm``                    3.339               1.358
``lock_fine_code``              199 (198 to 201)    94 (93 to 96)
``spur_dbc``, no ripple         -72.64              -62.22
``power_mw``                    4.468               5.456
``ripple_1mv_spur_dbc``         -38.3               not printed
                                                    (sideband -39.3)
``ripple_10mv_spur_dbc``        -17.98              not printed
                                                    (sideband -19.17)
``ripple_*_lock_held``          1, 1                1, 1
``run_cpu_s``                   8968                9082
==============================  ==================  ==================

The loop locks from the spur code: its first tracking error pulls the fine
code 10 codes up at slow and 13 at tt, and the proportional path brings it
back within 10 cycles, while the integral is held for its 16 updates. The
lock detector asserts at 0.835 us, and the integral ends one code below
the start code (200 at slow, 95 at tt). The 50 MHz ripple lies far
above the loop's bandwidth of about 2 MHz, so the DCO's pushing sets the
spur: 121 MHz per 100 mV at slow (DCO note, Section 3.1) makes 1 mV a
deviation of 1.21 MHz, a modulation index of 0.0242 at 50 MHz and
sidebands of -38.3 dBc, as read, and 10 mV -18.3 dBc, against -17.98 dBc
read. At tt, 98 MHz per 100 mV (``dco_tuning``, clean-clone CI run of
commit 3ccd764) gives -40.2 and -20.2 dBc by the same calculation. The
spur row's -35 dBc holds up to about 1.5 mV of 50 MHz ripple on ``vdda``
at slow. The lock output held in every window. At tt the lock check refused both ripple windows, since
the output phase moved 0.0490 and 0.0518 cycle over them, more than one
TDC step (0.0467 cycle), so no spur is printed there and the raw sidebands
(-39.3 and -19.17 dBc) are given only as readings; without ripple the same
loop moved 0.0456 cycle and passed.

The lock code of the settle stage lies below the loop bench's spur code,
which the ripple stage took (93 against 96 at tt, 198 against 201 at
slow), so in the ripple stage the integral was still moving towards it: it fell by one
code over the 48 lead cycles with the lock output held. The ripple spurs
lie at 50 MHz, far above the loop's bandwidth, so that tail does not bear
on them.

Failures:

- The first plan ran the whole sequence in one run (commit 5275ffd, at
  slow and tt). At the plan's estimate of 35 s of CPU a cycle it would
  have taken 3.6 hours a corner, but the deck takes about 52 to 56 s a
  cycle; the runs had not ended after 272 minutes of CPU each, were
  stopped with the session, and no figure was read. Each stage now fits a
  session.
- At tt the lock check refused both ripple windows (above), so the ripple
  spur at tt has no printed figure.

3.4 Integer-boundary spurs
~~~~~~~~~~~~~~~~~~~~~~~~~~

Near integer FCW the TDC's quantisation error changes slowly, by the FCW's
fraction each reference cycle, so it becomes a sawtooth one TDC step high
that the loop follows within its bandwidth. Neither ``tone_dbc`` nor the
spur row sees it, since both are read at FCW 18.0 exactly. ``make
integer-spurs`` (``tb/integer_spurs.py``) runs the logic bench's loop model
(``tb/integer_spur_bench.sv``) in Icarus at the tt and slow fits for FCW 18 +
k LSB, k = 0, 1, 16, 64 and 256. Each case starts cold, discards 2000
cycles after lock and reads 32768 reference cycles, so a tone of 10 kHz
has about 6.5 periods in the record. The output phase against FCW times
the reference phase is judged by the loop bench's lock check first, and a
case that fails it prints no figure. The tone is the largest output phase
tone from 10 kHz to 25 MHz (``largest_sampled_tone_dbc``), and the rms is
that of the output phase in time (``phase_rms_ps``), both from
``measure/``.

The results are listed below, from ``make integer-spurs`` on commit 94e3b3c
(134.8 s of CPU, 50.1 s on four processes). Each cell gives the largest
tone, its offset and the rms.

====  ====================================  ====================================
k     tt fit                                slow fit
====  ====================================  ====================================
0     -49.3 dBc at 12.26 MHz, 1.39 ps       -51.7 dBc at 2.14 MHz, 1.72 ps
1     -28.2 dBc at 16.8 kHz, 13.97 ps       -25.3 dBc at 11.3 kHz, 19.64 ps
16    -29.4 dBc at 280.8 kHz, 10.79 ps      -26.5 dBc at 195.3 kHz, 15.93 ps
64    -41.4 dBc at 1.12 MHz, 3.71 ps        -34.9 dBc at 781.2 kHz, 6.79 ps
256   -46.3 dBc at 195.3 kHz, 2.02 ps       -42.8 dBc at 195.3 kHz, 2.95 ps
====  ====================================  ====================================

At one LSB off the integer the sawtooth repeats each time the reference
phase has moved by one TDC step, which takes the step in DCO cycles over
2^-16 reference cycles. Its tone was read at 16.8 kHz at tt and 11.3 kHz at
slow, in bins of 1.5 kHz. The rms at slow exceeds the 15 ps limit of the
``jitter`` row on its own. The largest tone between 10 and 100 kHz at k = 16 is -45.8 dBc at
tt and -44.8 dBc at slow, so the larger tones there are harmonics of the
sawtooth. The cure is the dithered TDC reference edge of the architecture
(Section 8), which waits until every row stands. The loop model in Icarus
is the behavioural one, so these figures carry the model's agreement with
the transistor loop and are not transistor figures.

4 Open items
------------

The items of ``signoff/pending`` that concern this bench are listed below
with what is known.

- ``loop_tone_margin``. ``loop_tone`` is met at every corner in the
  clean-clone CI run of commit 5275ffd (-44.56, -44.87 and -49.89 dBc at
  slow, tt and fast) with no change to the design. At slow the same fits
  and preset (TDC step 73.28 ps, K_DCO 0.297 MHz) read -38.01 dBc on the
  settling deck of commit ae543ee (``signoff sim signoff/kitdcsynth.toml
  loop --corner slow``), before the package pins and decoupling of commits
  897389b and 9d5ddac. The settled phase rms did not fall (0.0246 against
  0.0224 cycle), so the limit cycle of the logic at integer FCW (PLL logic
  note, Section 6.3) is as large and only its largest tone is lower. The
  margin rests on the deck's supply coupling, and the cure is the dithered
  TDC reference edge (Section 3.4).
- ``full_transistor_loop``. CI does not run the whole transistor loop: at
  about 53 s of CPU a cycle, the settle stage alone takes about 3.8 hours
  a corner. The settling, transistor and spur runs stand in its place in
  CI, and ``make loop-long`` runs it outside CI at slow and tt
  (Section 3.3); it was not run at fast.
- ``spur_window``. The spur row reads 5 reference cycles from the lock
  point, within the logic's 16 updates of integral hold after a preset,
  so steady lock with the integral on is not in its window. The settle
  stage of ``make loop-long`` reads the spur over 32 cycles of steady lock
  with the integral on: -61.74 dBc at slow and -61.03 dBc at tt (commit
  906351d, Section 3.3), against -69.84 and -55.26 dBc in the row's
  window, so the window reads up to 8.1 dB low, and the row's margin is
  about 26 dB at both corners. The row's window is not changed, since a
  32-cycle window in CI would cost about 23 more minutes of CPU a corner.
- ``swap_dco_tdc`` and ``tdc_model_offset`` concern the model, and the
  behavioural loop model note gives them (Section 8).
- ``ci_budget``. The loop runs are the longest bench runs of sign-off, and
  the row gives their CPU in the clean-clone CI runs of commits f1cc226
  and 3ccd764, and Section 3.2 their split in that of commit 5275ffd.

``period_error_pct`` is printed and not judged. The period estimate's bias
in lock is a property of the logic (PLL logic note, Section 6.4).

5 Failures and fixes
--------------------

The failures met while joining the loop are listed below with their cause
and fix.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Failure
     - Cause and fix
   * - A first transistor run was stopped after 70 minutes of CPU, and in
       CI the tt run did not end within its 110-minute time-out
     - Register writes on ckr, Sparse 1.3, trtol cut to 1 by XSPICE, and the
       serial dividers left few cycles for tracking. The host writes on the
       output clock (commit db7ee38), KLU, trtol 7 and four quotient bits a
       cycle (commit 2824350), and the pre-roll (commit ef52cf4).
   * - ``lock_ppm`` read 113.7 ppm at slow (clean-clone CI run of commit
       2824350)
     - At FCW 18.0 the TDC reading stands still inside one step, so the
       integral ramped and code rounding held one code for 10 to 13 cycles.
       Half-step readings about ``phase_offset``, a sigma-delta code
       fraction and the integral held for 16 updates after a preset (commit
       3a2607e, PLL logic note) took settling runs to 17.5 ppm at slow.
   * - ``tone_dbc`` read -30.4 dBc at 0.78 MHz (tt, commit 5289b40)
     - The window started 60 cycles after a start four codes off lock, while
       the integral path (about 61 cycles) still pulled the phase. The run
       settles 240 cycles before its windows (commit 52122c6).
   * - ``agreement_pct`` read 47.9, 59.4 and 127.1 % at tt, slow and fast
       (clean-clone CI run of commit 2824350)
     - The ring's start pulled ``vbp`` behind the bias's 270 kohm filter, so
       the period drifted by 0.25 % over 330 ns after the fit had read it,
       and at slow a carry from 129 to 127 kicked the ring by 0.46 cycle
       through the slow bit decoupling of ``fine7`` to ``fine4``. The ring
       supply starts at its running level, and every bit node is driven by
       copies of one unit driver and MIM (commit 99d6805, DCO note, Section 6).
   * - ``agreement_pct`` still read 24.2 and 39.7 % at tt and slow
       (clean-clone CI run of commit 3a2607e)
     - Ten cycles of pull-in from the preset were compared, where a static
       offset of the fitted DCO dominates. The transistor run is held at its
       preset codes, its free-running frequency is read, the step lands at
       the start of tracking, and the rerun runs at that frequency (commit
       6b7d1e2).
   * - ``agreement_pct`` read 239 % at tt, and the first correction had the
       wrong sign by the old check (commit 6b7d1e2)
     - The model DCO started at phase 0, and the TDC's static offset and a
       start of tracking one cycle apart moved its first tracking error
       (0.769 against 0.200 cycle). The sign check became the code slope
       (commit 6b7d1e2), and the reruns are matched on the DCO's phase and
       on the first tracking error (commit bab61f1), which read 35.0 and
       3.3 % on that run's data.
   * - ``rerun_start_shift_cycles`` read 0.158 and
       ``agreement_dco_phase_pct`` 16.2 % at tt (commit 3370390)
     - The behavioural TDC sampled at the bridged fref edge with typed
       delays. Its delays are fitted (commit 4f60b6f, behavioural loop model
       note, Section 7.1).
   * - The slow transistor run was stopped by the 60-minute time-out
       (clean-clone CI run of commit 450f4e1)
     - With the plates of the band units that are off floating, ngspice fell
       back on its 10 us transient operating point. The bench stops such a
       run and tries the next start (commit 3370390). In 5 ns scratch runs
       (cells of commit 1765bc9) free plates failed at slow and held plates
       at fast, and plates started from 0 V and then left free converged at
       all three corners (commit b586afa). A 1 Tohm shunt on every node
       reached the devices' internal nodes, broke tt and was dropped.
   * - KLU failed every start at tt on commit 4447c55, and at tt and slow
       in the clean-clone CI run of commit bac95ba
     - The band units as arrays of equal MIM units (commit b50572d), and
       then the TDC's coupled chains. KLU starts from the operating point
       that Sparse finds, as a fall-back (commit 0b00d3d) and then first
       (commit 44f6467).
   * - An extracted netlist would give no plates
     - They were read from ``cells/dco.spice`` in lower case (fixed in
       commits 273a14a and 53a575b).
   * - Pre-rolled up to the cycle in which it became ready, the logic read a
       phase error of 13 cycles and the fine code railed
     - The logic aligned on the sample of the last pre-roll edge, several
       cycles old. The pre-roll stops one cycle before the logic is ready,
       and the host stops the run if the logic becomes ready during it.
   * - The spur window's tracking start came one edge late
     - The tracking state shows before edge k + 2 of the first tracking
       sample k, not k + 1, as the first code move does at handover 1 to 3.
   * - A behavioural spur run pulling in from 4 codes off lock passed the
       phase checks and read -54.5 dBc
     - The proportional path held the phase within one TDC step while the
       code moved by 3 codes. The window is refused when the fine code spans
       more than 2 codes (commit 4447c55).
