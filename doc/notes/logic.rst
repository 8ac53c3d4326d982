.. ============================================================================
.. logic.rst      PLL logic: design, benches and failures
.. ============================================================================

PLL logic
=========

1 Design
--------

The logic closes the phase loop of the PLL in synthesisable SystemVerilog
(``rtl/``, top module ``pll_logic``). Every flop is clocked by the falling
edge of ckr. The TDC word ``q`` and the count ``cnt`` of one reference edge
are captured on a ckr fall, the phase error and the new fine code are formed
during the following cycle, and the code is registered on the next ckr fall.
The loop latency is therefore 1.5 reference cycles from the sampling edge,
the value the loop gains were derived for (the architecture, Section 2).

The phase error follows the thesis "Time-to-Digital Converter (TDC) for
WiMAX ADPLL in State-of-The-Art 40-nm CMOS", Section 3-5. The TDC output is
normalised to the DCO period, which is measured from the spacing of the
rising and falling edges in the same TDC word (Equations 3-6 and 3-7).
Band search, the gain estimate, the lock detector, the sequencer and the
error flag are not part of this release, so ``lock`` and ``error`` are
held low and normal mode holds band 16 and fine code 128.

The parts and their files are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Part
     - File
     - Function
   * - Top level
     - ``pll_logic.sv``
     - Sample capture, output registers, reset values
   * - Reset release
     - ``reset_release.sv``
     - Holds the core in reset for ``RELEASE_CYCLES`` ckr cycles after
       ``rst_n`` rises
   * - Register block
     - ``register_block.sv``
     - Shadow registers on ``reg_clk``, load strobe synchroniser, active
       registers
   * - TDC decoder
     - ``tdc_decoder.sv``
     - Polarity, bubble removal, newest rising and falling edge
   * - Period estimate
     - ``period_estimate.sv``
     - Averages of T_H and T_L, reciprocal of T_V
   * - Serial divider
     - ``serial_reciprocal.sv``
     - Restoring division of a power of two, four quotient bits a cycle
   * - Phase detector
     - ``phase_detector.sv``
     - Reference accumulator, variable phase, count repair, alignment,
       error at a still FCW fraction
   * - Preset control
     - ``preset_control.sv``
     - Hold, settle and tracking states
   * - Loop filter
     - ``loop_filter.sv``
     - Proportional-integral filter in fine codes, gains from ``kdco``,
       pull-in after a preset, sigma-delta on the code fraction

2 Registers
-----------

A host write on ``reg_clk`` goes to a shadow register. Every toggle of
``reg_load`` is synchronised through two ckr flops and copies all shadows to
the active registers on one ckr fall. The registers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 18 44 30

   * - Address
     - Name
     - Format
     - Reset value
   * - 0
     - ``fcw``
     - unsigned 5.16
     - 18.0
   * - 1
     - ``mode``
     - bit 0 set for preset mode
     - 0 (normal)
   * - 2
     - ``preset_band``
     - 5 bits
     - 16
   * - 3
     - ``preset_fine``
     - 8 bits
     - 128
   * - 4
     - ``preset_high``
     - T_H in TDC steps, unsigned 6.8
     - 3160 (12.34 steps)
   * - 5
     - ``preset_low``
     - T_L in TDC steps, unsigned 6.8
     - 3160 (12.34 steps)
   * - 6
     - ``kdco``
     - K_DCO / fR x 2^20, unsigned 16 bits
     - 5872 (0.28 MHz a code)
   * - 7
     - ``phase_offset``
     - signed 1.12 cycle
     - 1024 (0.25 cycle)
   * - 8
     - ``preset_phase``
     - signed 1.12 cycle
     - 0

A load starts a preset only when it turns preset mode on, or when it changes
``preset_band``, ``preset_fine``, ``preset_high``, ``preset_low`` or
``preset_phase``. Any other load, such as an FCW step, takes effect without
disturbing the loop. A load with bit 0 of ``mode`` clear returns the codes
to band 16 and fine code 128.

