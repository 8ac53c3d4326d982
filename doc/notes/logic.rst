.. ============================================================================
.. logic.rst      PLL logic: design, benches and failures
.. ============================================================================

PLL logic
=========

1 Design
--------

The logic closes the phase loop and brings the PLL up from reset. It is
synthesisable SystemVerilog in ``rtl/`` with the top module ``pll_logic``,
and every flop is clocked by the falling edge of ckr. The TDC word ``q``,
the count ``cnt`` and the wrap count ``wrap`` of one reference edge are
captured on a ckr fall, the phase error and the new codes are formed in the
following cycle, and the codes are registered on the next ckr fall, which
gives a loop latency of 1.5 reference cycles from the sampling edge. The
phase error follows the thesis "Time-to-Digital Converter (TDC) for WiMAX
ADPLL in State-of-The-Art 40-nm CMOS", Section 3-5, with the TDC output
normalised to the DCO period measured from the spacing of the rising and
falling edges in one TDC word (Equations 3-6 and 3-7). The modules are
listed below.

=========================  ======================================================
Module                     Function
=========================  ======================================================
``pll_logic.sv``           Top level, sample capture, trim conditions
``reset_release.sv``       Holds the core in reset for 64 ckr cycles after
                           ``rst_n`` rises
``register_block.sv``      Shadows, read port, load synchroniser, range guards,
                           active registers
``tdc_decoder.sv``         Polarity, bubble removal, newest rising and falling edge
``period_estimate.sv``     T_H and T_L, reciprocal of T_V, trims of 1/T_V and T_H
``serial_reciprocal.sv``   Restoring divider of a power of two, four quotient bits
                           a cycle
``frequency_meter.sv``     DCO cycles a reference cycle over 16 or 32 cycles
``band_search.sv``         Binary search over 32 bands, then the nearer neighbour
``gain_estimate.sv``       Period at a random code, K_DCO from two codes 64 apart
``phase_detector.sv``      Reference accumulator, variable phase, count repair,
                           alignment, near-zone error
``loop_filter.sv``         Proportional-integral filter, sigma-delta code
                           fraction, integral shift of a hand-over
``lock_detector.sv``       Lock, loss of lock, hold-off after an FCW write
``sequencer.sv``           States, lock code prediction, error flag, hand-over
=========================  ======================================================

1.1 Ports
~~~~~~~~~

The ports of ``pll_logic`` are listed below. ``RELEASE_CYCLES`` (64) is the
only parameter.

===========================================  ===  ========  ===============================================
Port                                         Dir  Width     Function
===========================================  ===  ========  ===============================================
``ckr``                                      in   1         Retimed reference, every flop on its falling edge
``rst_n``                                    in   1         Asynchronous reset, active low
``q``                                        in   40        Raw TDC word, even taps inverted
``cnt``                                      in   5         Counter value sampled on ckr
``wrap``                                     in   2         Saturating count of carries out of ``cnt[4]``
                                                            between ckr edges
``reg_clk``                                  in   1         Register clock of the host, unrelated to ckr
``reg_write``, ``reg_addr``, ``reg_wdata``   in   1, 4, 24  Register write on the rising edge of ``reg_clk``
``reg_load``                                 in   1         Every toggle copies the shadows to the active
                                                            registers
``reg_rdata``                                out  24        Register at ``reg_addr``, registered on ``reg_clk``
``band``, ``fine``                           out  5, 8      DCO band and fine codes
``lock``, ``error``                          out  1, 1      Lock flag and error flag
``phase_error``                              out  17        Phase error of the last sample, signed 5.12 cycles
===========================================  ===  ========  ===============================================

1.2 Registers
~~~~~~~~~~~~~

A host write goes to a shadow register on ``reg_clk``. ``rst_n`` reaches the
shadows through a two-flop synchroniser on ``reg_clk``, so a write is taken
from the third rising edge of ``reg_clk`` after ``rst_n`` rises. Every toggle
of ``reg_load`` passes two ckr flops and copies all shadows to the active
registers on one ckr fall. The shadow to active paths have no synchroniser,
because a shadow is read only on a toggle that the host gives after its last
write, and the flow may treat them as false paths. The register map is
listed below. Addresses 0 to 9 read back their shadow, and 10 to 12 are read
only.

