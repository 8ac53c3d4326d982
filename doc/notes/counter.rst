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
into the logic. Every device is a kit ``sg13_lv`` transistor at 0.13 um.

ckv enters through two inverters that give the flops edges well under
100 ps at slow, because a TSPC flop fails with a slow clock edge. Each
TSPC flop is the nine-transistor rising-edge type with an output inverter,
so ``q`` is a static copy of the state and ``qb`` the dynamic node, which
nothing but gates may load. Bit 0 toggles from its own ``qb``. Bit 1 takes
the XOR of ``q1`` and ``q0`` (an AOI21 with a NOR), and bits 2 to 4 the
XNOR of the bit with the NAND of the lower bits (an OAI21 with a NAND).

The wrap count tells the band search how many times the count passed 31
between two ckr edges, so that 50 edges never read as 18. It is a 2-bit
saturating count of the carries out of bit 4, held in two TSPC flops on
the count's clock. A carry is decoded from the state 11111, so the flops
see it a whole ckv period before the edge that wraps. The count restarts
one ckv edge after the first edge that sees ckr high: two TSPC flops hold
ckr and its delayed copy, and their AND holds the wrap flops' input at the
restart value for exactly one ckv period. A third flop holds the previous
edge's carry, so the restart loads that carry or the present one. Every
input of the wrap flops has a whole ckv period to settle.

The count changes a little after each ckv rising edge, and ckr rises about
the same time after a ckv falling edge (retimer note, Section 2), so the
register samples about half a DCO period away from any change of the
count or the wrap count, and the two delays track over process, supply
and temperature. The ports are listed below.

====================  =========  ==============================================
Port                  Direction  Function
====================  =========  ==============================================
``ckv``               input      DCO clock (``ckv_cnt``), counted on its rising
                                 edge
``ckr``               input      Retimed reference, samples on its rising edge
``cnt4`` to ``cnt0``  output     Sampled count, ``cnt4`` the MSB, each loaded
                                 by about 5 fF
``wrap1``, ``wrap0``  output     Sampled wrap count, min(3, carries out of bit
                                 4 since the previous ckr edge)
``vdd``, ``vss``      supply     1.2 V digital supply and ground
====================  =========  ==============================================

The cell holds 338 transistors: 55 in the count flops, 58 in the carry
logic, 105 in the wrap count, 8 in the two clock buffers and 112 in the
register. One wire load is estimated (``cw_ck``, 7 fF for the 33 um clock
spine). The device groups are listed below.

===================  ====================  ====================================
Devices              W (um)                Reason
===================  ====================  ====================================
Count clock buffer   1.2, 0.8; 7.2, 4.8    Edges under 100 ps at slow into the
                                           40 clock gates of the ten TSPC flops
Sample clock buffer  1.05, 0.7 twice       Both phases for the pass and keeper
                                           gates of the seven sample flops
TSPC input stage     0.5 in series, 0.3    Charges the first node within a half
                                           period with a small input load
TSPC precharge       0.4; 0.5 in series    Fast discharge keeps the ``qb``
                                           glitch short
TSPC output stage    0.5; 0.3 in series    Weaker than the discharge, limits
                                           the glitch
TSPC static copy     0.6, 0.4              Fan-out up to seven gates
Sample flop          0.3 pass, 0.2 keeper  Keepers weak enough for the pass
                                           gates to override
Logic unit           0.45, 0.3             Meets 1.2 GHz at slow
Carry NAND stacks    NMOS 0.45, 0.6        Widened for stacks of three and four
Wrap NOR and AOI     PMOS 0.9              Doubled for the series pairs
===================  ====================  ====================================

2 Bench
-------

2.1 ``counter_check``
~~~~~~~~~~~~~~~~~~~~~

``benches/counter_check.spice`` drives ckv from a pulse source with 150 ps
edges through 100 ohm, ``sg13g2_inv_1`` and 6 fF of wire. ckr comes from
the retimer cell, fed through another kit inverter and 8 fF by a reference
whose rising edges are spaced by gaps that are not whole numbers of DCO
periods. The reference is high for 8 DCO periods after each edge, or 3
where the gap is under 11 periods and after the last edge of the 345 MHz
and cold cases. The sample instant is therefore the real one, and every
bit of the count changes between samples. The counts and wrap bits carry
5 fF each and ckr 30 fF. Every run uses KLU and starts with ``uic`` from
zero with its supplies up, because the operating point of the TSPC flops'
floating nodes does not always converge. The four cases are listed below.

========  ================  ===========  ===========  =========================
Case      ckv (MHz)         Temperature  Step cap     Gaps (DCO periods)
========  ================  ===========  ===========  =========================
``960``   961.3             corner's     1/20, 52 ps  19.23, 25.67, 9.38, 6.91,
                                                      33.14, 12.52
``low``   345               corner's     1/40, 72 ps  7.23, 7.67, 6.38, 6.91,
                                                      6.14, 6.52
``cold``  961.3             -40 C        1/20         19.23, 32.61, 97.86,
                                                      6.91, 63.52, 12.52
``top``   1019.6 to 1660.1  corner's     1/20         As ``960``
========  ================  ===========  ===========  =========================

