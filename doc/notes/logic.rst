.. ============================================================================
.. logic.rst      PLL logic: design, registers, benches and failures
.. ============================================================================

PLL logic
=========

1 Design
--------

The logic closes the phase loop of the PLL and brings it up from reset. It is
synthesisable SystemVerilog in ``rtl/`` with the top module ``pll_logic``,
and every flop is clocked by the falling edge of ckr. The TDC word ``q``, the
count ``cnt`` and the wrap count ``wrap`` of one reference edge are captured
on a ckr fall, the phase error and the new codes are formed during the
following cycle, and the codes are registered on the next ckr fall, which
gives a loop latency of 1.5 reference cycles from the sampling edge.

The phase error follows the thesis "Time-to-Digital Converter (TDC) for WiMAX
ADPLL in State-of-The-Art 40-nm CMOS", Section 3-5. The TDC output is
normalised to the DCO period, which is measured from the spacing of the
rising and falling edges in one TDC word (Equations 3-6 and 3-7).

After reset the sequencer searches the band, estimates the DCO gain and the
period, predicts the lock code and starts tracking. Lock is flagged after 32
cycles within a quarter cycle of the lock point. The parts and their files
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 24 54

   * - Part
     - File
     - Function
   * - Top level
     - ``pll_logic.sv``
     - Sample capture, trim conditions, phase error output
   * - Reset release
     - ``reset_release.sv``
     - Holds the core in reset for 64 ckr cycles after ``rst_n`` rises
   * - Register block
     - ``register_block.sv``
     - Reset synchroniser and shadows on ``reg_clk``, read port, load
       strobe synchroniser, range guards of a load, active registers
   * - TDC decoder
     - ``tdc_decoder.sv``
     - Polarity, bubble removal, newest rising and falling edge
   * - Period estimate
     - ``period_estimate.sv``
     - Averages of T_H and T_L, reciprocal of T_V, LMS trim of 1/T_V and of
       the decoder's T_H
   * - Serial divider
     - ``serial_reciprocal.sv``
     - Restoring division of a power of two, four quotient bits a cycle
   * - Frequency meter
     - ``frequency_meter.sv``
     - DCO cycles a reference cycle from count, wrap count and TDC, over 16
       or 32 cycles
   * - Band search
     - ``band_search.sv``
     - Binary search over 32 bands, then the nearer of two neighbours
   * - Gain estimate
     - ``gain_estimate.sv``
     - Period at a random code, K_DCO from two codes 64 apart
   * - Phase detector
     - ``phase_detector.sv``
     - Reference accumulator, variable phase, count repair, alignment,
       near-zone error at a still FCW fraction
   * - Loop filter
     - ``loop_filter.sv``
     - Proportional-integral filter in fine codes, gains from K_DCO,
       sigma-delta on the code fraction, base shift of a band hand-over
   * - Lock detector
     - ``lock_detector.sv``
     - Lock, loss of lock with a sticky flag, hold-off after an FCW write
   * - Sequencer
     - ``sequencer.sv``
     - States, lock code prediction, error flag, band hand-over, codes

2 Ports
-------

The ports of ``pll_logic`` are listed below. ``RELEASE_CYCLES`` (64) is the
only parameter.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Port
     - Direction
     - Width
     - Function
   * - ``ckr``
     - in
     - 1
     - Retimed reference, every flop on its falling edge
   * - ``rst_n``
     - in
     - 1
     - Asynchronous reset, low active
   * - ``q``
     - in
     - 40
     - Raw TDC word, even taps inverted
   * - ``cnt``
     - in
     - 5
     - Counter value sampled on ckr
   * - ``wrap``
     - in
     - 2
     - Saturating count of carries out of ``cnt[4]`` between ckr edges
   * - ``reg_clk``
     - in
     - 1
     - Register clock of the host, unrelated to ckr
   * - ``reg_write``, ``reg_addr``, ``reg_wdata``
     - in
     - 1, 4, 24
     - Register write on the rising edge of ``reg_clk``
   * - ``reg_load``
     - in
     - 1
     - Every toggle copies the shadows to the active registers
   * - ``reg_rdata``
     - out
     - 24
     - Register at ``reg_addr``, registered on ``reg_clk``
   * - ``band``, ``fine``
     - out
     - 5, 8
     - DCO band and fine codes
   * - ``lock``, ``error``
     - out
     - 1, 1
     - Lock flag and error flag
   * - ``phase_error``
     - out
     - 17
     - Phase error of the last sample, signed 5.12 cycles