The load synchroniser is held in the core reset. A ``reg_load`` left high
through the release count is therefore taken as one toggle, so a host can
write its presets before the core starts. The shadows take ``rst_n``
without a synchroniser, and ``rst_n`` must not rise on a rising edge of
``reg_clk``.

3 Operation
-----------

3.1 Reset
~~~~~~~~~

``rst_n`` resets everything at once. The core stays in reset until the
``RELEASE_CYCLES``-th ckr fall after ``rst_n`` rises (64 in the product),
and until then the outputs read band 16, fine code 128 and a zero phase
error. The first sample after the release is taken without count repair.

3.2 Phase error
~~~~~~~~~~~~~~~

The TDC level at tap k is ``q[k]`` inverted on even taps. A three-tap
majority removes single-bit bubbles (the end taps are kept). The newest
rising edge is the smallest k with a high level at tap k and a low level at
tap k+1, and the newest falling edge is found likewise. Both delays carry
half a step added, in unsigned 7.8 steps. When no rising edge lies in the
chain, the rising delay is the falling delay plus T_H. When neither edge is
seen, the last delays are kept.

The count holds one rising edge after the reference edge when ckv was high
at that edge, and two when it was low, so the variable phase at the
reference edge is ``cnt - 1`` or ``cnt - 2`` plus dt_r / T_V. The phase
error is R_R minus this phase, modulo 32 cycles, with 16 fraction bits
inside and 12 at the port. When it differs from the previous phase error by
more than half a cycle and less than one and a half cycles, one cycle is
taken off or added, which repairs a count error of one at the retimer's
decision point.

While the FCW fraction lies within 1/64 of an integer (the rule of the
period estimate), the reference edge meets the DCO at the same phase every
cycle and the TDC reading stands still. ``phase_offset`` then lies at some
arbitrary place between two readings. Each reading within one TDC step of
``phase_offset`` (plus 2 LSB for the rounding of the readings) is passed to
the filter as half a step with its own sign, and readings further out pass
unchanged. The step is taken from the period estimate as
``inverse_period`` / 2^10 in 5.12 cycles. The loop therefore holds the phase
on the edge between the two readings with an even bang-bang error, and the
error is never zero. The alignment sample and a sweeping FCW pass their error
unchanged.

3.3 Period estimate
~~~~~~~~~~~~~~~~~~~

A sample that shows both edges gives a low time when the rising edge is the
newer, and a high time otherwise. Each kind is summed over 64 samples and the
mean is loaded into T_H or T_L. Samples are taken only while the FCW fraction
lies at least 1/64 from an integer, and a partial sum is dropped whenever
that is not so. A preset loads T_H and T_L from the registers. The divider
forms 2^30 / T_V (T_V in 7.8 steps, held at 8 steps or more) in 5 cycles,
four quotient bits a cycle, and keeps the previous quotient until then.

3.4 Loop filter
~~~~~~~~~~~~~~~

With e = phi_E - ``phase_offset``, the filter holds an integral I and gives
the code below, rounded to the nearest code and limited to 0 and 255.

.. code-block:: text

   I[n]    = I[n-1] + rho * fR/K_DCO * e[n]        limited to +-256 codes
   y[n]    = alpha * fR/K_DCO * e[n] + I[n] + r[n-1]
   code[n] = base + floor(y[n])                    limited to 0 and 255
   r[n]    = y[n] - floor(y[n])

alpha is 9765 / 2^16 (0.14900) and rho is 41104 / 2^24 (0.0024500). fR /
K_DCO is 2^32 / ``kdco`` from a second divider (6 cycles), and the scaled
gains are registered one cycle later.

The residue r is a first-order sigma-delta on the code fraction, kept to 16
bits and set to one half on reset and preset, so the first code is rounded
as before. The mean code then follows the filter between codes, which
matters because one code moves the DCO by 250 to 400 ppm. For the first 16
updates after a preset the integral is held and only the proportional path
acts (section 3.5).

