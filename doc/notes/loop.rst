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
   900 MHz, then at fine codes 96, 128 and 160 of that band, and once at the
   band above. A quadratic in the fine code, the band ratio, the duty cycle
   of ``ckv_tdc`` and the retimer's delay come from these runs. The TDC is
   run with a clock of the DCO's period, and its step is the mean delay of
   the 40 compared stages over rising and falling edges. The preset (band,
   fine code for 900 MHz, high and low times in TDC steps, K_DCO) follows
   from the fits.
2. Settling run. The loop runs with the behavioural DCO (OpenVAF), TDC,
   counter and retimer fitted above, the transistor reference buffer, bias
   and output buffer, and the logic through d_cosim. It starts in preset mode
   at FCW 18.0 with a phase error of 0.3 cycle, settles for 30 reference
   cycles, is measured over the next 30 and steps to FCW 18.06.
3. Transistor run. Every block of ``cells/pll_analog.spice`` is a
   transistor, the bank pins are driven by kit inverters from the bridges,
   and the logic runs through d_cosim. The run starts from the same preset
   and phase error and lasts ten reference cycles past the first tracking
   update.

The whole transistor loop of the architecture (settle, measure and step on
transistors, about 1.8 us after the preset) would take several hours of CPU
a corner, against a budget of 25 minutes, so the two shorter runs that the
specification allows take its place.

2 Figures
---------

The figures that the bench prints are listed below with the run that makes
them.

============================  ================  =======================================================
Figure                        Run               Meaning
============================  ================  =======================================================
lock_ppm                      settling          Frequency error of a linear fit of clk_out edges over
                                                the 30 cycles before the step
settling_spur_dbc             settling          Reference spur from the phase of those edges
settled_phase_cycles          settling          Mean phase error of the logic over those cycles
period_estimate_steps         settling          The logic's T_V, 150 cycles after the step to 18.06
period_error_pct              settling          T_V against the fitted period at 903 MHz
power_mw                not read    3.905       not read
agreement_pct           not read    79.2        not read
                                                the ten cycles after the first tracking update, in
                                                percent of the settling run's peak
transistor_count_errors       transistor        Counter steps that differ from the ckv edges counted
                                                between ckr edges
transistor_first_correction   transistor        Fine-code change of the first tracking update
============================  ================  =======================================================

The bench exits with an error, so that no figure is taken, when the
transistor run shows a wrong count or a correction of the wrong sign. The
spur row of the specification needs a locked transistor run on the extracted
DCO, which this bench does not have, so ``spur_dbc`` is not printed.

3 Results
---------

The figures below are from ``signoff run signoff/kitdcsynth.toml`` in
``.ci/run`` on a clean clone (2026-12-20). The preset came from the block
fits at each corner. That run's tt and fast transistor runs had not ended
when this note was written (over 75 minutes of CPU each), so their figures
are marked "not read" and CI prints them.

======================  ==========  ==========  ==========
Figure                  tt          slow        fast
======================  ==========  ==========  ==========
Band, fine preset       19, 173     26, 125     11, 157
K_DCO (MHz per code)    0.279       0.341       0.245
TDC step (ps)           47.9        67.6        34.3
lock_ppm                17.5        126.5       1.0
settling_spur_dbc       -72.8       -55.3       -79.2
Settled phase (cycle)   0.243       0.220       0.216
period_error_pct        -0.76       -0.47       0.24
Settling run CPU (s)    1141        1077        1218
power_mw                not read    3.905       not read
agreement_pct           not read    79.2        not read
Count errors            not read    0 of 9      not read
First correction        not read    +7 codes    not read
Phase move (cycle)      not read    0.837       not read
Transistor CPU (s)      not read    4013        not read
======================  ==========  ==========  ==========

At the slow corner ``lock_ppm`` misses its 100 ppm limit. At integer FCW the
reference edge meets the same TDC taps every cycle, so the phase can wander
within one 68 ps step (0.061 cycle) unseen, and over the 0.6 us window that
allows about 110 ppm. A dither of the reference phase or a finer step at the
slow corner is the fix that the next attempt will take.

The agreement misses its 20 % limit. In ten tracking cycles the transistor
run's output phase moves 0.84 cycle at the slow corner against 0.32 cycle in
the settling run, so the transistor DCO runs about 2.5 MHz off the frequency
that the fit gave for the preset code. The fit deck stands kit inverters in
for the counter and the TDC on the DCO's taps and has its own supply
decoupling, so the DCO in the whole deck is not the one that was fitted. The
next attempt fits the DCO inside ``pll_analog`` with the real tap loads.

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