3 Registers
-----------

A host write on ``reg_clk`` goes to a shadow register. ``rst_n`` reaches the
shadows through a two-flop synchroniser on ``reg_clk``, so a write is taken
from the third rising edge of ``reg_clk`` after ``rst_n`` rises. Every toggle
of ``reg_load`` is synchronised through two ckr flops and copies all shadows
to the active registers on one ckr fall. The register map is listed below.
Addresses 0 to 9 read back their shadow, and 10 to 12 are read only.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 16 52

   * - Address
     - Name
     - Width
     - Reset
     - Meaning
   * - 0
     - ``fcw``
     - 21
     - 18.0
     - Frequency control word, unsigned 5.16
   * - 1
     - ``mode``
     - 1
     - 0
     - Bit 0 set for preset mode
   * - 2
     - ``preset_band``
     - 5
     - 16
     - Band of preset mode
   * - 3
     - ``preset_fine``
     - 8
     - 128
     - Fine code of preset mode
   * - 4
     - ``preset_high``
     - 14
     - 3160
     - T_H of preset mode in TDC steps, unsigned 6.8
   * - 5
     - ``preset_low``
     - 14
     - 3160
     - T_L of preset mode in TDC steps, unsigned 6.8
   * - 6
     - ``kdco``
     - 16
     - 5872
     - K_DCO / fR x 2^20 (5872 is 0.28 MHz a code). The prior of the gain
       estimate, and the gain in use in preset mode or with the override
   * - 7
     - ``phase_offset``
     - 13
     - 1024
     - Lock point, signed 1.12 cycle (a quarter cycle)
   * - 8
     - ``preset_phase``
     - 13
     - 0
     - Centre of the first phase error of tracking, signed 1.12 cycle
   * - 9
     - ``kdco_override``
     - 1
     - 0
     - Bit 0 set: normal mode uses ``kdco`` in place of the estimate
   * - 10
     - ``status``
     - 6
     - 0
     - Bit 5 lock, bit 4 loss of lock (sticky until the next load), bit 3
       error, bits 2 to 0 the sequencer state
   * - 11
     - ``status_codes``
     - 13
     - 0
     - Band in bits 12 to 8, fine code in bits 7 to 0
   * - 12
     - ``status_kdco``
     - 16
     - 0
     - K_DCO in use, in the format of address 6

The status words cross to ``reg_clk`` through two flops each, and a
multi-bit field can be read torn while it changes, so a host reads it twice.

A load starts a preset only when it turns preset mode on or changes
``preset_band``, ``preset_fine``, ``preset_high``, ``preset_low`` or
``preset_phase``. The load synchroniser is held in the core reset, so a
``reg_load`` left high through the release count is taken as one load, and
two toggles inside the release count are taken as none.

A load is refused as a whole when one of the conditions below holds. The
active registers then keep their values, the loop runs on with them, and
the error flag is set until the next accepted load.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Limit
   * - ``fcw`` outside the output range
     - 943718 to 1258291 (the codes nearest 14.4 and 19.2)
   * - ``kdco`` below the least DCO gain while it is in use (``mode`` or
       ``kdco_override`` set)
     - 1049 (0.05 MHz a code)

The fine bank's gain is at least 0.05 MHz a code at every band and corner,
so a smaller ``kdco`` can only raise the loop gain. An override of 0 was
clamped to 1024 by the filter's reciprocal, which gave 5.7 times the loop
gain at tt. As the prior of the gain estimate in normal mode, ``kdco`` is
not checked, because it only places the first centre code.

4 Operation
-----------

4.1 Sequencer
~~~~~~~~~~~~~

The states of the sequencer are listed below with the code read at address
10.