3.5 Preset mode
~~~~~~~~~~~~~~~

On a preset the outputs take ``preset_band`` and ``preset_fine`` on the next
ckr fall, the filter base becomes ``preset_fine``, the integral is cleared
and T_H and T_L take their presets. Tracking waits until both dividers hold
results for the new period and gain. The first tracking sample sets R_R so
that phi_E - ``phase_offset`` equals ``preset_phase``, and it updates the
filter with that error.

The integral is held for the first 16 tracking updates, while the
proportional path alone pulls in the preset phase error. 16 updates take
0.3 cycle to within half a TDC step at the slow corner. An integral fed with
the pull-in would carry about 270 ppm of frequency offset that decays over
some 60 cycles, and at integer FCW that offset parks the phase inside one TDC
step while the integral ramps (section 5.4).

The delays from the load are listed below, in ckr cycles, for a load that
changes ``kdco`` (the longest case, as in the loop bench).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Event
     - Cycles after the preset cycle
   * - Preset codes on ``band`` and ``fine``
     - 0 (end of the preset cycle)
   * - First tracking sample computed
     - 5
   * - First tracking code on ``fine``
     - 5 (end of that cycle)
   * - First integral update
     - 21

Note that the alignment fixes R_R to the DCO phase at the first tracking
sample, so in preset mode the lock point relative to the DCO edges depends
on where the DCO happened to be. The quarter-cycle ``phase_offset`` does not
keep the reference edge away from the TDC wrap or the retimer decision point
in this mode, and the count repair and the T_H rule must cover them.

4 Benches
---------

Each bench in ``tb/`` runs in Icarus around a behavioural front end
(``front_end_model.sv``). Its DCO integrates phase in real time at f0 + K x
(fine - 128) per band (K = 0.28 MHz, band 16 at 897.3 MHz, 20 MHz a band),
its TDC samples the DCO level at 40 taps one step apart with the alternate
polarity (the bench may set K, the band 16 frequency, the step and the duty), and its counter and retimer follow the second ckv fall after each
reference edge. An optional window near a falling edge adds a count error of
one at random. ``tests/test_logic.py`` compiles each bench with
``iverilog -g2012`` and fails on a compile error, a missing tally line or a
failed check, and ``tb/run_benches.py`` prints the ``failures`` and
``unknown_outputs`` figures.

