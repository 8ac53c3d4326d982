.. ============================================================================
.. measure.rst      Measurement package of the benches
.. ============================================================================

Measurement package
===================

1 Design
--------

The package ``measure`` turns the waveforms, logic dumps and logs of the
benches into their figures. Every function takes plain arrays in SI units,
checks its input (Section 3) and raises ``ValueError`` rather than return a
zero, a NaN or a default. The bandwidth fit needs scipy, and the rest numpy
only.

The loop and model benches use the functions listed below. The other
modules serve the block benches and are described in their notes.
``counter`` serves ``counter_check`` (counter note, Section 2) and the
counter fit, ``kick`` serves ``dco_step`` (DCO note, Section 2.2),
``tdc_timing`` and ``histogram`` serve ``tdc_transfer`` and ``tdc_ramp``
(TDC note, Sections 5.2 and 5.4), and ``metastability`` serves
``retimer_resolution`` (retimer note, Section 4). ``process_cpu`` prints the
CPU time of the ngspice process that calls it through ``shell``, since
ngspice's own figures are elapsed times, and ``checks`` holds the shared
input checks.

==========================  ==============================================  ==========================================
Function                    Input                                           Result
==========================  ==============================================  ==========================================
``read_wrdata``             ``wrdata`` text file, optional vector names     Dict of arrays, scale first
``edge_times``              ``t``, ``v``, level, ``"rise"`` or ``"fall"``,  Crossing times (s)
                            hysteresis (V)
``frequency_error_ppm``     Edge times, target frequency (Hz)               Frequency (Hz) and error (ppm)
``phase_error_cycles``      Output edges, reference edges, FCW              Phase error at each reference edge
                                                                            (cycles)
``sideband_dbc``            Output edge times, reference frequency (Hz)     Sideband at the reference offset (dBc)
``lock_check``              Loop's phase error over a window, lock point,   Mean and drift, or ``NotLocked``
                            window, optional output phase and its limit
``reference_spur_dbc``      As ``sideband_dbc`` and ``lock_check``          Sideband of a locked window (dBc)
``largest_tone_dbc``        Output edge times, lowest and highest offset    Largest phase sideband (dBc) and its
                            (Hz)                                            offset (Hz)
``average_power_mw``        ``t``, source currents and voltages by supply,  Power drawn (mW)
                            window (s)
``agreement_pct``           Model and transistor phase error on the same    RMS difference over the model's peak
                            cycles                                          (%)
``step_fit``                Output phase at each reference edge (cycles),   Bandwidth (Hz), peaking (dB), fitted
                            step edge, FCW step, reference frequency (Hz)   gains, residual
``step_fit_search``         As ``step_fit``, with candidate step edges      As ``step_fit``, at the step edge of
                                                                            least residual
``lock_hold_time``          Lock changes, end of run, least hold, clearing  First rise of lock, or ``NotHeld``
                            writes, clear window, relock time
``read_vcd``, ``bus_at``    VCD of one-bit wires, or bus names and times    Changes of each wire, or bus values
==========================  ==============================================  ==========================================

2 Methods
---------

2.1 Waveforms
~~~~~~~~~~~~~

``read_wrdata`` accepts the default layout, in which every vector has its own
scale column, and the single-scale layout of ``set wr_singlescale``. The
vector names are taken from the header line of ``set wr_vecnames``, or from
the ``names`` argument. Without a header the layout is decided from the
number of names. The scale columns of a default-layout file must be
identical, and the scale must increase strictly.

2.2 Edges and frequency
~~~~~~~~~~~~~~~~~~~~~~~

An edge time is the crossing of the level, interpolated linearly between the
two samples around it. With a hysteresis band of width h, an edge counts once
the signal has moved from beyond one side of ``level +- h/2`` to the other,
and its time is the last crossing of the level on the way. The frequency is
the inverse slope of a least-squares line through edge time against edge
index. The phase error at each reference edge is the output edge count,
interpolated between output edges, less the sum of FCW over the reference
cycles since the first reference edge, so the trajectory starts at zero. FCW
can be given per reference interval to follow a step.

