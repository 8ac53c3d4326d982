.. ============================================================================
.. counter.rst      Counter: design, bench and failures
.. ============================================================================

Counter
=======

1 Design
--------

The counter (``cells/counter.spice``) counts rising edges of ckv in a 5-bit
synchronous binary count held in five TSPC flops. A static register of
seven transmission-gate master-slave flops samples the count and the wrap
count on the rising edge of ckr and drives ``cnt[4:0]`` and ``wrap[1:0]``
into the logic. Every device is a kit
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

A wrap count beside the binary count tells the band search how many times
the count passed 31 between two ckr edges, so that 50 edges never read as
18. It is a 2-bit saturating count of the carries out of bit 4, held in two
TSPC flops on the same clock as the count. A carry is decoded as the state
11111 (the NAND of bits 0 to 3 that bit 4 uses, with bit 4), so the flops
see it a whole ckv period before the edge that wraps. The wrap count is
sampled with the count on the rising edge of ckr, and then restarts.

The restart is taken one ckv edge after the first edge that sees ckr high.
Two TSPC flops clocked by ckv hold ckr and its delayed copy, and their AND
holds the wrap flops' input at the restart value for exactly one ckv period.
A third TSPC flop holds the carry of the previous edge, so the restart
loads that carry or the present one (two carries are 32 edges apart). Every
input of the wrap flops then has a whole ckv period to settle, and only the
first ckr flop sees ckr half a period before its edge, as the sample
register does.

The count changes a little after each ckv rising edge, and ckr rises about
the same time after a ckv falling edge (see the retimer). The register
therefore samples about half a DCO period away from any change of the count
or the wrap count, and the two delays track over process, supply and
temperature.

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
   * - ``wrap1``, ``wrap0``
     - output
     - Sampled wrap count, min(3, carries out of bit 4 since the previous
       ckr edge), ``wrap1`` is the MSB
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V digital supply and ground

The cell holds 338 transistors: 55 in the count flops, 58 in the carry
logic, 105 in the wrap count (five TSPC flops and 50 logic devices), 8 in
the two clock buffers and 112 in the seven register flops. The ckv buffer
drives the 44 clock gates of eleven flops. One wire load is estimated
(``cw_ck``, 7 fF for the 33 um clock spine).

2 Bench
-------

``benches/counter_check.spice`` drives ckv from a pulse source through
100 ohm and a kit inverter (``sg13g2_inv_1``), with 6 fF of wire. ckr comes
from the retimer cell, fed through another kit inverter by a reference whose
rising edges are spaced by gaps that are not whole numbers of DCO periods.
The reference is high for 8 DCO periods after each edge, or for 3 where the
gap is shorter than 11 periods and after the last edge of the 345 MHz and
cold cases. The sample instant
is therefore the real one, and every bit of the count changes between
samples. The counts and wrap bits are loaded with 5 fF each and ckr with
30 fF. The deck runs four cases and writes the waveforms of each for
``benches/counter_check.py``, which reads them with ``measure/counter.py``.

The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Case
     - ckv
     - Temperature
     - Reference gaps (DCO periods)
   * - ``960``
     - 961.3 MHz
     - corner's
     - 19.23, 25.67, 9.38, 6.91, 33.14, 12.52
   * - ``low``
     - 345 MHz
     - corner's
     - 7.23, 7.67, 6.38, 6.91, 6.14, 6.52
   * - ``cold``
     - 961.3 MHz
     - -40 C
     - 19.23, 32.61, 97.86, 6.91, 63.52, 12.52
   * - ``top``
     - 1019.6 to 1660.1 MHz
     - corner's
     - 19.23, 25.67, 9.38, 6.91, 33.14, 12.52

