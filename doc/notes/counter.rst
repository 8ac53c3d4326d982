.. ============================================================================
.. counter.rst      Counter: design, bench and failures
.. ============================================================================

Counter
=======

1 Design
--------

The counter (``cells/counter.spice``) counts rising edges of ckv in a 5-bit
synchronous binary count held in five TSPC flops. A static register of five
transmission-gate master-slave flops samples the count on the rising edge of
ckr and drives ``cnt[4:0]`` into the logic. Every device is a kit
``sg13_lv`` transistor at the minimum length of 0.13 um.

ckv enters through two inverters that give the flops edges well under
100 ps at the slow corner, because a TSPC flop fails with a slow clock edge.
Each TSPC flop is the nine-transistor rising-edge type with an output
inverter, so ``q`` is a static copy of the state and ``qb`` is the dynamic
output node. Bit 0 toggles from its own ``qb``. Bits 1 to 4 take the next
state from static CMOS: bit 1 is an XOR of ``q1`` and ``q0`` (an AOI21 with a
NOR), and bits 2 to 4 are the XNOR of the bit with the NAND of the lower
bits (an OAI21 with a NAND). ckr is buffered inside the cell into both
phases of the register clock.

The count changes a little after each ckv rising edge, and ckr rises about
the same time after a ckv falling edge (see the retimer). The register
therefore samples about half a DCO period away from any change of the count,
and the two delays track over process, supply and temperature.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - ``ckv``
     - input
     - DCO clock (``ckv_cnt``), counted on its rising edge
   * - ``ckr``
     - input
     - Retimed reference, samples the count on its rising edge
   * - ``cnt4`` to ``cnt0``
     - output
     - Sampled count, ``cnt4`` is the MSB, each loaded by about 5 fF
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V digital supply and ground

The cell holds 201 transistors: 55 in the count flops, 58 in the carry
logic, 8 in the two clock buffers and 80 in the register. One wire load is
estimated (``cw_ck``, 3 fF for the 15 um clock spine).

2 Bench
-------

``benches/counter_check.spice`` drives ckv at 1.2 GHz from a pulse source
through 100 ohm and a kit inverter (``sg13g2_inv_1``), with 6 fF of wire.
ckr comes from the retimer cell, fed by a 50 MHz reference through another
kit inverter, so the sample instant is the real one. The counts are loaded
with 5 fF each and ckr with 30 fF. The count is read just before each of ten
ckr falling edges, where the logic captures it.

The reference is exactly 24 DCO periods, so every sample must advance the
count by 24 modulo 32. The offset shared by most samples is taken as the
start state, and ``count_errors`` is the number of samples that differ from
it. Edges of ckr before the first reference edge come from the retimer's
power-up state and are skipped. ``power_mw`` is the counter's own supply
power at 900 MHz over two reference periods of a second run, and
``power_1g2_mw`` is the same over the ten samples at 1.2 GHz. The deck also
prints the retimer's supply power at 900 MHz as ``retimer_power_mw``.

3 Results
---------

The figures below come from ngspice runs of the bench outside signoff, with
the kit models of the named corner, ``.param vdd`` and ``.temp`` set as
listed. The tt and slow rows were run with an earlier retimer, whose clock
came through three inverters, and the fast rows with the present one. The
crossing of slow transistors cold has not been run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - ``count_errors``
     - ``power_mw``
     - ``power_1g2_mw``
     - ``retimer_power_mw``
   * - tt, 1.20 V, 25 C
     - 0
     - 0.092
     - 0.121
     - 0.030
   * - slow, ss 1.14 V 125 C
     - 0
     - 0.080
     - 0.107
     - 0.023
   * - fast, ff 1.26 V -40 C
     - 0
     - 0.105
     - 0.138
     - 0.027
   * - fast hot, ff 1.14 V 125 C
     - 0
     - 0.088
     - 0.116
     - 0.023

The budget is 0.4 mW at 900 MHz, so the counter runs at about a quarter of
it. The fast corner at 1.4 GHz and the slow corner at 1.2 GHz were also run
with a 100 MHz ckr in a scratch deck, with no wrong increment of the internal
count over 40 cycles.

4 Failures met
--------------

The first clock buffer (0.4/0.6 um then 1.2/1.8 um) gave the flops edges of
74 ps and a delay of 96 ps at the typical corner, which would pass 100 ps at
the slow corner. It was widened to 0.6/0.9 um and 2.4/3.6 um, which gives
58 ps edges at the slow corner.

The first bench counted one error at the slow corner. The retimer's power-up
state gave a ckr pulse in the first nanosecond, and the bench read that as
its first sample. The bench now skips ckr edges before the first reference
edge.
