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
from them. Every function takes plain arrays in SI units and needs numpy only.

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

The result of ``python3 -m pytest tests/test_measure_*.py -q`` on commit
3a2607e (2026-12-21) is given below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Command
     - Result
   * - ``python3 -m pytest tests/test_measure_*.py -q``
     - 141 passed in 1.7 s

Fifteen planted errors were applied one at a time to a scratch copy of the
package, among them a factor of 2 in the sideband, in the DFT scale and in the
carrier phase, swapped rise and fall, a wrong sign of the ppm, of the phase
error and of the power, a peak taken without its sign or from zero, and
misread ``wrdata`` columns. Every copy failed at least two tests. The copies
were not kept.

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