====  =================  =====  ======  ================================================
Addr  Name               Width  Reset   Meaning
====  =================  =====  ======  ================================================
0     ``fcw``            21     18.0    Frequency control word, unsigned 5.16
1     ``mode``           1      0       Bit 0 set for preset mode
2     ``preset_band``    5      16      Band of preset mode
3     ``preset_fine``    8      128     Fine code of preset mode
4     ``preset_high``    14     3160    T_H of preset mode in TDC steps, unsigned 6.8
5     ``preset_low``     14     3160    T_L of preset mode in TDC steps, unsigned 6.8
6     ``kdco``           16     5872    K_DCO / fR x 2^20 (5872 is 0.28 MHz a code).
                                        Prior of the gain estimate, and the gain in use
                                        in preset mode or with the override
7     ``phase_offset``   13     1024    Lock point, signed 1.12 cycle (a quarter cycle)
8     ``preset_phase``   13     0       Centre of the first phase error of tracking,
                                        signed 1.12 cycle
9     ``kdco_override``  1      0       Bit 0 set: normal mode uses ``kdco`` in place of
                                        the estimate
10    ``status``         6      0       Bit 5 lock, bit 4 loss of lock (sticky until the
                                        next accepted load), bit 3 error, bits 2 to 0
                                        the sequencer state
11    ``status_codes``   13     0       Band in bits 12 to 8, fine code in bits 7 to 0
12    ``status_kdco``    16     0       K_DCO in use, in the format of address 6
====  =================  =====  ======  ================================================

The status words cross to ``reg_clk`` through two flops each. A multi-bit
field can be read torn while it changes, so a host reads it twice.

1.3 Loads and range guards
~~~~~~~~~~~~~~~~~~~~~~~~~~

A load starts a preset only when it turns preset mode on or changes
``preset_band``, ``preset_fine``, ``preset_high``, ``preset_low`` or
``preset_phase``. The load synchroniser is held in the core reset, so a
``reg_load`` left high through the release count is taken as one load, and
two toggles inside the release count as none. A load is refused as a whole
when one of the conditions below holds. The active registers then keep their
values, the loop runs on with them, and the error flag is set until the next
accepted load.

==================================================  ===========================================
Condition                                           Limit
==================================================  ===========================================
``fcw`` outside the output range                    943718 to 1258291 (the codes nearest 14.4
                                                    and 19.2)
``kdco`` below the least DCO gain while in use      1049 (0.05 MHz a code)
(``mode`` or ``kdco_override`` set)
==================================================  ===========================================

The fine bank's gain is at least 0.05 MHz a code at every band and corner,
so a smaller ``kdco`` in use can only raise the loop gain. The filter's
reciprocal clamps its divisor at 1024, and an override of 0 would give 5.7
times the loop gain at tt. As the prior of the gain estimate, ``kdco`` is
not checked, because it only places the first centre code.

2 Operation
-----------

2.1 Sequencer and error flag
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The states of the sequencer are listed below with the code read at address
10.

====  =======  =========================================  ================================================
Code  State    Action                                     Next
====  =======  =========================================  ================================================
0     START    First cycle after the release              SEARCH in normal mode
1     SEARCH   Band search at fine code 128               GAIN
2     GAIN     Period estimate, then the frequencies      PREDICT
               32 codes either side of the centre code
3     PREDICT  Band step and lock code from the new gain  SETTLE, GAIN once more after a band step, or
                                                          FAILED
4     SETTLE   Codes at the prediction or the preset      TRACK on the alignment sample
               until both reciprocals are current
5     TRACK    Loop closed, lock detector, hand-over      In normal mode only, SEARCH on loss of lock,
                                                          after 64 updates at a fine rail, or on an FCW
                                                          write of more than 4 x ``kdco`` (64 codes)
6     FAILED   Error flag set, codes held, no lock        SEARCH on the next accepted load
====  =======  =========================================  ================================================

A preset load goes to SETTLE from any state. Preset mode never searches, and
its FCW writes stay in tracking. A normal-mode FCW write that stays in
tracking clears lock and holds the loss-of-lock count off for 128 updates.
The cycle counts give about 9 us from ``rst_n`` to lock: the release
(1.3 us), the band search (158 cycles), the gain estimate (150 to 200
cycles, most of them in the period estimate) and the lock count.