.. list-table::
   :header-rows: 1
   :widths: 7 12 45 36

   * - Code
     - State
     - Action
     - Next
   * - 0
     - START
     - First cycle after the release
     - SEARCH in normal mode
   * - 1
     - SEARCH
     - Band search at fine code 128
     - GAIN
   * - 2
     - GAIN
     - Period estimate, then the frequencies 32 codes either side of the
       predicted code
     - PREDICT
   * - 3
     - PREDICT
     - Lock code and band step from the new gain
     - SETTLE, GAIN once more after a band step, or FAILED
   * - 4
     - SETTLE
     - Codes at the prediction or the preset, until both reciprocals are
       current
     - TRACK on the alignment sample
   * - 5
     - TRACK
     - Loop closed, lock detector running, band hand-over
     - SEARCH on loss of lock, after 64 updates at a fine rail (normal mode
       only), or on an FCW write of more than 4 x ``kdco`` (64 codes)
   * - 6
     - FAILED
     - Error flag set, codes held, lock never asserted
     - SEARCH on the next load

A preset load goes to SETTLE from any state. Preset mode never searches, and
its FCW writes always stay in tracking. A normal-mode FCW write that stays in
tracking clears lock and holds the loss-of-lock count off for 128 updates.
The sequencer's cycle counts give about 9 us from ``rst_n`` to lock: the
release (1.3 us), the band search (158 cycles), the gain estimate (150 to
200 cycles, most of them in the period estimate) and the lock count after
the pull-in.

4.2 Error flag
~~~~~~~~~~~~~~

The error flag is set in the cases below.

* After the gain estimate, when the band is 0 or 31 and the predicted code
  lies outside 16 to 239, or when the estimate reads below 512 (half the
  least DCO gain, a dead fine bank). The sequencer goes to FAILED, holds its
  codes and never asserts lock.
* On a refused load (section 3). The state is left as it was.
* In preset mode, after 64 updates at a fine rail (code 0 or 255) since
  lock was last asserted.

A preset, a return to the band search and any accepted load that stays in
tracking clear it. In normal mode the rail count restarts whenever the code
leaves the rail, and 64 consecutive updates at a rail return the sequencer
to the band search. In preset mode the count restarts only while lock is
asserted, because a target out of the preset band's reach wraps the phase
error through 32 cycles and swings the code from one rail to the other about
every 50 updates (FCW 19.0 from a preset at 18.0, tt fit), so it never
stays 64 updates at one rail.

4.3 Band search
~~~~~~~~~~~~~~~

The frequency meter sums the DCO cycles between two ckr samples as ``cnt``
minus the previous ``cnt`` plus 32 x ``wrap``, which is exact for up to 127
cycles, and adds the change of the rising-edge delay times 1/T_V. It drops
two samples after a code change. A binary search over the five band bits
keeps each bit whose band runs at or below the FCW, measured over 16 cycles.
The two bands that bracket the FCW are then measured over 32 cycles, the
nearer one is kept, and their difference is kept as the band step. These
refined frequencies use the period of the last calibration, or the reset
period. An error d in it moves a 32-cycle frequency by at most d/32 cycle.

4.4 Gain and period estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The predicted code is 128 plus the offset of the FCW from the band's
frequency, divided by the prior gain (register 6). The gain estimate first
measures T_H and T_L while the fine code jumps at random between 32 codes
below and 32 codes above the prediction on every cycle (a 7-bit LFSR). The
reference edge then walks over the DCO phase whatever the lattice of the
FCW, and the mean of the two periods is the period at the prediction. A
sample that shows both edges gives a high time when the falling edge is the
newer, and a low time otherwise, and each is averaged over 32 samples (or
kept after 192 cycles). The frequencies at the two codes are then measured
over 32 cycles each, and kdco is their difference in 7.16 divided by 4.

When the filter's reciprocal holds the new gain, the lock code is predicted
as the centre code plus the offset of the FCW from the mean of the two
frequencies, in codes. The band step in codes is the measured step times
fR/K_DCO, scaled by f^2 / (f_low f_high) with 1/f taken as 1/18, because the
fine and band banks are capacitors and the next band's gain is higher by the
square of the frequency ratio.

4.5 Phase detector and loop filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The TDC level at tap k is ``q[k]`` inverted on even taps, and a three-tap
majority removes single-bit bubbles. The newest rising and falling edges give
delays in unsigned 7.8 steps with half a step added. When no rising edge lies
in the chain, the rising delay is the falling delay plus T_H. The variable
phase at the reference edge is ``cnt`` - 1 or ``cnt`` - 2 (two when the
falling edge is the newer) plus dt_r / T_V. The phase error is R_R minus
this phase, modulo 32 cycles. A step between half a cycle and one and a half
cycles from the previous phase error is taken as a count error and repaired
by one cycle.

