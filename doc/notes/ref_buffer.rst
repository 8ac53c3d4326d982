.. ============================================================================
.. ref_buffer.rst      Reference input buffer
.. ============================================================================

Reference buffer
================

1 Design
--------

The reference buffer squares the 50 MHz reference for the TDC and the
retimer. A six-transistor Schmitt stage takes the slow input edges, and a
taper of three inverters drives the output, so the output has the polarity
of the input. The feedback devices of the Schmitt stage are half the width
of the input devices at their side, which places the thresholds near 0.75 V
and 0.48 V at the typical corner.

The last inverter (wn=4u, wp=8u in fingers of 2 um) was sized from the
inverter table for edges under 70 ps into 50 fF at the slow corner. The
stages before it grow by about 2.5 to 3 each from a Schmitt stage whose
input devices are 1 um (PMOS) and 0.5 um (NMOS).

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - ``in``
     - input
     - Reference from the pin, edges up to 2 ns
   * - ``out``
     - output
     - ``fref_b``, to the TDC reference driver and the retimer
   * - ``vdd``
     - supply
     - 1.2 V digital supply
   * - ``vss``
     - ground
     -

2 Operation
-----------

The delay from input to output is dominated by the input edge. With 2 ns
edges the output follows the input by 0.65 to 0.96 ns across the corners.
The TDC and the retimer both take ``fref_b``, so this delay is common to
both and appears only as a fixed phase offset.

Note that a change of the supply moves the switching thresholds, and with
slow input edges this changes the delay. At the typical corner the rising
delay changes by about 0.9 ps per mV when the supply and the input swing move
together.

3 Results
---------

The figures below come from ``benches/ref_buffer.spice`` run with ngspice 45
and the kit's corner sections. The deck was not run through ``signoff``
because the bench is not yet listed in the configuration. The bench drives
one copy with a 50 MHz clock of 2 ns edges through 100 ohm and a second
copy with a 1 us ramp each way, and loads both with 30 fF (TDC reference
driver), 5 fF (retimer) and 8 fF of wire. ``edge_ps`` is the worse of the
20 to 80 % rise and fall times and ``delay_ps`` the worse of the two edge
delays.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Corner
     - ``hysteresis_mv``
     - ``edge_ps``
     - ``delay_ps``
     - ``power_uw``
   * - tt, 1.20 V, 25 C
     - 277
     - 36.5
     - 760
     - 8.9
   * - slow: ss, 1.14 V, 125 C, wcs
     - 256
     - 51.0
     - 883
     - 7.6
   * - fast: ff, 1.26 V, -40 C, bcs
     - 281
     - 26.5
     - 654
     - 10.7
   * - ss, 1.14 V, -40 C, wcs
     - 367
     - 45.0
     - 959
     - 7.5
   * - ff, 1.14 V, 125 C, bcs
     - 203
     - 35.7
     - 672
     - 8.9

The crossings of process, passives, supply and temperature were run once,
outside CI, with ``benches/crossings.toml``, which lists the blocks'
benches and the four crossing corners. Each row below comes from ``signoff
sim benches/crossings.toml ref_buffer --corner C``, run from the project root
on commit 3678c00, two runs at a time. CPU is for one run on one core.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``hysteresis_mv``
     - ``edge_ps``
     - ``delay_ps``
     - ``power_uw``
     - CPU
   * - ss, 1.14 V, -40 C, wcs
     - 367
     - 45.0
     - 959
     - 7.5
     - 19 s
   * - ff, 1.14 V, 125 C, bcs
     - 203
     - 35.7
     - 672
     - 8.9
     - 20 s
   * - ss, 1.14 V, 125 C, bcs
     - 256
     - 51.0
     - 883
     - 7.6
     - 19 s
   * - ff, 1.26 V, -40 C, wcs
     - 281
     - 26.5
     - 654
     - 10.7
     - 19 s

Every crossing meets the hysteresis and edge rows.
The required values are a hysteresis of at least 100 mV, edges under 100 ps
and about 0.1 mW at 50 MHz.

4 Design notes
--------------

4.1 Threshold transient stopped at the Schmitt switching point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 1 ns maximum step the ramp transient stopped at 0.63 us with
"timestep too small", exactly where the ramped copy switched. The
regenerative edge of the Schmitt stage is far shorter than 1 ns, and the
solver failed to follow it from a long step. The ramp run now uses a 200 ps
step, which passes at every corner and reads the same thresholds within
2 mV.