The 345 MHz case is the lowest band at slow, with gaps near the real
reference period there (6.9 DCO periods). The cold case gives wrap counts
of 0 to 3 and a saturated count after 98 periods. The top case runs at the
extracted DCO's ``f_max_mhz`` of ``dco_tuning`` on commit 715e66a, picked
by the corner's supply (1.14, 1.20 and 1.26 V), so a crossing runs at the
figure of its supply.

``benches/counter_check.py`` reads the waveforms with
``measure/counter.py``. For every sample it counts the rising edges of ckv
between the previous ckr rising edge and this one. The count must move by
that number modulo 32, and the wrap count must equal min(3, carries),
where the carries are the previous count plus the edges, divided by 32.
The bits are read just before the ckr falling edge that follows each
sample, where the logic captures them, and ckr edges before the first
reference edge (the retimer's power-up state) are skipped. The rows
printed are listed below. The script fails, and prints neither error
count, if a case gives fewer than six checked samples, if the expected
counts of a case hold any bit at one level, or if the expected wrap counts
over all cases miss any of 0 to 3.

====================  =========================================================
Row                   Definition
====================  =========================================================
``count_errors``      Samples whose count is off, over all four cases (row
                      ``counter_errors``)
``wrap_errors``       Samples whose wrap count is off (row
                      ``counter_wrap_errors``)
``power_mw``          Counter supply power over the ``960`` case
``retimer_power_mw``  Retimer supply power over the same case
``top_mhz``           Frequency of the top case
====================  =========================================================

2.2 CPU
~~~~~~~

At tt the deck takes 76,096 Newton iterations and 221 s of user CPU,
against 112,947 and 244 s before the step caps, the shorter ``low`` case
and KLU (outside ``signoff``, one after the other, commit 521d0fe, before
the top case). The change kept every sample of the ``960`` and cold cases
and moved the powers by 0.6 % at most at tt, slow and fast, against
tolerances of 2 % and 3 %. Caps of 1/15 and 1/10 of a period in the
``960`` case took 1 % fewer and 15 % more iterations than 1/20. With bit 2
of the sample register tied low (a scratch copy of the cell, deck of
commit 521d0fe) the bench gave 9 count errors at tt, at least one in every
case.

3 Results
---------

No run log is kept in the repository. The rows ``counter_errors`` and
``counter_wrap_errors`` are in the results table of the README (Section 1),
from the clean-clone CI run of commit 6adf58a. The figures of ``signoff sim
signoff/kitdcsynth.toml counter_check --corner C`` on commit e887cc0, and
of the crossings (``signoff sim benches/crossings.toml counter_check
--corner C`` on commit 3678c00, outside CI, with the earlier bench before
the top case and the shorter ``low`` case) are listed below. Every run
gave no count or wrap error. Powers are in mW. CPU is ``deck_cpu_s`` for
the corners and ngspice's analysis time for the crossings.

======================  ============  ============  =====
Corner                  ``power_mw``  Retimer (mW)  CPU
======================  ============  ============  =====
tt                      0.176         0.026         207 s
slow                    0.157         0.023         209 s
fast                    0.202         0.030         295 s
ss, 1.14 V, -40 C, wcs  0.155         0.023         297 s
ff, 1.14 V, 125 C, bcs  0.173         0.025         313 s
ss, 1.14 V, 125 C, bcs  0.157         0.023         290 s
ff, 1.26 V, -40 C, wcs  0.203         0.030         329 s
======================  ============  ============  =====

The architecture's budget is 0.4 mW at 900 MHz. The top case took 37 to
62 s of the corners' CPU.

4 Open items
------------

The crossings predate the top case and the shorter bench of commit 521d0fe
(``crossings`` in ``signoff/pending``). A deck that instantiates the
counter and needs an operating point may meet the convergence failure of
Section 5.

5 Failures and fixes
--------------------

Each failure met on the counter is listed below with its cause and fix.

- **Wrap restart missed.** The first wrap count restarted at the first ckv
  edge after a ckr rise, decoded from ckr through four gates, which took
  longer than the half period at 1.2 GHz and 961 MHz (tt). Six of eighteen
  wrap counts read one high. The restart comes from flops one edge later
  and keeps the skipped edge's carry (commit b324e32).
- **Operating point.** The bench's operating point did not converge at tt
  and ss with the PWL reference, because TSPC nodes float at DC. Every run
  starts with ``uic`` (commit b324e32).
- **Slow flop clock.** The first clock buffer gave 74 ps edges and 96 ps
  of delay at tt, which would pass 100 ps at slow. It was widened, and
  again for the wrap count's flops (commit b324e32).
- **Top case beyond the DCO.** At 1660 MHz at every corner, two of six
  samples at slow missed the wrap from 31 to 0 (commit 715e66a), where the
  DCO reaches only 1019.6 MHz. The case follows the DCO's top frequency at
  each corner (commit e887cc0).
- **Power-up ckr pulse.** The retimer's power-up state gave a ckr pulse in
  the first nanosecond, which the bench read as a sample. ckr edges before
  the first reference edge are skipped (first cut, commit 2a194bd).
- **Shorter ``960`` case.** Gaps of 6 to 10 periods made the reference
  rise about twice as often as a real 50 MHz one and changed the retimer
  power by 22 %. The case keeps its gaps (commit 521d0fe).
- **Step cap at 345 MHz.** A cap of 1/20 of a period stopped with a time
  step too small at 83 ns (tt), so the case keeps 1/40 (commit 521d0fe).
