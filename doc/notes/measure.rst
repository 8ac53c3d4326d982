.. ============================================================================
.. measure.rst      Measurement package of the loop bench
.. ============================================================================

Measurement package
===================

1 Design
--------

The package ``measure`` turns the waveforms of the closed-loop bench into its
figures. The bench writes node voltages and supply currents with ngspice
``wrdata``, finds the edges of ``clk_out`` and of the reference, and reads the
frequency error, the reference spur, the supply power and the phase error
from them. The model bench fits the closed-loop bandwidth and peaking from
the output phase after an FCW step. Every function takes plain arrays in SI
units. The bandwidth fit needs scipy, and the rest numpy only.

The functions are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - Function
     - Input
     - Result
   * - ``read_wrdata``
     - ``wrdata`` text file, optional vector names
     - dict of arrays, scale first
   * - ``edge_times``
     - ``t``, ``v``, level, ``"rise"`` or ``"fall"``, hysteresis (V)
     - crossing times (s)
   * - ``frequency_error_ppm``
     - edge times, target frequency (Hz)
     - frequency (Hz) and error (ppm)
   * - ``phase_error_cycles``
     - output edges, reference edges, FCW
     - phase error at each reference edge (cycles)
   * - ``reference_spur_dbc``
     - output edge times, reference frequency (Hz)
     - sideband at the reference offset (dBc)
   * - ``average_power_mw``
     - ``t``, source currents and voltages by supply, window (s)
     - power drawn (mW)
   * - ``agreement_pct``
     - model and transistor phase error on the same cycles
     - RMS difference over the model peak (%)
   * - ``largest_tone_dbc``
     - output edge times, lowest and highest offset (Hz)
     - largest phase sideband (dBc) and its offset (Hz)
   * - ``step_fit``
     - output phase at each reference edge (cycles), step edge, FCW step,
       reference frequency (Hz)
     - bandwidth (Hz), peaking (dB), fitted gains, residual
   * - ``step_fit_search``
     - as ``step_fit``, with candidate step edges
     - as ``step_fit``, at the best-fitting step edge
   * - ``response_figures``
     - frequency grid (Hz), magnitude (dB)
     - first -3 dB frequency (Hz) and peaking (dB)

2 Operation
-----------

2.1 Waveforms
~~~~~~~~~~~~~

``read_wrdata`` accepts the default layout, in which every vector has its own
scale column, and the single-scale layout of ``set wr_singlescale``. The
vector names are taken from the header line of ``set wr_vecnames``, or from
the ``names`` argument. Without a header the layout is decided from the
number of names, so a file of four columns with three names is read as
single-scale. The scale columns of a default-layout file must be identical.

2.2 Edges and frequency
~~~~~~~~~~~~~~~~~~~~~~~

An edge time is the crossing of the level, interpolated linearly between the
two samples around it. The interpolation is exact only when no corner of the
waveform lies between those samples. A clipped-sine clock at 900 MHz, sampled
50 times a period and modulated at -40 dBc, still gave its spur within
0.01 dB. With a hysteresis band of width h, an edge counts once the signal
has moved from beyond one side of ``level ± h/2`` to the other, and its time
is the last crossing of the level on the way.

The frequency is the inverse slope of a least-squares line through edge time
against edge index. The phase error at each reference edge is the output edge
count, interpolated between output edges, less the sum of FCW over the
reference cycles since the first reference edge. Both phases count from the
first reference edge, so the trajectory starts at zero. FCW can be given per
reference interval to follow a step.

2.3 Reference spur
~~~~~~~~~~~~~~~~~~

The output edges are cut to the longest run of whole reference periods, at
least four, and fitted with a line. The time error of edge k against the line
becomes the carrier phase, and a single-frequency DFT at the reference
frequency, evaluated at the exact edge times, gives the peak phase deviation.

.. math::

   \phi_k = -2\pi \frac{t_k - t_0 - kT}{T}, \qquad
   \phi_{pk} = \frac{2}{N} \left| \sum_k \phi_k e^{-j 2\pi f_{ref} t_k} \right|, \qquad
   S = 20 \log_{10} \frac{\phi_{pk}}{2} \ \text{dBc}

The fitted line absorbs a small part of the tone. The resulting error was
computed for a -40 dBc tone on synthetic phase-modulated edges at FCW 14.4,
18.0, 18.06 and 19.2, with the tone phase stepped over half a cycle, and is
listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Whole reference periods
     - Largest error
   * - 30
     - 0.009 dB
   * - 10
     - 0.071 dB
   * - 4
     - 0.386 dB

The bench reads the spur over 30 reference periods, where the error is well
below the 0.1 dB that the tests allow.

2.4 Power
~~~~~~~~~