The results below come from ``python3 -m pytest -q tests/test_logic.py``
(9 passed, 1 listed miss) and ``python3 tb/run_benches.py`` (failures = 2,
unknown_outputs = 0). Every ``loop_bench`` run checks the frequency over
tracking cycles 30 to 60 (a least-squares line through the DCO phase at the
reference edges, limit 100 ppm), the window of the loop bench's
``lock_ppm``.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Run
     - Case
     - Result
   * - ``decoder_bench``
     - 26 ps step, 720 MHz (FCW 14.4), 55 % duty, 2965 samples
     - dt_r within 0.58 step on every sample, 593 of them with the rising
       edge past tap 40. T_V estimate 53.00 against 53.42 steps (-0.8 %).
   * - ``period_bench``
     - Preset 12.0 + 12.0 steps at 45 ps, locked at FCW 18.0 for 2000
       samples, then FCW 18.06
     - Held exactly at the preset for 2000 samples. At 18.06 the estimate
       reads -1.33 % after 1000 samples and -1.71 % at worst over samples
       500 to 1000 (limit 1 %), a listed miss. Before the code sigma-delta
       the figures were -1.21 % and -1.52 %.
   * - ``count_bench``
     - Open loop at 900.05 MHz across a falling edge with a 30 ps window,
       then 20 forced count errors in closed loop
     - 24 count errors in 320 samples, phi_E within 0.025 cycle of the
       true phase, largest step 0.041 cycle. Closed loop step 0.041 cycle,
       fine code within 2 codes.
   * - ``reset_bench``
     - Release count of 64, inputs unknown through reset and half the
       count, then a reset in mid-cycle
     - unknown_outputs = 0 over 7271 looks, band 16 and fine 128 throughout
       reset.
   * - ``filter_bench``
     - ``phase_detector`` and ``loop_filter`` alone, T_V of 16 steps,
       ``kdco`` 7153, error of half a step through the pull-in
     - 13 checks pass. Readings 0, 0.4 and 1 step from the offset give
       +-128 (half a step), readings 1.2 and 2 steps out and every sweeping
       reading pass unchanged. The integral stays zero for 16 updates. The
       codes take 125 and 126 with a mean of 125.688 against 125.683.
   * - ``loop_bench``
     - 45 ps, FCW 18.0 preset with 0.3 cycle error, then 18.06
     - -11.6 ppm over cycles 30 to 60. Phase error within 0.024 cycle of
       0.25, -0.3 ppm. After the step it settles within 0.05 cycle in 139
       samples, -0.5 ppm.
   * - ``loop_fast_720``
     - 26 ps, 55 % duty, FCW 14.4 to 14.46
     - -10.3 ppm over cycles 30 to 60. Within 0.012 cycle, settles in 128
       samples, 0.6 ppm.
   * - ``loop_fast_900``
     - 26 ps, 55 % duty, FCW 18.0 to 18.06
     - -0.7 ppm over cycles 30 to 60. Within 0.017 cycle, settles in 166
       samples, 0.4 ppm.
   * - ``loop_slow_960``
     - 80 ps, FCW 19.2 to 19.26
     - 6.4 ppm over cycles 30 to 60. Within 0.042 cycle, settles in 190
       samples, 1.0 ppm.
   * - ``loop_slow_900``
     - The slow corner's fit (67.6 ps, 52.4 % duty, 0.342 MHz a code,
       lock code 124.6, preset 125), FCW 18.0 to 18.06
     - -17.0 ppm over cycles 30 to 60. Within 0.031 cycle, settles in 169
       samples, 1.9 ppm.