The error flag is set in PREDICT when the band is 0 or 31 and the predicted
code lies outside 16 to 239, or when the gain estimate reads below 512 (half
the least DCO gain, a dead fine bank), and the sequencer then goes to
FAILED. It is also set on a refused load, with the state left as it is, and
in preset mode after 64 updates at a fine rail (code 0 or 255). A preset, a
return to the search and an accepted load that stays in tracking clear it.
In normal mode the rail count restarts whenever the code leaves the rail. In
preset mode it restarts only while lock is asserted, because a target out of
the preset band's reach wraps the phase error through 32 cycles and swings
the code from one rail to the other about every 50 updates.

2.2 Band search and gain estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The frequency meter sums the DCO cycles between ckr samples as ``cnt`` less
the previous ``cnt`` plus 32 x ``wrap`` (exact up to 127 cycles), adds the
change of the rising-edge delay times 1/T_V, and drops two samples after it
starts. The band search keeps each of the five band bits whose band runs at
or below the FCW over 16 cycles at fine code 128, then measures the two
bracketing bands over 32 cycles, keeps the nearer and takes their
difference as the band step. These use the period of the last calibration
or the reset period, whose error d moves a 32-cycle frequency by at most
d/32 cycle.

The centre code is 128 plus the FCW's offset from the band over the prior
gain, held within 32 to 223. The gain estimate measures T_H and T_L while
the fine code jumps at random (7-bit LFSR) between 32 codes below and above
the centre, so that the reference edge walks over the DCO phase at any FCW
lattice. A sample showing both edges is a high time when the falling edge is
the newer and a low time otherwise, each averaged over 32 samples or cut off
after 192 cycles. The two codes' frequencies are then measured over 32
cycles, and ``kdco`` is their difference in 7.16 over 4. In these windows
the meter sums the FCW less the phase detector's repaired step. The lock
code is the centre code plus the FCW's offset from the two frequencies'
mean, in codes of the new gain. The band step in codes is the measured step
times fR/K_DCO, scaled by f^2 / (f_low f_high) with 1/f taken as 1/18,
because both banks are capacitors and the next band's gain is higher by the
square of the frequency ratio. A predicted code outside 32 to 223 steps the
band once toward it and reruns the gain estimate.

2.3 Phase detector and loop filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The TDC level at tap k is ``q[k]`` inverted on even taps, and a three-tap
majority removes single-bit bubbles. The newest rising and falling edges
give delays in unsigned 7.8 steps with half a step added. With no rising
edge in the chain, the rising delay is the falling delay plus the decoder's
T_H. ckr samples the counter on the third ckv fall after fref, which leaves
two rising edges after fref when ckv was high at fref and three when low, so
the variable phase at the reference edge is ``cnt - (falling_newer ? 3 : 2)``
plus dt_r / T_V. The phase error is R_R less this phase, modulo 32 cycles. A
step from the previous phase error of more than half a cycle and less than
one and a half is a count error and is repaired by one cycle. Larger steps
and the first real sample after reset stand as they are.

At the alignment sample R_R moves by whole cycles only, so that the phase
error starts within half a cycle of ``phase_offset`` + ``preset_phase`` and
R_R's fraction keeps the lock point a quarter cycle from the DCO's rising
edge at an integer FCW, also in preset mode. While the FCW fraction lies
within 1/64 of an integer, a reading within one TDC step (plus 2 LSB) of
``phase_offset`` is passed to the filter as 1/16 of a step with its own
sign. The filter is given below, with e the error, alpha = 9765/2^16 and
rho = 41104/2^24.

.. code-block:: text

   I[n]    = I[n-1] + h[n-1] + rho * fR/K_DCO * e[n]   limited to +-256 codes
   y[n]    = alpha * fR/K_DCO * e[n] + I[n] + r[n-1]
   code[n] = base + floor(y[n]) + h[n]                limited to 0 and 255
   r[n]    = y[n] - floor(y[n])                       first-order sigma-delta

fR/K_DCO is 2^32/kdco from a second divider (six cycles, divisor at least
1024). The base is the code that the filter starts from, the preset code or
the predicted lock code. h[n] is the shift in codes of a band hand-over on
that update and zero on every other, and for the 31 updates after a
hand-over alpha is three times and rho 32 times the value above (Section
2.5). The integral is held for the first 16 updates after each filter start
(a preset, or the end of PREDICT), so that the proportional path alone pulls
in the start error.

2.4 Lock detector
~~~~~~~~~~~~~~~~~

Lock is asserted once 32 consecutive updates have read the phase error
within a quarter cycle of ``phase_offset``, on the next such update. Eight
consecutive updates beyond half a cycle clear lock and set the loss-of-lock
pulse and its sticky status bit, except in the 128 updates after an FCW
write that stays in tracking. Lock is also cleared on a preset, a return to
the search, the alignment sample and such a write.