At the alignment sample R_R moves by whole cycles only, so that the phase
error starts within half a cycle of ``phase_offset`` + ``preset_phase``.
R_R's fraction then keeps the lock point a quarter cycle from the DCO's
rising edge at an integer FCW, also in preset mode.

While the FCW fraction lies within 1/64 of an integer, a reading within one
TDC step (plus 2 LSB) of ``phase_offset`` is passed to the filter as 1/16 of
a step with its own sign, and readings further out pass unchanged. The
filter is listed below, with e the error, alpha = 9765/2^16 and rho =
41104/2^24.

.. code-block:: text

   I[n]    = I[n-1] + rho * fR/K_DCO * e[n]        limited to +-256 codes
   y[n]    = alpha * fR/K_DCO * e[n] + I[n] + r[n-1]
   code[n] = base + floor(y[n])                    limited to 0 and 255
   r[n]    = y[n] - floor(y[n])                    first-order sigma-delta

fR/K_DCO is 2^32/kdco from a second divider. The integral is held for the
first 16 updates after tracking starts.

4.6 Trims and band hand-over in tracking
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 1/T_V off by d the phase error carries -d times the rise delay, so its
step from one sample to the next correlates with the rise delay's step. In
tracking at a fractional FCW, 1/T_V moves by 2^-8 of the product of the two
steps on each update (20.8 fixed point), and steps over a quarter cycle are
left out. The decoder's T_H, which places a rising edge past the chain, is
trimmed by a quarter of the phase error on those samples alone. Both trims
stop at an integer FCW and at fractions within 1/64 of k/m for m up to 8
(14.4, 18.5 and 19.2, for example), where the few sampled phases bias them
(section 6.6). T_V then stays as calibrated.

In tracking in normal mode, when the filter's code exceeds 239 the band moves
up by one and the fine code and the filter's base move down by the band step
in the same update, and below 16 the reverse. Drift of supply and temperature
therefore never restarts the search while the band can move.

5 Benches
---------

5.1 Benches and what they check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench in ``tb/`` runs in Icarus. ``tb/run_benches.py`` compiles each
bench module once and runs its cases, prints each failed check, and prints
``failures = N`` (every failed check plus every incomplete run) and
``unknown_outputs = N`` (from ``reset_bench``). It is the ``logic`` command
bench of ``signoff/kitdcsynth.toml``, and ``tests/test_logic.py`` runs each
case as one test that fails on a compile error, a missing tally line or a
failed check. For each cold start of ``model_bench`` it also judges the
printed lock changes with ``measure/lock_hold.py``, the function that gates
the model bench's ``lock_us``: lock must hold to the end of the run, 6 us
past its first rise, and a miss counts as a failure. The benches with a front end share ``logic_harness.sv``
(the logic, the front-end model, the register host, the tally and the
per-sample records and measures). They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - Checks
   * - ``model_bench``
     - Cases around the fitted front end at tt, slow and fast (section 5.2):
       cold start to lock and its hold, band ends, FCW writes, supply
       ramps, 20 MHz reference, dead fine bank, period held in preset mode,
       tone at FCW 18.0. At tt only, the guards: FCW 24.0 at power-up and
       14.39 in lock refused, ``kdco`` override 0 in lock refused, and a
       preset-mode write to FCW 19.0 from a preset at 18.0, whose rail must
       set the error flag 64 to 200 cycles after the code first reaches it
   * - ``loop_bench``
     - Preset start with a 0.3-cycle error, frequency over tracking cycles
       30 to 60, settled phase, step to FCW + 0.06 (- 0.06 from 19.2), trim
       of 1/T_V. Five runs with linear DCO models (26, 45, 67.6 and 80 ps).
       The settled phase is the true phase error (section 5.3)
   * - ``period_bench``
     - Period held at a preset for 2000 samples at FCW 18.0, then trimmed
       to within 1 % at FCW 18.06 from a preset 2.5 % low
   * - ``decoder_bench``
     - Rising delay against the true delay at 26 ps, 720 MHz, 55 % duty,
       also when the rising edge lies past tap 40
   * - ``count_bench``
     - Count errors of one at the retimer decision point, open and closed
       loop
   * - ``filter_bench``
     - Near-zone errors, pull-in, sigma-delta mean code, on the detector and
       filter alone
   * - ``register_bench``
     - FCW loads at 40 phases of ``reg_clk`` against ckr, reset released at
       40 phases of ``reg_clk``, read-back. Loads at FCW 14.4 and 19.2 and
       one LSB outside, at 24.0, and with ``kdco`` 0, 1048 and 1049 in use
       or as the prior: refused loads keep every active register and set
       the error flag, taken loads clear it
   * - ``reset_bench``
     - Codes 16 and 128, lock and error low through reset, release after 64
       cycles, no unknown output with unknown inputs