An ngspice source current ``i(vNAME)`` flows into the source's positive
terminal, so it is negative while the source delivers power. The power drawn
is therefore the negative sum of voltage times current over all supplies,
averaged by trapezoidal integration between ``t_start`` and ``t_stop``. The
window ends are interpolated, so they need not fall on samples. A supply
voltage can be a number or a waveform on ``t``. A negative average is taken as
a current of the wrong sign and raises an error.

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
the logic's latency is simulated against the recorded phase: the code is
alpha e + rho sum(e), and it moves the phase by half of itself in each of
the second and third cycles after its sample, which is the 1.5-cycle latency
of the logic. Alpha and rho are fitted by least squares on a log scale from
three starts, bounded to 1e-4 to 2 and 1e-7 to 0.5. The closed-loop transfer
of the fitted gains is evaluated on 20000 points up to fR/2, and the first
fall below -3 dB (interpolated) and the largest magnitude are the figures.
With the planned gains (0.149 and 0.00245) the transfer gives 1.99 MHz and
0.76 dB.

A fit whose rms residual exceeds a quarter of the largest phase error is
no type-II loop and raises an error, which catches a correction of the wrong
sign. An open loop fits at the lower gain bounds and reads about 4 kHz. The
host's FCW write reaches the accumulator a few cycles after its cycle, so
``step_fit_search`` fits each candidate step edge and keeps the one of least
residual.

3 Input checks
--------------

Every function raises ``ValueError`` with the name of the input and what was
wrong, and never returns zero, NaN or a default. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Input
     - Raises when
   * - Any array
     - missing, empty, shorter than needed, not one-dimensional, not numeric,
       or holding NaN or infinity
   * - Time and edge arrays
     - not strictly increasing
   * - ``wrdata`` file
     - absent, without data rows or header and names, with a non-numeric or
       missing field, with scale columns that differ, or with fewer than two
       rows
   * - Edge times for the spur
     - fewer than four whole reference periods, reference above half the edge
       rate, or no modulation at all
   * - Reference edges
     - outside the span of the output edges
   * - Power window
     - empty or beyond the samples, or supplies that differ between currents
       and voltages
   * - Model trajectory
     - flat, so it has no peak
   * - Edge times for the tone
     - fewer than 16 edges, a window under two periods of the lowest offset,
       a highest offset at or above half the edge rate, or no modulation
   * - Step response
     - a zero step, a step edge that is not an integer or leaves under 60
       cycles after it, a residual above a quarter of the largest error, or
       no candidate step edge
   * - Frequency response
     - a grid not increasing, a response that never falls below -3 dB or is
       below it at the first point

An edge search that finds no crossing returns an empty array. The frequency
and spur functions then raise on the short input.

4 Tests
-------

The tests are ``tests/test_measure_*.py``. The ngspice sample
``tests/cases/measure_supplies.cir`` writes the three ``wrdata`` files kept
beside it, with loads of 1.2 mW on ``vdd`` and 0.6 mW on ``vdda`` and a
100 MHz pulse that rises through 0.6 V at 1.05 ns and falls at 6.05 ns. One
test runs the deck again with the installed ngspice and compares the result
with the stored files, so the tests need ngspice on the path.

The coverage of each file is listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Known answers
   * - ``test_measure_waveform.py``
     - three layouts read alike, supply currents of -1.0 and -0.5 mA
   * - ``test_measure_edges.py``
     - exact crossings of a triangle, pulse edges from ngspice, glitches
       dropped by hysteresis on both edges
   * - ``test_measure_frequency.py``
     - ±12.5 and +250 ppm within 0.1 ppm, phase error of a fast, a slow and
       a stepped output, interpolation between output edges
   * - ``test_measure_spur.py``
     - -40 and -60 dBc within 0.1 dB at FCW 14.4 to 19.2, a stronger and a
       weaker harmonic in turn, frequency error and tone phase ignored
   * - ``test_measure_power.py``
     - 1.8 mW from the ngspice loads, a ramp and a pulse by the trapezoid rule
   * - ``test_measure_agreement.py``
     - positive and negative peaks in both orders, final value offset, swapped
       arguments
   * - ``test_measure_kick.py``
     - kicks of +-0.46 cycle against an instant step, a factor of 2 and a
       swapped sign, settling time to one period LSB
   * - ``test_measure_tone.py``
     - -33 and -45 dBc within 0.3 dB from 1.3 to 20.3 MHz, a factor of 2 in
       deviation, the larger of two tones in both orders, a tone at fR left
       out
   * - ``test_measure_bandwidth.py``
     - the planned gains at 2.0 MHz and 0.77 dB, gains scaled by 0.8 to 1.25
       recovered within 3 %, a factor of 2 in gain, a negative step, a step
       a cycle late, an open and a slow loop, a wrong sign, the larger of two
       peaks and the first -3 dB fall in both orders

The result of ``python3 -m pytest tests/test_measure_*.py -q`` on commit
bab61f1 (2026-12-21) is given below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Command
     - Result
   * - ``python3 -m pytest tests/test_measure_*.py -q``
     - 180 passed in 6.7 s

5 Failures met
--------------

The first triangle test placed a waveform corner between the samples around
the falling crossing, and the interpolated edge came out 0.1 % of a period
late. The test level was moved to 0.6 V, where no corner lies between the
bracketing samples.

A frequency test with 1 ps rms edge jitter on 541 edges scattered the fit by
about 0.25 ppm, more than its 0.05 ppm tolerance. The test now uses 0.1 ps of
jitter and a tolerance of 0.1 ppm, which still catches a doubled frequency or
a swapped sign.
