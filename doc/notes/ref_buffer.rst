.. ============================================================================
.. ref_buffer.rst      Reference input buffer
.. ============================================================================

Reference buffer
================

1 Design
--------

The reference buffer (``cells/ref_buffer.spice``) squares the 50 MHz
reference for the TDC and the retimer. A six-transistor Schmitt stage
takes the slow input edges, and a taper of three inverters drives the
output, so the output has the polarity of the input. The feedback devices
are half the width of the input devices at their side, which places the
thresholds near 0.75 V and 0.48 V at tt. Every device has L = 0.13 um. The
stages are listed below.

================  =======  =======  ===========================================
Stage             wn (um)  wp (um)  Reason
================  =======  =======  ===========================================
Schmitt input     0.5      1        Two in series at each side, small pin load
Schmitt feedback  0.25     0.5      Half the input devices, set the thresholds
Taper 1           0.6      1.2      Taper of 3 from the Schmitt stage
Taper 2           1.5      3        Taper of 2.5
Output            4        8        45 fF in under 70 ps at slow, fingers of
                                    2 um
================  =======  =======  ===========================================

The ports are listed below.

=======  =========  =======================================================
Port     Direction  Function
=======  =========  =======================================================
``in``   input      Reference from the pin, edges up to 2 ns
``out``  output     ``fref_b``, to the TDC reference driver and the retimer
``vdd``  supply     1.2 V digital supply
``vss``  ground     Ground, shared with the TDC and the other digital blocks
=======  =========  =======================================================

With 2 ns input edges the output follows the input by 0.65 to 0.96 ns
over the corners. The TDC and the retimer both take ``fref_b``, so this
delay is a common phase offset. A change of the supply moves the
thresholds, and with slow input edges the delay: at tt the rising delay
moves by about 0.9 ps per mV when the supply and the input swing move
together (first cut, commit 2a194bd, scratch run).

2 Bench
-------

``benches/ref_buffer.spice`` holds two copies of the cell, each with
40 fF of pad wire on its input and 30 fF (TDC reference driver), 5 fF
(retimer) and 8 fF of wire on its output. One copy is driven by a 50 MHz
clock with 2 ns edges through 100 ohm and has its own supply for the power
figure. The other takes a 1 us ramp each way, which keeps the threshold
error under 1 mV. A 2 us transient at 200 ps gives the thresholds, and a
130 ns transient at 5 ps the edges, delays and power. The rows printed
are listed below.

=================  ============================================================
Row                Definition
=================  ============================================================
``hysteresis_mv``  Input at the output's rising crossing of half supply less
                   that at its falling one, on the ramp (row
                   ``ref_hysteresis``, at least 100 mV)
``edge_ps``        Worse of the 20 to 80 % rise and fall times of the third
                   clock cycle (row ``ref_edge``, at most 100 ps)
``delay_ps``       Worse of the rising and falling delays at half supply, third
                   cycle
``power_uw``       Clocked copy's supply power from 50 to 130 ns
=================  ============================================================

3 Results
---------

No run log is kept in the repository. The rows ``ref_hysteresis`` and
``ref_edge`` are in the results table of the README (Section 1), from the
clean-clone CI run of commit 6adf58a. The figures below come from scratch
runs of the first cut at tt and fast (commit 2a194bd, ngspice 45 with the
kit's corner sections, outside ``signoff``) and from the crossings
(``signoff sim benches/crossings.toml ref_buffer --corner C`` on commit
3678c00, outside CI, 19 to 20 s of CPU each). The cell is unchanged since
the first cut.

======================  =================  ===========  ============  ============
Corner                  ``hysteresis_mv``  ``edge_ps``  ``delay_ps``  ``power_uw``
======================  =================  ===========  ============  ============
tt                      277                36.5         760           8.9
fast                    281                26.5         654           10.7
ss, 1.14 V, -40 C, wcs  367                45.0         959           7.5
ff, 1.14 V, 125 C, bcs  203                35.7         672           8.9
ss, 1.14 V, 125 C, bcs  256                51.0         883           7.6
ff, 1.26 V, -40 C, wcs  281                26.5         654           10.7
======================  =================  ===========  ============  ============

Every run meets the hysteresis and edge rows, and the power is well under
the architecture's 0.1 mW at 50 MHz.

4 Failures and fixes
--------------------

- **Threshold run stopped at the switching point.** With a 1 ns maximum
  step the ramp transient stopped at 0.63 us with "timestep too small",
  where the ramped copy switched, because the Schmitt stage's
  regenerative edge is far shorter than the step. The ramp run uses a
  200 ps step, which reads the same thresholds within 2 mV (first cut,
  commit 2a194bd).