2.3 Reference spur and lock check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output edges are cut to the longest run of whole reference periods, at
least four, and fitted with a line. The time error of edge k against the line
gives the carrier phase, and a single-frequency DFT at the reference
frequency, taken at the exact edge times, gives the peak phase deviation.

.. math::

   \phi_k = -2\pi \frac{t_k - t_0 - kT}{T}, \qquad
   \phi_{pk} = \frac{2}{N} \left| \sum_k \phi_k e^{-j 2\pi f_{ref} t_k} \right|, \qquad
   S = 20 \log_{10} \frac{\phi_{pk}}{2} \ \text{dBc}

The fitted line absorbs a small part of the tone. The error for a -40 dBc
tone on synthetic edges at FCW 14.4, 18.0, 18.06 and 19.2, with the tone's
phase stepped over half a cycle, is listed below (computed with the code of
commit 2a194bd, whose sideband reading is unchanged, not kept). The settling
run reads 136 periods, and the spur run 4 or 5.

========================  ============
Whole reference periods   Largest error
========================  ============
30                        0.009 dB
10                        0.071 dB
4                         0.386 dB
========================  ============

``sideband_dbc`` reads any window. ``reference_spur_dbc`` runs
``lock_check`` first and raises ``NotLocked`` with its reason unless the
mean of the loop's own phase error lies within the window of the lock point,
a line through it moves by at most the window across the samples (at least
three), and, when given, the output phase against FCW times the reference
phase spans at most its limit.

2.4 Power
~~~~~~~~~

An ngspice source current ``i(vNAME)`` flows into the source's positive
terminal, so it is negative while the source delivers power. The power drawn
is the negative sum of voltage times current over all supplies, averaged by
trapezoidal integration between ``t_start`` and ``t_stop``, whose ends are
interpolated. A supply voltage can be a number or a waveform on ``t``. A
negative average is taken as a current of the wrong sign and raises an
error.

2.5 Agreement
~~~~~~~~~~~~~

The agreement is the RMS difference of the two trajectories in percent of the
model's peak, which is its largest deviation of either sign from its last
value. The model is the reference, so swapping the arguments changes the
result.

2.6 Phase tone
~~~~~~~~~~~~~~

The edges are fitted with a straight line, and each edge's time error gives
the carrier phase in radians. A Hann-windowed DFT at the exact edge times is
taken on a grid of eight points a resolution bin from the lowest to the
highest offset, and the largest peak deviation gives the sideband as
20 log10(phi/2). The window must hold two periods of the lowest offset, so
the settling run reads 136 reference cycles for fR/64.

2.7 Bandwidth and peaking
~~~~~~~~~~~~~~~~~~~~~~~~~

The output phase less the old FCW times the reference phase is taken at each
reference edge, and its mean before the step is removed. A type-II loop with
the logic's latency is simulated against the recorded phase. Its code is
alpha e + rho sum(e), and it moves the phase by half of itself in each of
the second and third cycles after its sample, which is the 1.5-cycle latency
of the logic. Alpha and rho are fitted by least squares on a log scale from
three starts, bounded to 1e-4 to 2 and 1e-7 to 0.5. The closed-loop transfer
of the fitted gains is evaluated on 20000 points up to fR/2, and the first
fall below -3 dB (interpolated) and the largest magnitude are the figures.
With the planned gains (0.149 and 0.00245) the transfer gives 1.99 MHz and
0.76 dB.

The residual is the rms misfit over the largest phase error after the step.
By default ``step_fit`` raises above 0.25, which catches a correction of the
wrong sign. The model bench passes no limit and leaves the residual to the
row ``model_fit``. An open loop fits at the lower gain bounds and reads about
4 kHz. The host's FCW write reaches the accumulator a few cycles after its
cycle, so ``step_fit_search`` fits each candidate step edge and keeps the one
of least residual.

2.8 Lock hold
~~~~~~~~~~~~~

``lock_hold_time`` returns the first rise of lock only if the run ends at
least the least hold after it, lock is high at the end, and every fall after
the first rise lies within the clear window after a clearing write and is
followed by a rise within the relock time. Anything else raises ``NotHeld``
with the reason, and garbled input ``ValueError``.

