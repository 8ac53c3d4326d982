.. ============================================================================
.. out_buffer.rst      Output clock buffer
.. ============================================================================

Output buffer
=============

1 Design
--------

The output buffer carries the DCO clock from the ``ckv_out`` tap to
``clk_out``, a clock-tree root of 1 pF. It is a chain of four inverters, so
the output has the polarity of the input. The first stage presents about
5 fF to the DCO tap, and each stage is about 3.6 times wider than the one
before. The last stage (wn=48u, wp=96u) was sized by extending the inverter
table from 500 fF to 1 pF, for 20 to 80 % edges under 100 ps at the slow
corner with some margin. Every PMOS is
twice its NMOS, and the chain has an even number of stages, so a rise and
fall imbalance in one stage is largely undone by the next.

The stage widths are listed below. Every device has L = 0.13 um and fingers
of 2 um or less.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Stage
     - wn (um)
     - wp (um)
     - Load
   * - 1
     - 1
     - 2
     - stage 2
   * - 2
     - 3.5
     - 7
     - stage 3
   * - 3
     - 13
     - 26
     - stage 4 and 8 fF of wire
   * - 4
     - 48
     - 96
     - ``clk_out``, 1 pF

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - ``in``
     - input
     - DCO tap ``ckv_out``
   * - ``out``
     - output
     - ``clk_out``, 1 pF clock-tree root
   * - ``vddo``
     - supply
     - 1.2 V output supply, kept apart from ``vdda`` and ``vdd``
   * - ``vss``
     - ground
     -

2 Operation
-----------

The load alone takes 1.3 mW at 900 MHz and 1.2 V. The chain's own gate and
junction capacitance and the crossover current of the last stage take the
rest. The duty cycle at the output is that of the DCO tap, moved by at most
0.6 % by the chain at every corner checked.

3 Results
---------

``benches/out_buffer.spice`` drives the buffer from the DCO's ``ckv_out``
tap, with the bias cell, the other taps loaded as in ``pll_analog`` and the
band pins driven by the logic's kit inverters. The band is the lowest whose
frequency at fine code 128 reaches 960 MHz, found by bisection over short
runs. The output carries 1 pF and 10 fF of wire, and ``vddo`` enters
through 1 ohm. ``edge_ps`` is the worse of the 20 to 80 % rise and fall
times, ``duty_pct`` and ``tap_duty_pct`` are taken over one cycle at the
output and at the tap, and ``power_mw`` over four cycles. The figures below
come from ``signoff sim signoff/kitdcsynth.toml out_buffer --corner C`` on
commit db7457b (tt) and 3678c00 (slow and fast, the same bench and cells).
CPU is for one run on one core.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``edge_ps``
     - ``duty_pct``
     - ``tap_duty_pct``
     - ``freq_mhz``
     - ``band_960``
     - ``power_mw``
     - CPU
   * - tt, 1.20 V, 25 C
     - 61.2
     - 51.66
     - 51.16
     - 973.9
     - 21
     - 2.12
     - 28 s
   * - slow: ss, 1.14 V, 125 C, wcs
     - 84.8
     - 53.31
     - 52.70
     - 960.2
     - 27
     - 1.86
     - 28 s
   * - fast: ff, 1.26 V, -40 C, bcs
     - 44.1
     - 50.41
     - 50.17
     - 985.0
     - 13
     - 2.40
     - 27 s

The duty cycle at the output follows the tap's, moved by 0.2 to 0.6 % by
the chain. The earlier bench drove the input from an ideal 50 % pulse
through 1 kohm, and gave the figures below (ngspice 45 outside
``signoff``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - ``edge_ps``
     - ``duty_pct``
     - ``power_mw``
   * - tt, 1.20 V, 25 C
     - 61.2
     - 50.16
     - 2.08
   * - slow: ss, 1.14 V, 125 C, wcs
     - 84.8
     - 50.27
     - 1.86
   * - fast: ff, 1.26 V, -40 C, bcs
     - 44.2
     - 49.88
     - 2.32
   * - ss, 1.14 V, -40 C, wcs
     - 76.6
     - 50.27
     - 1.86
   * - ff, 1.14 V, 125 C, bcs
     - 57.2
     - 49.80
     - 1.91
   * - sf, 1.14 V, 125 C, wcs
     - 70.6
     - 49.78
     - 1.88
   * - fs, 1.14 V, 125 C, wcs
     - 76.2
     - 50.29
     - 1.88

The crossings of process, passives, supply and temperature were run once,
outside CI, with ``benches/crossings.toml``, which lists the blocks'
benches and the four crossing corners. Each row below comes from ``signoff
sim benches/crossings.toml out_buffer --corner C``, run from the project root
on commit 3678c00, two runs at a time. CPU is for one run on one core.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``edge_ps``
     - ``duty_pct``
     - ``tap_duty_pct``
     - ``freq_mhz``
     - ``band_960``
     - ``power_mw``
     - CPU
   * - ss, 1.14 V, -40 C, wcs
     - 76.6
     - 54.54
     - 53.47
     - 987.9
     - 26
     - 1.92
     - 38 s
   * - ff, 1.14 V, 125 C, bcs
     - 57.2
     - 50.81
     - 50.71
     - 976.6
     - 20
     - 1.94
     - 36 s
   * - ss, 1.14 V, 125 C, bcs
     - 84.9
     - 53.22
     - 52.61
     - 965.9
     - 26
     - 1.88
     - 34 s
   * - ff, 1.26 V, -40 C, wcs
     - 44.1
     - 51.65
     - 51.25
     - 976.6
     - 19
     - 2.36
     - 44 s

Every crossing meets the edge and duty-cycle rows. At ss, 1.14 V and -40 C
the duty cycle of 54.54 % lies 0.46 % inside the row, most of it from the
DCO tap (53.47 %).

At 900 MHz the power is 1.95 mW (tt), 1.74 mW (slow) and 2.17 mW (fast),
against the 2.3 mW budget at the typical corner. With 300 ps input edges the
figures at tt and at the slow corner change by less than 0.5 ps and 0.3 %.
The required values are edges under 100 ps and a duty cycle of 50 +- 5 %.

4 Design notes
--------------

4.1 Wide single-finger devices switch slowly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first inverter table drew every device as one finger, and its 16 um
inverter (wp = 32 um) took 1.6 times as long as its 8 um one to rise into
the same fan-out of four. In the kit's PMOS model the drive per micron of a
single finger is nearly flat up to 12 um and falls beyond it, so a 32 um finger carries about the current of 16 um. A
32 um PMOS in eight fingers carries twice the current of the same width in
one. The table now splits every device into fingers of at most 2 um, and the
buffer is drawn the same way.