The 345 MHz case is the lowest band at the slow corner. Its gaps lie near
the real reference period there (6.9 DCO periods). The cold case at the
slow corner is ss, 1.14 V and -40 C, and its gaps give wrap counts of 0 to 3,
and a saturated count after 98 periods. The top case is the highest
frequency that the extracted DCO reaches at the corner, band 31 and fine
code 255, which the band search can probe. Its frequency is the
``f_max_mhz`` of ``dco_tuning`` on commit 715e66a (1019.6, 1355.8 and
1660.1 MHz at slow, tt and fast), picked by the corner's supply, and it
runs with the gaps of the 961.3 MHz case, with ckv from the same pulse
source. A crossing takes the value of its supply, so at ff, 1.14 V and
125 C the case runs at 1019.6 MHz, below that DCO's top.

For every sample the script counts the rising edges of ckv between the
previous ckr rising edge and this one, in the waveform. The count must move
by that number modulo 32, and the wrap count must equal min(3, carries),
where the carries are the previous count plus the edges, divided by 32. The
count and wrap bits are read just before the ckr falling edge that follows
each sample, where the logic captures them. Edges of ckr before the first
reference edge come from the retimer's power-up state and are skipped. The
figures are listed below. The script fails, and prints neither error count,
if a case gives fewer than six checked samples, if the expected counts of a
case hold any bit at one level (a stuck bit could then pass), or if the
expected wrap counts over all cases do not include 0, 1, 2 and 3.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - ``count_errors``
     - Samples whose count is off, over all four cases
   * - ``wrap_errors``
     - Samples whose wrap count is off, over all four cases
   * - ``power_mw``
     - Counter supply power over the 961.3 MHz case
   * - ``retimer_power_mw``
     - Retimer supply power over the same case

The operating point of the TSPC flops' floating nodes did not converge in
some decks (Section 4), so every run starts with ``uic``, from zero with its
supplies up.

3 Results
---------

The figures below come from ``signoff sim signoff/kitdcsynth.toml
counter_check --corner C`` on commit e887cc0, two runs at a time on a
machine that ran other simulations as well. Power is at 961.3 MHz. CPU is
``deck_cpu_s``, and the top case took 37 to 62 s of it (ngspice's analysis
time of that case).

.. list-table::
   :header-rows: 1

   * - Corner
     - Top case
     - ``count_errors``
     - ``wrap_errors``
     - ``power_mw``
     - ``retimer_power_mw``
     - CPU
   * - tt, 1.20 V, 25 C
     - 1355.8 MHz
     - 0
     - 0
     - 0.176
     - 0.026
     - 207 s
   * - slow: ss, 1.14 V, 125 C, wcs
     - 1019.6 MHz
     - 0
     - 0
     - 0.157
     - 0.023
     - 209 s
   * - fast: ff, 1.26 V, -40 C, bcs
     - 1660.1 MHz
     - 0
     - 0
     - 0.202
     - 0.030
     - 295 s

The budget is 0.4 mW at 900 MHz. The bench took 155 s of CPU at tt before
the cases and the wrap count were added.

The crossings of process, passives, supply and temperature were run once,
outside CI, with ``benches/crossings.toml``, which lists the blocks'
benches and the four crossing corners. Each row below comes from ``signoff
sim benches/crossings.toml counter_check --corner C``, run from the project root
on commit 3678c00 with the earlier bench (the 345 MHz case with the gaps of
the 961.3 MHz case), two runs at a time. CPU is ngspice's analysis time for
one run on one core, which is an elapsed time.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``count_errors``
     - ``wrap_errors``
     - ``power_mw``
     - ``retimer_power_mw``
     - CPU
   * - ss, 1.14 V, -40 C, wcs
     - 0
     - 0
     - 0.155
     - 0.023
     - 297 s
   * - ff, 1.14 V, 125 C, bcs
     - 0
     - 0
     - 0.173
     - 0.025
     - 313 s
   * - ss, 1.14 V, 125 C, bcs
     - 0
     - 0
     - 0.157
     - 0.023
     - 290 s
   * - ff, 1.26 V, -40 C, wcs
     - 0
     - 0
     - 0.203
     - 0.030
     - 329 s

Every crossing gives no count or wrap error. The crossings predate the top
case.

4 Failures met
--------------