The RTL passes ``verilator --lint-only -Wall --top-module pll_logic
rtl/*.sv`` with one waiver (bits 23 to 21 of ``reg_wdata`` belong to no
register) and builds with ``verilator --cc --build``. Synthesis by
``yosys -q -p "read_slang rtl/*.sv --top pll_logic; synth -top pll_logic;
check -assert"`` passes and gives 12741 generic cells and no latch (12208
before the changes of section 5.4).

5 Design failures
-----------------

5.1 Count repair kept a stale prediction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``count_bench`` run showed phi_E one cycle away from the true phase
for the whole run, and a further one-cycle jump at the decision point. The
repair compared the first sample after reset with a previous phase error of
zero, took the wrong candidate, and then held that offset. The repair now
starts from the first real sample, and acts only on steps between half a
cycle and one and a half cycles.

5.2 Bench DCO stuck at its band frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first closed loop ran 3000 ppm low. The bench DCO tested its codes with
``$isunknown`` on a concatenation, which Icarus 13 reported as unknown for
known codes, so the DCO ignored the fine code. The bench now tests the
reduction XOR against ``1'bx``.

5.3 Period estimate biased in lock (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In lock the reference edge visits a fixed set of DCO phases set by the FCW
fraction, and when their spacing is near a TDC step or coarser the 64-sample
means do not average the quantisation away. At FCW 18.06 with 45 ps steps the
phases lie 0.49 step apart, and ``period_bench`` reads T_V 1.1 to 1.5 % low
against the 1 % budget of the architecture, Section 6. The estimate is
noiseless in the bench, and DCO jitter will dither it somewhat on silicon.

The error range over 200 start phases is listed below, from
``python3 tb/period_lattice.py`` (a noiseless model of the same average).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - FCW
     - Step (ps)
     - Lowest (%)
     - Highest (%)
   * - 18.06
     - 45
     - -1.50
     - +1.42
   * - 18.06
     - 26
     - -0.11
     - +0.16
   * - 14.4
     - 45
     - -2.80
     - +3.68
   * - 14.4
     - 80
     - -3.04
     - +1.76
   * - 19.2
     - 80
     - -5.28
     - +4.96

The rule of 1/64 from an integer does not catch fractions with a small
denominator (14.4 visits five phases), which can spoil a good estimate from
the gain estimate once tracking starts. A fix belongs with the gain
estimate, for example by taking T_H and T_L only while the fine code is
stepped, or by adding a phase dither during the estimate.

5.4 Limit cycle at integer FCW
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling run of the loop bench read ``lock_ppm`` 113.7 at the slow
corner, against a limit of 100 ppm. At FCW 18.0 the reference edge meets the
DCO at the same phase every cycle, so the TDC reading stands still. While
the phase stays inside one TDC step (0.061 cycle at slow) the filter sees a
constant error, the integral ramps, and the phase crosses the step on a
parabola that takes some 30 to 50 cycles. The rounding of the code adds to
this, because one code moves the DCO by 380 ppm at slow, so the loop held
codes 124 and 125 for 10 to 13 cycles at a time. The integral also carried
the 0.3-cycle error of the preset into the measured window as a frequency
offset.

A dither of the lock point was not taken. Added after the TDC, it does not
change the mean reading, since the DCO phase at the TDC does not move. A
dither that does move the DCO phase by one step peak to peak would add about
a step over the square root of 12 to the output jitter (19.5 ps rms at slow),
which is more than the 15 ps limit on its own.

The fix has three parts, listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Part
     - File
     - Action
   * - Error at a still FCW fraction
     - ``phase_detector.sv``
     - The readings on either side of ``phase_offset`` become plus and minus
       half a step, so the phase is held on the edge between them
       (section 3.2)
   * - Pull-in
     - ``loop_filter.sv``
     - The integral is held for 16 updates after a preset (section 3.5)
   * - Code sigma-delta
     - ``loop_filter.sv``
     - The code fraction is carried to the next update (section 3.4)

The settling runs below were made with ``python3 -m model.loop
--skip-transistor`` on the same clone before and after the change, one
ngspice thread each. The tt run before the change is a rerun, because its
first attempt stopped in the waveform reader on two equal time stamps, which
the nine significant digits of ``wrdata`` gave near 1.79 us. The runs from
then on have ``set numdgt=14`` in ``.spiceinit``. The figures are listed
below.

======================  ===========  ===========  ===========  ===========  ===========  ===========
Figure                  slow before  slow after   tt before    tt after     fast before  fast after
======================  ===========  ===========  ===========  ===========  ===========  ===========
lock_ppm                113.7        17.5         15.5         7.2          1.1          3.9
settling_spur_dbc       -60.9        -69.4        -92.7        -79.2        -77.7        -76.7
Settled phase (cycle)   0.220        0.238        0.243        0.268        0.218        0.238
Settled phase rms       0.027        0.028        0.015        0.021        0.015        0.014
period_error_pct        0.29         1.63         -1.03        -0.49        0.53         0.38
Settling run CPU (s)    783          880          885          841          926          833
======================  ===========  ===========  ===========  ===========  ===========  ===========

After the change the fine code moves between two or three neighbouring codes
every few cycles, and the reading alternates between the two TDC levels on
either side of the lock point. The lock point therefore moves by up to half a
step from ``phase_offset`` (0.268 cycle at tt, where 0.25 lies 0.002 cycle
above a reading), and the settled phase rms becomes about half a step,
because it is read from those two levels. Over windows starting 20 to 45
cycles after tracking began the slow run stays within 19 ppm and the tt run
within 9 ppm.

``period_error_pct`` is read 150 cycles after the step to 18.06, where the
estimate carries the lattice bias of section 5.3. ``period_estimate.sv`` is
unchanged, and the figure moves with the phase at which the loop meets the
step. The slow figure of 1.63 % is outside the 1 % budget, so the fix of
section 5.3 is still needed.