2.5 Trims and band hand-over
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 1/T_V off by d the phase error carries -d times the rise delay, so its
step from one sample to the next correlates with the rise delay's step. In
tracking at a fractional FCW, 1/T_V moves by 2^-8 of the product of the two
steps on each update (20.8 fixed point), leaving out steps over a quarter
cycle. The decoder's T_H, which places a rising edge past the chain, is
trimmed by a quarter of the phase error on those samples alone. Both trims
stop at an integer FCW and at fractions within 1/64 of k/m for m up to 8
(14.4, 18.5 and 19.2, for example), where the few sampled phases bias them.

In tracking in normal mode, when the filter's code exceeds 239 the band
moves up by one and the fine code and the filter's integral move down by
the band step in the same update, and below 16 the reverse. The integral
then holds only the drift since the last hand-over, so its limit of 256
codes does not bound the drift that the loop follows. The band step in
codes is measured at calibration and moves with temperature (about 8 % at
slow between -40 and 125 C), so a hand-over can land 3 to 7 MHz off. For
the 31 updates after a hand-over the filter runs with alpha x3 and rho x32,
which takes that error into the integral while the phase error stays
within half a cycle of the lock point.

Drift after lock does not restart the search in the cases of Section 4.1:
the DCO's drift from either end of -40 to 125 C to the other over 200 us at
the tt, slow and fast fits (FCW 18.33, and 19.2 at slow), the drift from
-40 C and 1.26 V to 125 C and 1.14 V at tt, and 5 % supply ramps. Faster
drift, and the TDC step's own drift with temperature, are not covered by
these cases (Section 5).

3 Benches
---------

Every bench in ``tb/`` runs in Icarus. ``tb/run_benches.py`` is the
``logic`` bench of ``signoff/kitdcsynth.toml`` (rows ``logic_bench``,
``logic_reset`` and ``logic_drift``). It runs every case, prints each failed
check and prints ``failures = N``, which counts failed checks, incomplete
runs and cold starts whose lock does not hold, ``unknown_outputs = N`` from
``reset_bench``, and ``drift_losses = N``, the drift cases that lost lock or
went back to the band search (a drift case with no result line counts as
one). Each cold start of ``model_bench`` prints every change of
``lock`` and runs on to 6 us past the first rise, and ``measure/lock_hold.py``
(which also gates the model bench's ``lock_us``) requires lock to stay high
from its first rise to the end, at least 5 us later. ``tests/test_logic.py``
runs each case as one test. The benches with a front end share
``logic_harness.sv``. ``make integer-spurs`` runs ``tb/integer_spurs.py``
on ``integer_spur_bench.sv`` outside CI, and the closed-loop bench note
gives its tones (Section 3.4). The benches of ``tb/run_benches.py`` are
listed below.

==================  ========================================================
Bench               Checks
==================  ========================================================
``model_bench``     At tt, slow and fast around the fitted front end: cold
                    starts and their hold, band ends, FCW writes, supply
                    ramps, temperature drift after lock, 20 MHz reference,
                    dead fine bank, preset period, tone at FCW 18.0. At tt
                    the guards, and a preset-mode rail that must set the
                    error flag 64 to 200 cycles after the code reaches it
``loop_bench``      Five runs with linear DCO models (26, 45, 67.6 and
                    80 ps): preset start with a 0.3-cycle error, frequency
                    over tracking cycles 30 to 60, settled true phase error
                    (Section 3.2) within 0.05 cycle, step to FCW + 0.06
                    (- 0.06 from 19.2), trim of 1/T_V
``period_bench``    Period held at a preset for 2000 samples at FCW 18.0,
                    then trimmed to within 1 % at FCW 18.06 from a preset
                    2.5 % low
``decoder_bench``   Rising delay against the true delay at 26 ps, 720 MHz,
                    55 % duty, also with the rising edge past tap 40
``count_bench``     Count errors of one at the retimer decision point, open
                    and closed loop
``filter_bench``    Near-zone errors, integral hold, sigma-delta mean code
``register_bench``  FCW loads and reset releases at 40 phases of
                    ``reg_clk`` against ckr, read-back, and the range guards
                    at both ends of each range, with ``kdco`` in use or as
                    the prior
``reset_bench``     Codes 16 and 128, lock and error low through reset,
                    release after 64 cycles, no unknown output with unknown
                    inputs
==================  ========================================================

3.1 Front-end model and fits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``front_end_model.sv`` integrates the DCO phase in real time. With a fit
loaded, the frequency at band b and fine code c is f_b + s (K x + K2 x^2)
with x = c - 128 and s = (f_b / f_fit)^2, times 1 + P (vdd - vdd_nominal).
The TDC samples 40 taps one step apart, with the step times
1 + S (vdd - vdd_nominal). The counter, the wrap count and ckr follow the
third ckv fall after each reference edge, as the retimer cell does.

``tb/front_end_fits.svh`` holds the fits at tt, slow and fast (band
frequencies, K, K2, duty, TDC step, P, S and retimer delay). Its generator
``tb/front_end_fits.py`` runs ``model/fit.py`` on the cells at each corner,
the DCO at fine code 128 at bands 0, 4, ..., 28 and 31 (a quadratic in the
period fills in the other bands within 0.63 %), and the DCO and TDC at 95 %
of the corner's supply. The file was generated on commit b00a202 (about 14
minutes of CPU) from the PDK lines of a deck that ``signoff sim`` wrote for
each corner, by the commands below.