The register bench is a zero-delay simulation, so it checks the load and
reset protocol at every phase but can't show metastability. Its mixed-bit
check fails only if a load could take a shadow in the middle of a write.

5.2 Front-end model and fits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``front_end_model.sv`` integrates the DCO phase in real time. With a fit
loaded, the frequency at band b and fine code c is f_b + s (K x + K2 x^2)
with x = c - 128 and s = (f_b / f_fit)^2, times 1 + P (vdd - vdd_nominal).
The TDC samples 40 taps one step apart, with the step times 1 + S (vdd -
vdd_nominal), and the counter, wrap count and retimer follow the second ckv
fall after each reference edge. The reference period can be set (20 ns by
default). ``tb/front_end_fits.svh`` holds f_b for the 32 bands, K, K2, the
duty, the TDC step, P, S and the retimer delay at tt, slow and fast. It is
generated, and is not edited.

The generator ``tb/front_end_fits.py`` runs ``model/fit.py`` on the cells at
each corner (band nearest 900 MHz, fine curve, duty, TDC step and retimer
delay), the DCO at fine code 128 at bands 0, 4, ..., 28 and 31 (a quadratic
in the period fills in the other bands, within 0.63 %), and the DCO and TDC at
95 % of the corner's supply. It takes each corner's PDK lines from a deck
that ``signoff sim`` wrote for that corner. The file was made by the commands
below (about 14 minutes of CPU, two processes).

.. code-block:: text

   for corner in tt slow fast; do
     signoff sim signoff/kitdcsynth.toml ref_buffer --corner $corner
     cp build/signoff/kitdcsynth.sim.ref_buffer/spec/ref_buffer/$corner/run.sp /tmp/$corner.sp
   done
   python3 tb/front_end_fits.py --deck /tmp/tt.sp --deck /tmp/slow.sp --deck /tmp/fast.sp

The fitted values are listed below.

=================  ========  ========  ========
Value              tt        slow      fast
=================  ========  ========  ========
Band nearest 900   19        26        11
f at code 128      894.73    906.46    905.09
K (MHz a code)     0.2725    0.3406    0.2471
TDC step (ps)      47.91     67.63     34.34
Duty               0.508     0.524     0.501
Band 0 (MHz)       511.5     353.3     693.0
Band 31 (MHz)      1673.2    1277.8    2016.7
P (1/V)            1.26      1.46      0.90
S (1/V)            -1.90     -2.08     -1.67
=================  ========  ========  ========

5.3 True phase error
~~~~~~~~~~~~~~~~~~~~

The logic reads the phase in TDC steps, 0.061 cycle at the slow fit, so a
settled reading can sit a whole step from the lock point while the DCO
holds it closely. The loop bench therefore judges the true phase error, R_R
less the model's DCO phase at the reference edge. The harness forms it from
the logic's reading plus the miss of the detector's variable phase against
the model's phase for the same sample, taken to the nearest whole cycle so
that count offsets drop out. Where the period in use differs from the
model's, no loop can hold the true phase at a quarter cycle: a reading of
0.25 places the rising edge 0.75 T_V before the reference edge, with T_V
the period in use. The bench's target is therefore 1 - 0.75 T_V / T_true,
which is 0.25 within 0.003 cycle wherever the period is right and 0.318 in
``loop_fast_900`` at FCW 18.0, whose preset period is 9 % short and is not
trimmed at an integer FCW. The limit stays at 0.05 cycle.

5.4 Results
~~~~~~~~~~~