2.9 Logic dump
~~~~~~~~~~~~~~

``read_vcd`` reads a VCD of one-bit wires, as ngspice's ``eprvcd`` writes
it, into times and values of each wire. An x or z bit, a wider wire, an
unknown identifier or a missing header raises. ``bus_at`` gives the unsigned
value of a bus, most significant bit first, at each of a list of times, and
raises before a wire's first change.

3 Input checks
--------------

Every function raises ``ValueError`` with the name of the input and what was
wrong. An array raises when it is missing, empty, shorter than needed, not
one-dimensional, not numeric or holds NaN or infinity, and a time or edge
array when it does not increase strictly. A ``wrdata`` file raises when it
is absent, has no data rows, no header and no names, a non-numeric or
missing field, scale columns that differ or fewer than two rows. Each
function adds its own cases, as listed below.

==============================  ==============================================================
Function                        Raises when
==============================  ==============================================================
``sideband_dbc``                Fewer than four whole reference periods, reference above half
                                the edge rate, or no modulation at all
``lock_check``                  Fewer than three samples, or an output phase without its limit
``phase_error_cycles``          Reference edges outside the span of the output edges
``average_power_mw``            Window empty or beyond the samples, supplies that differ
                                between currents and voltages, or a negative average
``agreement_pct``               A flat model trajectory, which has no peak
``largest_tone_dbc``            Fewer than 16 edges, a window under two periods of the lowest
                                offset, a highest offset at or above half the edge rate, or no
                                modulation
``step_fit``                    A zero step, a step edge that is not an integer or leaves under
                                60 cycles after it, or a residual above its limit
``response_figures``            A grid not increasing, a response that never falls below -3 dB
                                or is below it at the first point
``lock_hold_time``              Values other than 0 and 1, times that go back, or an end before
                                the last change
==============================  ==============================================================

An edge search that finds no crossing returns an empty array, and the
frequency and spur functions then raise on the short input.

4 Tests and results
-------------------

The tests are ``tests/test_measure_*.py``, ``tests/test_lock_hold.py`` and
``tests/test_process_cpu.py``. Their known answers include frequency errors
of +-12.5 and +250 ppm within 0.1 ppm, sidebands of -40 and -60 dBc within
0.1 dB at FCW 14.4 to 19.2 beside a stronger or weaker harmonic, tones of -33
and -45 dBc within 0.3 dB from 1.3 to 20.3 MHz, the planned gains at 2.0 MHz
and 0.77 dB with scaled gains recovered within 3 %, and a lock time refused
for the wrong-sign integral fault in the logic bench's cold start (Icarus).
Several also check that a factor of 2, a swapped sign or a swapped order is
caught, and the measure tests take failing inputs of Section 3. The ngspice
sample ``tests/cases/measure_supplies.cir`` writes the three ``wrdata`` files
kept beside it, with loads of 1.2 mW on ``vdd`` and 0.6 mW on ``vdda``. One
test runs it again with the installed ngspice and compares the result with
the stored files, so the tests need ngspice on the path.

On commit ae543ee, ``python3 -m pytest tests/test_measure_*.py
tests/test_lock_hold.py tests/test_process_cpu.py -q`` gave 318 passed in
11.6 s.

5 Open items
------------

No item of ``signoff/pending`` concerns the package. The spur run reads 4 or
5 reference periods, where the fitted line takes up to 0.386 dB off a
-40 dBc tone (Section 2.3).

6 Failures and fixes
--------------------

The failures met while writing the package are listed below with their cause
and fix.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Failure
     - Cause and fix
   * - The first triangle test read its falling edge 0.1 % of a period late
     - A waveform corner lay between the samples around the crossing. The
       test level was moved to 0.6 V, where no corner lies between them.
   * - A frequency test with 1 ps rms edge jitter on 541 edges missed its
       0.05 ppm tolerance
     - The jitter scattered the fit by about 0.25 ppm. The test uses 0.1 ps
       of jitter and a tolerance of 0.1 ppm, which still catches a doubled
       frequency or a swapped sign.