.. code-block:: text

   for corner in tt slow fast; do
     signoff sim signoff/kitdcsynth.toml ref_buffer --corner $corner
     cp build/signoff/kitdcsynth.sim.ref_buffer/spec/ref_buffer/$corner/run.sp /tmp/$corner.sp
   done
   python3 tb/front_end_fits.py --deck /tmp/tt.sp --deck /tmp/slow.sp --deck /tmp/fast.sp

The drift cases start from reset at one end of the temperature range, lock,
and then move the DCO's period linearly to the other end over 200 us (10 000
reference cycles), and run 500 cycles more. They must stay in tracking with
lock held and no loss of lock, make at least one hand-over with every band
move the same way, keep the reading within 0.5 cycle of the lock point from
the end of the lock check to the end of the run, and end within 100 ppm.
The cases are listed below.

=======================  ======  =====  ===================================
Case                     Fit     FCW    Drift of the DCO
=======================  ======  =====  ===================================
``model_warm_CORNER``    each    18.33  -40 C to 125 C
``model_cool_CORNER``    each    18.33  125 C to -40 C
``model_warm_top_slow``  slow    19.2   -40 C to 125 C
``model_cool_top_slow``  slow    19.2   125 C to -40 C
``model_warm_sag_tt``    tt      18.33  -40 C and 1.26 V to 125 C and 1.14 V
=======================  ======  =====  ===================================

The drift multiplies the fitted frequency by a ratio at each band and fine
code, interpolated in code between codes 0, 128 and 255 and taken linearly
in period from the start condition to the end one.
``tb/front_end_drift.svh`` holds the ratios, each the drawn DCO's frequency
at the condition over its frequency at the fit's own temperature and supply,
at the corner's process and passives. Its generator
``tb/front_end_drift.py`` runs ``model/fit.py``'s oscillator deck (the
extracted DCO with the bias cell, the kit's code drivers and its next
stages) at every band and the three codes under each condition, 864 runs
that took 7108 s of ngspice CPU on seven workers. Over the bands and codes
the ratios span 1.019 to 1.025 at -40 C and 0.930 to 0.939 at 125 C at tt,
1.080 to 1.091 at -40 C at slow, 0.898 to 0.910 at 125 C at fast, and 1.084
to 1.095 at -40 C and 1.26 V and 0.864 to 0.869 at 125 C and 1.14 V at tt.
The file was generated from the cells of commit 768b103 (the cells and the
drawn DCO are unchanged at commit 948bdae) by the command below, with the
decks of Section 3.1. ``make drift-fits`` runs the same from its own decks.

.. code-block:: text

   python3 tb/front_end_drift.py --deck /tmp/tt.sp --deck /tmp/slow.sp --deck /tmp/fast.sp --jobs 7

3.2 True phase error
~~~~~~~~~~~~~~~~~~~~