The figures below come from the runs of ``tb/run_benches.py`` (49 runs) at
commit 6a6f900, and ``signoff sim signoff/kitdcsynth.toml logic --corner
tt`` on the same commit printed ``failures = 0`` and ``unknown_outputs = 0``
in 59.4 s of CPU, so the row ``logic_bench`` is met. Lock times run from
the rising edge of ``rst_n``, or from the FCW write, to the ``lock`` output.
The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Result (tt, slow, fast)
   * - Cold start, FCW 14.4
     - Lock 8.65, 8.71, 8.75 us. kdco +0.89, +2.10, +1.27 % against the
       model at the lock code. T_V -0.37, -0.96, +0.05 %
   * - Cold start, FCW 18.0
     - Lock 8.71, 8.95, 8.57 us. kdco -0.20, -0.44, +0.15 %. T_V +0.53,
       +0.25, -0.05 %
   * - Cold start, FCW 19.2
     - Lock 8.67, 8.87, 8.99 us. kdco -0.14, +0.25, -0.33 %. T_V +0.30,
       +0.01, -0.37 %
   * - Cold starts, hold
     - Lock held from its first rise to the end of the run, 6 us later, in
       all nine cold starts
   * - Band ends (fit band, codes 8 and 247)
     - Every target locked in the neighbouring band, inside codes 16 to 239
       (tt: band 18 code 139 and band 20 code 121). Lock within 8.85 us of
       reset and 8.07 us of the write to the second target
   * - FCW 18.0 to 18.2 in lock
     - Stays in tracking, no loss of lock, lock again within 400 cycles, at
       every corner
   * - FCW 14.4 to 19.2 in lock
     - Band search rerun, lock 7.48, 7.68, 7.48 us after the write
   * - Supply 5 % down over 200 us
     - One hand-over upward at every corner (the ramp moves the lock code by
       248, 222 and 209 codes). Phase error within 0.133, 0.111 and 0.100
       cycle of 0.25, no loss of lock. T_V -0.01, +0.68, +0.29 % 1500 cycles
       after the ramp
   * - Supply 5 % up over 200 us (tt and slow)
     - One hand-over downward. Phase error within 0.093 and 0.183 cycle of
       0.25, no loss of lock. T_V -0.34 and -0.15 % after the ramp
   * - 20 MHz reference, FCW 14.4
     - Error flag, band 0, no lock, at every corner
   * - Fine bank without effect
     - Error flag (kdco 0), no lock, at every corner
   * - Preset at FCW 19.2, true period, 1000 cycles
     - T_V +0.01, +0.02, -0.01 %
   * - Tone at FCW 18.0 (preset, 512 cycles after 1200)
     - -51.7 dBc at 12.3 MHz, -52.5 dBc at 2.15 MHz, -48.5 dBc at 9.4 MHz
   * - ``period_bench`` at FCW 18.06
     - -0.10 % after 1000 samples, -0.48 % to 0.00 % over samples 500 to
       1000 (limit 1 %)
   * - ``loop_bench`` runs, settled
     - True phase error within 0.022 (45 ps), 0.005 (26 ps, 14.4), 0.006
       (26 ps, 18.0, of 0.318), 0.010 (80 ps, 19.2) and 0.023 cycle
       (67.6 ps) of the lock point. The logic's readings lie within 0.040,
       0.014, 0.016, 0.044 and 0.050 cycle of 0.25
   * - ``loop_bench`` runs after the step
     - True phase error within 0.009, 0.008, 0.007, 0.011 (19.14) and
       0.028 cycle, settled after 125, 100, 144, 124 and 119 samples. The
       logic's readings lie within 0.025, 0.020, 0.019, 0.043 and 0.055
       cycle of 0.25
   * - FCW 24.0 at power-up, 14.39 in lock (tt)
     - Both refused with the error flag set. Lock at FCW 18.0 after
       8.71 us, DCO 14.8 ppm from 900 MHz, no loss of lock
   * - ``kdco`` override 0 in lock (tt)
     - Refused with the error flag set, ``kdco`` in use stays at the
       estimate (5807), lock held for 400 cycles
   * - FCW 19.0 from a preset at 18.0 (tt)
     - Fine code at 255 and 0 by turns, error flag set 74 cycles after the
       code first reached 255
   * - ``register_bench`` guards
     - FCW 943717, 1258292 and 24.0 refused, 943718 and 1258291 taken;
       ``kdco`` 0 and 1048 refused in use and 1049 taken; every refusal
       kept the active registers and set the error flag