The first wrap count restarted at the first ckv edge after a ckr rise, with
the restart decoded from ckr through four gates. At 1.2 GHz and 961 MHz
(tt) that path took longer than the half period between the ckr rise and
the ckv edge, the restart was missed, and six of eighteen wrap counts read
one high. The restart now comes from flops one edge later, and the carry of
the skipped edge is kept (Section 1).

The operating point of the bench did not converge at tt and ss with the
PWL reference, both with the present counter and with the earlier one, and
converged or not with small changes of the clock buffer. The TSPC flops
leave nodes that float at DC. The bench now starts every run with ``uic``.
A deck that instantiates the counter and needs an operating point may meet
the same failure.

The first clock buffer (0.4/0.6 um then 1.2/1.8 um) gave the flops edges of
74 ps and a delay of 96 ps at the typical corner, which would pass 100 ps at
the slow corner. It was widened to 0.6/0.9 um and 2.4/3.6 um, which gives
58 ps edges at the slow corner.

The first top case ran at 1660 MHz at every corner. At the slow corner
two of its six samples missed the wrap from 31 to 0 in bit 4 and in the
wrap count (a count 16 high, a wrap count one low, ``counter_check`` at
slow, commit 715e66a), where the DCO reaches only 1019.6 MHz. The case now follows the DCO's top frequency at each corner.

The first bench counted one error at the slow corner. The retimer's power-up
state gave a ckr pulse in the first nanosecond, and the bench read that as
its first sample. The bench now skips ckr edges before the first reference
edge.

The first shorter bench also cut the 961.3 MHz case to one gap of 19.23 DCO
periods and five of 6 to 10 (56.85 in all). Every sample still read right
(tt), but the reference then rose about twice as often as a real 50 MHz
one, and the retimer power over the case rose by 22 %. Measured over the
first reference period alone it read 4.1 % below the earlier figure,
outside the 3 % allowed for the change. The case keeps its gaps.

A step cap of 1/20 of a period in the 345 MHz case (145 ps) stopped with a
time step too small at 83 ns (tt), so that case keeps 1/40.

5 Bench CPU
-----------

The bench was shortened without dropping a case or a sample check. At
961.3 MHz the step cap is 1/20 of a DCO period (52 ps) in place of 1/40,
because every bit is read about half a period from its change. The 345 MHz
case uses the gaps of Section 2, 58.6 DCO periods of run in place of 128.6,
and the cold case ends 7 periods after its last reference edge in place of
12. KLU replaces Sparse 1.3. The 961.3 MHz case keeps its gaps, so that its
power stays comparable (Section 4). In that case caps of 1/15 and 1/10 of a
period took 1 % fewer and 15 % more iterations than 1/20 (tt), because the
longer steps are rejected more often.

A change was accepted only if the error counts stayed at 0, the samples of
the 961.3 MHz and cold cases gave the same edges, counts and wrap counts as
before, and the counter and retimer powers stayed within 2 % and 3 % of the
earlier run at the same corner. The samples match at tt, slow and fast, and
the powers moved by 0.6 % at most. With bit 2 of the sample register tied
low (a scratch copy of the cell), the bench gave 9 count errors at tt, at
least one in every case.

The machine ran other simulations at the same time, and the time of one
case varied by up to 30 % between runs of the same deck. The
Newton iterations of the transient, which do not depend on the load, are
therefore given as well. Both decks below ran one after the other at tt,
outside ``signoff`` with the same header (user CPU time of ngspice).

.. list-table::
   :header-rows: 1

   * - Case
     - Iterations before
     - Iterations after
   * - ``960``
     - 26988
     - 19843
   * - ``low``
     - 32237
     - 15046
   * - ``cold``
     - 53270
     - 41207
   * - All, with CPU
     - 112947, 244 s
     - 76096, 221 s

The iterations fell to 67 % of the earlier deck's. About half, as planned,
is out of reach while the cold case counts 7 carries (wrap counts 1, 3
from 4 carries and 2) at 961.3 MHz, 224 DCO periods at least, and the
961.3 MHz case keeps the gaps that its power figure was measured with.