The logic's reading moves in TDC steps (0.061 cycle at the slow fit), so the
loop bench judges the true phase error, R_R less the model's DCO phase at
the reference edge (the reading plus the miss of the detector's variable
phase against the model's, to the nearest whole cycle). A reading of 0.25
places the rising edge 0.75 T_V before the reference edge, T_V being the
period in use, so the target is 1 - 0.75 T_V / T_true. It is 0.25 within
0.003 cycle wherever the period is right, and 0.318 in ``loop_fast_900`` at
FCW 18.0, whose preset period is 9 % short and is not trimmed there.

4 Results
---------

4.1 Logic benches
~~~~~~~~~~~~~~~~~

The figures below are the check lines of the 58 runs of
``tb/run_benches.py`` on commit 948bdae, as its ``run_bench`` collects them
(93.8 s of CPU). No check failed, every run was complete, each of the nine
cold starts held lock to the end of its run, and no drift case lost lock
(``drift_losses = 0``). The rows ``logic_bench``, ``logic_reset`` and
``logic_drift`` are in the README's results table. Lock times run from
the rise of ``rst_n``, or from the FCW write, to ``lock``.

=================================  ==================================================
Case                               Result (tt, slow, fast)
=================================  ==================================================
Cold start, FCW 14.4               Lock 8.67, 8.71, 8.85 us. kdco +1.04, +2.12,
                                   +0.91 % against the model at the lock code
                                   (limit 3 %). T_V -0.28, -0.50, -0.55 % (limit 1 %)
Cold start, FCW 18.0               Lock 8.67, 8.61, 8.61 us. kdco -0.49, -0.68,
                                   -0.08 %. T_V -0.14, +0.44, +0.17 %
Cold start, FCW 19.2               Lock 8.67, 8.79, 8.91 us. kdco -0.51, +0.14,
                                   -0.22 %. T_V -0.13, +0.86, -0.19 %
Band ends (codes 8 and 247)        Every target locked in the neighbouring band inside
                                   codes 16 to 239 (18/139 and 20/121 at tt, 25/169
                                   and 27/95 at slow, 10/114 and 12/148 at fast),
                                   within 8.67 us of reset and 7.85 us of the write
FCW 18.0 to 18.2 in lock           Stays in tracking, no loss of lock, lock 400 cycles
                                   later, 1.08, 1.41, 4.56 ppm
FCW 14.4 to 19.2 in lock           Band search rerun, lock 7.62, 7.68, 7.42 us after
                                   the write
Supply 5 % down over 200 us        One hand-over upward (lock code moved 247.5, 221.5,
                                   208.5 codes). Phase error within 0.091, 0.108,
                                   0.068 cycle of 0.25, no loss of lock. T_V +0.10,
                                   +0.76, +0.30 % 1500 cycles after the ramp
Supply 5 % up over 200 us          One hand-over downward (tt and slow). Phase error
                                   within 0.130 and 0.115 cycle of 0.25, no loss of
                                   lock. T_V -0.12 and -0.12 %
-40 to 125 C over 200 us after     Lock at -40 C 8.73, 8.83, 8.83 us. Hand-overs
lock, FCW 18.33                    19 to 21, 25 to 26, 11 to 14. Phase error within
                                   0.174, 0.221, 0.147 cycle of 0.25, no loss of
                                   lock, -2.85, -0.07, +0.21 ppm at the end
125 to -40 C over 200 us after     Lock at 125 C 8.69, 8.81, 8.77 us. Hand-overs 21
lock, FCW 18.33                    to 19, 26 to 25, 15 to 12. Phase error within
                                   0.299, 0.390, 0.261 cycle, no loss of lock,
                                   +0.64, -0.42, -0.48 ppm
Both drifts at FCW 19.2 (slow)     Hand-overs 26 to 27 and 27 to 26. Phase error
                                   within 0.447 (warming) and 0.328 cycle, no loss
                                   of lock, -2.38 and +0.21 ppm
-40 C 1.26 V to 125 C 1.14 V (tt)  Six hand-overs, 17 to 23. Phase error within
                                   0.212 cycle, no loss of lock, +0.36 ppm
20 MHz reference, dead fine bank   Error flag, no lock (band 0 and FAILED, kdco 0)
Preset at FCW 19.2, 1000 cycles    T_V +0.01, +0.02, -0.01 %
Tone at FCW 18.0                   -51.9 dBc at 12.30 MHz, -52.7 dBc at 2.15 MHz,
                                   -48.3 dBc at 9.38 MHz (limit -40 dBc)
FCW 24.0 at power-up, 14.39        Both refused with the error flag set. Lock at FCW
in lock (tt)                       18.0 after 8.67 us, 18.08 ppm, no loss of lock
``kdco`` override 0 in lock (tt)   Refused with the error flag set, ``kdco`` in use
                                   stays at the estimate (5790), lock held 400 cycles
FCW 19.0 from a preset at 18.0     Fine code at 255 and 0 by turns, error flag set
(tt)                               72.9 cycles after the code first reached 255
``loop_bench``, settled            True phase error within 0.022, 0.007, 0.006 (of
                                   0.318), 0.010 and 0.024 cycle of the target (45,
                                   26 at 14.4, 26 at 18.0, 80 and 67.6 ps). Readings
                                   within 0.040, 0.013, 0.016, 0.044, 0.050 of 0.25
``loop_bench``, after the step     True phase error within 0.011, 0.009, 0.006, 0.012
                                   and 0.025 cycle, settled after 126, 100, 158, 123
                                   and 119 samples (limit 500)
``period_bench`` at FCW 18.06      -0.10 % after 1000 samples, -0.48 to 0.00 % over
                                   samples 500 to 1000 (limit 1 %)
``count_bench``                    Open loop 24 of 320 samples with a count error,
                                   phi_E within 0.025 cycle of the truth. Closed loop
                                   20 forced errors, fine code moved at most one code
``register_bench``                 FCW 943717, 1258292 and 24.0 refused, 943718 and
                                   1258291 taken. ``kdco`` 0 and 1048 refused in use,
                                   1049 taken, 0 taken as the prior. Each refusal kept
                                   the active registers and set the error flag
=================================  ==================================================

The slow cold starts have the least margin, with kdco 2.12 % high at FCW
14.4 against 3 % and T_V 0.86 % high at FCW 19.2 against 1 %.

4.2 Lint and synthesis
~~~~~~~~~~~~~~~~~~~~~~

At commit ae543ee the RTL passes ``verilator --lint-only -Wall --top-module
pll_logic rtl/*.sv`` with two lint-offs, for bits 23 to 21 of ``reg_wdata``
and for the unused low bits of the gain difference.

4.3 Planted faults
~~~~~~~~~~~~~~~~~~

Two planted faults concern the logic (planted faults note, Section 1).
``logic_handover_sign`` gives the hand-over's fine-code shift the wrong
sign, and sign-off's ``[[fault]]`` entry requires it to fail the row
``logic_bench``. On a copy of commit ae543ee with the patch, ``python3
tb/run_benches.py`` printed ``failures = 15`` (70.9 s of CPU). Each of the
five supply ramp cases made 10 to 12 hand-overs, lost lock once and let the
phase error run about 16 cycles from the lock point. On a copy of commit
948bdae with the patch, the 58 runs, as ``run_bench`` collects them, gave
51 failed checks: three in each supply ramp case and four in each of the
nine drift cases, every one of which lost lock and went back to the search.

``loop_integral_sign`` makes the filter subtract the integral increment,
and ``tests/test_lock_hold.py`` requires the tt cold start at FCW 18.0 on
the patched copy to assert lock and fail the hold judgement. On a copy of
commit ae543ee with the patch, all nine cold starts of ``model_bench``
asserted lock at the times of Section 4.1 and lost it 2.5 to 4.1 us later,
so a lock time alone does not tell the fault from the design.

5 Open items
------------

The items of ``signoff/pending`` that bear on the logic, and one known
limit of its benches, are listed below.

* ``logic_setup``, ``logic_hold`` and ``logic_route``. The OpenROAD flow
  script and its bench are not built, so no timing, slack or routed layout
  exists.
* ``logic_register_metastability``. The register bench is a zero-delay run,
  so the synchronisers are checked for protocol at 40 phases but not for
  metastability.
* ``logic_rail_count_wrap``. In tracking in normal mode the return to the
  search after 64 consecutive updates at a rail cannot fire for a target out
  of the band's reach, since the code swings from rail to rail as in preset
  mode (Section 2.1). No bench case covers it.
* ``logic_trim_small_lattice``. Where the trims stop (Section 2.5), a drift
  of the TDC step after calibration is not followed and changes the loop
  gain.
* ``spur_window``. The spur row's window lies within the 16 updates of
  integral hold after a preset (Section 2.3).
* ``logic_drift_coverage``. The drift cases move the DCO alone. The TDC
  step keeps its fit, although it too drifts with temperature, and at FCW
  18.33, which lies within 1/64 of 1/3, the trims stop, so that drift would
  change the loop gain as in ``logic_trim_small_lattice``. No case drifts
  faster than 200 us from end to end of the range.
* ``tb/front_end_fits.svh`` dates from commit b00a202 and has not been
  regenerated, so the drift ratios of the drawn DCO (Section 3.1) scale
  fits of an earlier schematic. Its TDC step of 47.9 ps at tt predates the chain coupling
  (TDC note, Section 3.1), and its DCO and retimer fits predate the drawn
  DCO and the third retimer flop. The model's ckr follows the third ckv
  fall by construction (commit 6496ede).

6 Failures and fixes
--------------------

Each entry gives a failure met in design, its cause and its fix. The runs
that showed the failures were made while each fix was written, and their
logs are not in the repository.

Count repair kept a stale offset
   The repair compared the first sample with an error of zero. It starts
   from the first real sample and acts on steps of 0.5 to 1.5 cycles
   (first-cut logic, commit 2a194bd).

Bench DCO stuck at its band frequency
   Icarus 13 read ``$isunknown`` of a concatenation as unknown. The bench
   tests the reduction XOR against ``1'bx`` (commit 2a194bd).

Limit cycle at an integer FCW
   A half-step near-zone error gave -39.7 dBc (tt) and -37.7 dBc (slow) on
   commit d3d78e4 (scratch tone case, log not kept). The error is 1/16 of a
   step, passed on by the sigma-delta code (commit ff40f50).

Period estimate biased in lock
   Averaging T_H and T_L on a fixed lattice in tracking read -1.33 % in
   ``period_bench`` (commit d3d78e4). The period is measured in the gain
   estimate only, and tracking trims 1/T_V (commit ff40f50).

Period at a fixed code biased by the lattice
   At a held code FCW 19.2 swept the phase slowly and T_V read +5.15 %. The
   code jumps at random between two codes (commit ff40f50).

Trim biased at a small lattice
   Trimming at every fraction read T_V +3.22 % at FCW 19.2 and -2.28 % at
   14.4. The trims stop near k/m for m up to 8 (commit ff40f50).

Trim stalled on a wrong preset high time
   Edges past the chain used a preset T_H 9 % short, and the 1/T_V trim
   stalled 5 % low. The decoder's T_H is trimmed (commit fbbee98).

Code conversion read a stale gain
   Icarus kept the prior gain of a module-level read. The gain is an
   argument (commit b00a202).

Hand-over landed off the lock code
   The next band's higher gain put the hand-over 13 codes off at slow. The
   step is scaled by f^2 / (f_low f_high) (commit fbbee98).

Gain estimate moved by count errors
   A count one cycle apart from the TDC's edge order moved K_DCO by up to a
   quarter. The windows sum the repaired phase step (commit 52f9eb7).

Rail count cleared by the phase wrap
   In preset mode the code swings from rail to rail, so a consecutive count
   never reached 64. It restarts only while lock is asserted (commit
   6a6f900).

Loop bench judged the quantised reading
   ``loop_slow_900`` missed 0.05 cycle on the reading while the DCO held
   0.028 cycle. The bench judges the true phase error (commit 3127233).

Bench cases corrected
   At FCW 18.0 the 20 MHz case locked correctly in band 1 at slow, so it
   runs at FCW 14.4 (commit d65d24d). Writes right after ``rst_n`` were lost
   behind the reset synchroniser, so the host waits three ``reg_clk`` edges
   (commit b00a202). A supply ramp over 40 us left the type-II lag of
   0.3 cycle, so the ramps last 200 us (commit b00a202). Icarus 13 left the
   lock watch blind behind a ``fork``, so the waits are tasks and one
   process watches ``lock`` (commit 6a6f900).

Lock lost when the die warmed after lock
   The integral was limited to 256 codes and a hand-over moved the filter's
   base, so the integral kept all the drift since lock and capped it at about
   7 % at tt. On the RTL of commit 768b103 seven of the nine drift cases
   lost lock and went back to the search. A hand-over now moves the integral
   (commit 948bdae).

Hand-over kick after a temperature drift
   With the integral moved, the three slow drift cases still lost lock, and
   tt from 125 to -40 C read 0.524 cycle. The band step in codes, measured
   at calibration, was 3 to 7 MHz off after the drift, and alpha alone held
   the phase about 0.86 cycle away for 7.2 MHz. Alpha x2 and rho x16 for 31
   updates after a hand-over read 0.5115 cycle at slow and FCW 19.2, and rho
   x32 read 0.4919. Alpha x3 and rho x32 read 0.4465 (commit 948bdae).