The slow cold start at FCW 14.4 has the least margin, with T_V 0.96 % low
against 1 % and kdco 2.10 % high against 3 %. A trial with blocks of 64
samples in the period estimate read the same -0.96 % and added 1.4 us to
every lock time, so the error is systematic rather than noise, and the
blocks stay at 32 samples.

The RTL passes ``verilator --lint-only -Wall --top-module pll_logic
rtl/*.sv`` with one waiver (bits 23 to 21 of ``reg_wdata``) and one
lint-off for the unused low bits of the gain difference. ``make build``
builds the d_cosim library with Verilator. ``yosys -p "read_slang rtl/*.sv
--top pll_logic; synth -top pll_logic; check -assert"`` passes at commit
6a6f900 (396 s of CPU) and gives 28135 generic cells and no latch, against
27971 before the load guards and 12741 before the start-up logic. Most of
the size is the code conversion, the band step scaling and the two trims.

5.5 Planted faults
~~~~~~~~~~~~~~~~~~

The faults below are patches that a test or signoff applies to a copy of
the project.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Patch
     - Slip
     - Caught by
   * - ``logic_handover_sign``
     - The hand-over's fine-code shift has the wrong sign, so a step up in
       band also steps the fine code up
     - ``[[fault]]`` on the row ``logic_bench``. Every supply ramp case
       makes 10 to 12 hand-overs, loses lock and returns to the search
   * - ``loop_integral_sign``
     - The loop filter subtracts the integral increment
     - ``tests/test_lock_hold.py``: the tt cold start of ``model_bench``
       asserts lock at the healthy time and loses it 3.6 us later, so the
       hold judgement fails

On a copy of commit 6a6f900 with ``logic_handover_sign`` applied, ``signoff
sim signoff/kitdcsynth.toml logic --corner tt`` printed ``failures = 15``
(57.1 s of CPU) and the row missed.

With ``loop_integral_sign`` the Icarus cold starts assert lock at 8.71,
8.95 and 8.57 us (tt, slow, fast), as the healthy logic does, and lose it
at 12.42, 11.44 and 12.00 us of simulated time. On a copy of commit 6a6f900
with the patch, ``signoff sim signoff/kitdcsynth.toml model --corner tt``
saw lock rise at 8.795 us and fall at the FCW write at 9.294 us and never
rise again, so it printed no ``lock_us`` and the row ``lock_time`` had no
figure (546 s of CPU). The healthy run of the same commit printed
``lock_us`` 8.794, with lock cleared by the write at 9.295 us and asserted
again at 10.874 us (480 s of CPU).

6 Design failures
-----------------

6.1 Count repair kept a stale prediction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``count_bench`` run showed phi_E one cycle away from the true phase
for the whole run. The repair compared the first sample after reset with a
previous phase error of zero and then held the offset. The repair now starts
from the first real sample, and acts only on steps between half a cycle and
one and a half cycles.

6.2 Bench DCO stuck at its band frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first closed loop ran 3000 ppm low. The bench DCO tested its codes with
``$isunknown`` on a concatenation, which Icarus 13 reported as unknown for
known codes. The bench now tests the reduction XOR against ``1'bx``.

6.3 Limit cycle at integer FCW
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At FCW 18.0 the TDC reading stands still, and a reading next to the lock
point was given to the filter as half a TDC step. That kick set up a limit
cycle. The tone case of ``model_bench`` on the logic of commit d3d78e4 (with
the same front end, run from a scratch copy of the bench) read -39.7 dBc at
6.15 MHz at tt, -37.7 dBc at 7.62 MHz at slow and -46.0 dBc at fast, against
-40 dBc. The near-zone error is now 1/16 of a step, a tenth of a fine code,
which reaches the DCO through the filter's sigma-delta code, and the same
case reads -51.7, -52.5 and -48.5 dBc.

6.4 Period estimate biased in lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first period estimate averaged T_H and T_L in tracking whenever the FCW
fraction lay 1/64 or more from an integer. In lock the reference edge then
visits a fixed lattice of DCO phases, and quantisation biased the averages.
``period_bench`` read -1.33 % at FCW 18.06 (-1.71 % at worst). The
preset-period case of ``model_bench`` on the logic of commit d3d78e4 moved a
correct preset at FCW 19.2 by +4.57 % at slow in 1000 cycles (+0.91 % at tt,
-0.32 % at fast). The period is now measured only in the gain estimate, and
tracking trims 1/T_V (section 4.6). The same cases read -0.10 % and +0.02 %.

6.5 Period at a fixed code biased by the lattice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first gain estimate measured the period with the code held 32 codes
below the prediction. At FCW 19.2 that code ran the DCO at about 19.02
reference cycles, so the phase swept slowly and T_V came out +5.15 % high
on the first front-end model. The code now jumps at random between the two
codes on every cycle, and the cold-start cases read T_V within 1 % at every
corner.

6.6 Trim biased at a small lattice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the trim running at every fractional FCW, the cold start at FCW 19.2
read T_V +3.22 % and at FCW 14.4 -2.28 %, both on five-point lattices. The
fixed quantisation errors of the few readings correlate with the rise delay,
and the trim settles where they cancel, not at the true period. The trim now
stops at fractions within 1/64 of k/m for m up to 8. At those FCWs, as at an
integer FCW, a drift of the TDC step after calibration is not followed and
only the loop gain drifts.

6.7 Trim stalled on a wrong preset high time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``loop_fast_900`` presets T_H and T_L 9 % under the truth (26 ps, 55 %
duty). At FCW 18.06 the 1/T_V trim stalled about 5 % low and the phase error
stayed 0.045 cycle from the lock point, because rising edges past the chain
were still placed with the preset T_H. The decoder's T_H is now trimmed
(section 4.6), and the run reads 0.019 cycle.

6.8 Code conversion read a stale gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The predicted lock code and the band step were computed by a function that
read ``inverse_gain`` from the module rather than as an argument. Icarus
re-evaluated the continuous assignments only when their arguments changed,
so both used the prior gain (a band step of 199 codes in place of 165 at
slow). The gain is now an argument.

6.9 Hand-over landed off the lock code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the band step taken as the step in MHz over the gain at the lock code,
the hand-over at code 240 landed about 13 codes off at slow, where the next
band's gain is 13 % higher, and the phase error peaked 0.54 cycle from the
lock point. With the f^2 scaling of section 4.4 it peaks at 0.11 cycle. The
supply ramp also read a steady lag of about 0.3 cycle when it ran over
40 us, which is the type-II loop's error for a frequency ramp. The case now
ramps over 200 us.

6.10 Bench cases corrected
~~~~~~~~~~~~~~~~~~~~~~~~~~

The 20 MHz case was first run at FCW 18.0. At slow, band 1 reaches 360 MHz
and the loop locked there, which is correct, so the case runs at FCW 14.4
(288 MHz), below band 0 at every corner, and now also checks that the search
ends at band 0. Without the wrap count the search ended at band 20 to 22.

Host writes made right after ``rst_n`` rose were lost behind the new reset
synchroniser, and two loads inside the release count cancelled. The register
host now waits for three ``reg_clk`` edges, and the preset cases wait for
the release.

The loop bench held the logic's own reading within 0.05 cycle of 0.25.
That reading moves in TDC steps (0.061 cycle at 67.6 ps), so
``loop_slow_900`` failed three checks (0.050 at FCW 18.0, 0.055 at 18.06,
settling after 821 samples against 500, the last one quantised excursion)
while the model's DCO held the lock point within 0.028 cycle from sample
500. The bench now judges the true phase error (section 5.3) against the
same 0.05 cycle, and the run passes with 0.023 and 0.028 cycle.

``loop_slow_960`` stepped from 19.2 to 19.26, which the FCW guard now
refuses, so it steps to 19.14.

In Icarus 13 a ``fork`` in the model bench's initial block, and later a
second process waiting on ``h.lock``, left the lock watch blind, so every
lock time read -1 us and the cold starts failed. The waits now run as tasks
and one process watches ``lock``.

6.11 Rail count cleared by the phase wrap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first preset-mode rail check counted consecutive updates at a rail, as
normal mode does. With a target out of the preset band's reach the phase
error wraps through 32 cycles and the proportional path swings the code
from 255 to 0 and back about every 50 updates, so the count never reached
64 and the flag stayed low. In preset mode the count now restarts only
while lock is asserted.
