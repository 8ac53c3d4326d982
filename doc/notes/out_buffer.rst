.. ============================================================================
.. out_buffer.rst      Output clock buffer
.. ============================================================================

Output buffer
=============

1 Design
--------

The output buffer (``cells/out_buffer.spice``) carries the DCO clock from
the ``ckv_out`` tap to ``clk_out``, a clock-tree root of 1 pF. It is a
chain of four inverters, so the output has the polarity of the input, and
each stage is about 3.6 times wider than the one before. Every PMOS is
twice its NMOS, and the even number of stages undoes most of a rise and
fall imbalance of one stage, so the output's duty cycle is that of the
DCO tap. Every device has L = 0.13 um and fingers of at most 2 um, because
a wide single finger of the kit's PMOS carries far less than its width
(Section 5). The stages are listed below.

=====  =======  =======  ======================================================
Stage  wn (um)  wp (um)  Load and reason
=====  =======  =======  ======================================================
1      1        2        Stage 2, about 5 fF on the DCO tap
2      3.5      7        Stage 3, taper of 3.5
3      13       26       Stage 4 and 8 fF of wire, taper of 3.7
4      48       96       ``clk_out``, 1 pF in 85 ps at slow (inverter table
                         extended from 500 fF to 1 pF)
=====  =======  =======  ======================================================

The ports are listed below.

========  =========  =========================================================
Port      Direction  Function
========  =========  =========================================================
``in``    input      DCO tap ``ckv_out``
``out``   output     ``clk_out``, 1 pF clock-tree root
``vddo``  supply     1.2 V output supply, kept apart from ``vdda`` and ``vdd``
``vss``   ground     Ground, ``vsso`` in ``pll_analog``
========  =========  =========================================================

The load alone takes 1.3 mW at 900 MHz and 1.2 V, and the chain's own
capacitance and the crossover current of the last stage take the rest.

2 Bench
-------

``benches/out_buffer.spice`` drives the buffer from the DCO's ``ckv_out``
tap, with the bias cell, the other taps loaded as in ``pll_analog``, the
band pins driven by the logic's kit inverters and the fine code at 128.
The band is the lowest whose frequency at code 128 reaches 960 MHz, found
by bisection over 20 ns runs at 20 ps. The output carries 1 pF and 10 fF
of wire, and ``vddo`` enters through 1 ohm. A 20 ns run at 5 ps then gives
the figures over output cycles 10 to 14. The rows printed are listed
below.

================  =============================================================
Row               Definition
================  =============================================================
``edge_ps``       Worse of the 20 to 80 % rise time of cycle 11 and fall time
                  of cycle 10 (row ``out_edge``, at most 100 ps)
``duty_pct``      High time of cycle 14 over the mean period of cycles 10 to 14
                  (rows ``out_duty_low`` and ``out_duty_high``, 45 to 55 %)
``tap_duty_pct``  The same at ``ckv_out``
``freq_mhz``      Frequency over cycles 10 to 14
``band_960``      Band used
``power_mw``      ``vddo`` power over cycles 10 to 14
================  =============================================================

3 Results
---------

No run log is kept in the repository. The rows ``out_edge``,
``out_duty_low`` and ``out_duty_high`` are in the results table of the
README (Section 1), from the clean-clone CI run of commit 6adf58a on the
extracted DCO. The figures below come from ``signoff sim
signoff/kitdcsynth.toml out_buffer --corner C`` on commit db7457b (tt) and
3678c00 (slow and fast, the same bench and cells), and from the crossings
(``signoff sim benches/crossings.toml out_buffer --corner C`` on commit
3678c00, outside CI). The DCO was then a schematic, so its bands and duty
cycle differ from the drawn DCO's. Edges are in ps, duty cycles in percent,
frequencies in MHz and power in mW, and CPU is for one run on one core.

======================  ====  =====  ========  =====  ====  =====  ====
Corner                  Edge  Duty   Tap duty  Freq   Band  Power  CPU
======================  ====  =====  ========  =====  ====  =====  ====
tt                      61.2  51.66  51.16     973.9  21    2.12   28 s
slow                    84.8  53.31  52.70     960.2  27    1.86   28 s
fast                    44.1  50.41  50.17     985.0  13    2.40   27 s
ss, 1.14 V, -40 C, wcs  76.6  54.54  53.47     987.9  26    1.92   38 s
ff, 1.14 V, 125 C, bcs  57.2  50.81  50.71     976.6  20    1.94   36 s
ss, 1.14 V, 125 C, bcs  84.9  53.22  52.61     965.9  26    1.88   34 s
ff, 1.26 V, -40 C, wcs  44.1  51.65  51.25     976.6  19    2.36   44 s
======================  ====  =====  ========  =====  ====  =====  ====

The chain moves the duty cycle by 0.2 to 0.6 % from the tap's. At ss,
1.14 V and -40 C the duty cycle lies 0.46 % inside the row, most of it
from the DCO tap. At 900 MHz the power is 1.95, 1.74 and 2.17 mW at tt,
slow and fast (first cut, commit 2a194bd, driven from an ideal pulse
through 1 kohm, scratch runs), against the architecture's 2.3 mW at tt.
There, 300 ps input edges changed the figures at tt and slow by under
0.5 ps and 0.3 %.

4 Open items
------------

The figures of Section 3 other than the rows predate the drawn DCO, and
the crossings were not run on it (``crossings`` in ``signoff/pending``).
The duty rows follow the DCO's tap stages, which were sized for a ring
swing near 1.04 V. A saturated DCO head with a ring near 0.85 V read
``duty_pct`` 56.6 % at tt and 58.0 % at slow (DCO note, Section 5.1).

5 Failures and fixes
--------------------

Each failure met on the output buffer is listed below with its cause and
fix.

- **Wide single fingers switch slowly.** The first inverter table drew
  every device as one finger, and its 16 um inverter took 1.6 times as
  long as its 8 um one to rise into a fan-out of four. The kit's PMOS
  drive per micron falls beyond about 12 um of finger, so a 32 um finger
  carries about the current of 16 um. The table and the buffer use fingers
  of at most 2 um (first cut, commit 2a194bd).
