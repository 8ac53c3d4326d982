.. ============================================================================
.. bias.rst      Bias cell for the DCO head source
.. ============================================================================

Bias
====

1 Design
--------

The bias (``cells/bias.spice``) is a beta multiplier on an ``rppd``
resistor. A diode-connected PMOS unit carries the reference current, and a
second unit copies it into an NMOS diode, whose gate drives an NMOS four
times wider with the resistor in its source. The loop settles where the
gate-source difference of the two NMOS equals the drop across the
resistor, 25 uA at tt. The DCO head is 100 copies of the PMOS unit, so it
carries 100 times the unit current. The current roughly follows
1/(mobility R^2), so it rises with temperature and offsets part of the
ring's speed loss when hot.

The gate ``vg`` of the reference unit reaches the output ``vbp`` through
a 270 kohm filter resistor, with 1 pF from ``vbp`` to ``vdda``. With about
2 pF of head gate this is a low-pass filter at about 200 kHz, needed
because the flicker noise of the reference pair reaches every head unit at
once while the head's own noise averages over its units. A transmission
gate shorts the resistor during start-up, and a timer opens it once the
loop has settled. The ports are listed below.

========  =========  ==========================================================
Port      Direction  Function
========  =========  ==========================================================
``en``    input      Enable from the chip pin, active high, never driven by the
                     logic
``vbp``   output     Gate of the PMOS reference unit, to the DCO head
``vdda``  supply     1.2 V analog supply, shared with the DCO
``vss``   ground     Ground, ``vssa`` in ``pll_analog``, shared with the DCO
========  =========  ==========================================================

The main devices are listed below. The enable inverter, the timer's
inverters and the reset devices are near minimum size, and three wire
loads are estimated (``cw_vg``, ``cw_vn``, ``cw_vbp``, 4, 2 and 6 fF).

========================  ==================  =================================
Devices                   Size                Reason
========================  ==================  =================================
``xmp_ref``, ``xmp_mir``  w=2u l=0.5u         Head unit, gm/ID 5 for a low
                                              mirror error
``xmn_dio``               w=2u l=1u           gm/ID 7, long for low lambda
``xmn_deg``               w=8u l=1u ng=2      K = 4
``xr_set``                rppd w=1u l=20.8u   About 5.4 kohm, 25 uA at tt
``xr_filt``, ``xc_filt``  rppd l=520u, 1 pF   Filter, ``xc_filt`` to ``vdda``
``xmn_byp``, ``xmp_byp``  2u and 4u, l=0.13u  PMOS conducts while ``vbp``
                                              starts near ``vdda``
``xmp_tmr``, ``xc_tmr``   w=0.5u l=2u, 1 pF   1/16 of the unit, opens the
                                              bypass about 0.45 us after ``en``
                                              at tt
``xmp_st``                w=0.15u l=10u       About 0.4 uA, the only standing
                                              start-up current
``xmn_sts``               w=2u l=0.13u        Start-up node under 20 mV once
                                              running, also at ss and -40 C
``xmn_kick``              w=1u l=0.13u        About 0.2 mA into ``vg``
========================  ==================  =================================

2 Operation
-----------

With ``en`` low, ``vg`` and ``vbp`` are held at ``vdda`` and the NMOS diode
node at ground, so the head is off, and the timer is discharged, which
closes the bypass. When ``en`` rises, ``xmp_st`` charges the start-up node,
the kick NMOS pulls ``vg`` down, both branches conduct, and the diode node
rising past 0.4 V pulls the start-up node back under 20 mV. While the
bypass is closed the diode's own transconductance sets the dominant pole.
The timer tracks the bias current and opens the bypass 0.30 to 0.56 us
after ``en``, when the loop is within 1 % at every corner, and the step
that the opening leaves on the unit current is under 0.1 % at tt. With
``en`` tied to a supply that ramps in 1 us, the current is within 1 %
0.14 to 0.78 us after the ramp (tt, slow, fast, ss at -40 C). These
figures are from scratch runs of the first cut (commit 2a194bd, 2 pF
standing for the head, logs not kept).

The running ring couples about 6.5 mV peak to peak onto ``vbp`` through
the head's gate-drain capacitance (tt, band 16, code 128, ``bias_startup``
of commit 8b5d85f), so a copy of the unit on ``vbp`` swings by more than
its mean current and the bench averages it. Leakage into ``vbp`` flows
through the filter resistor (1 nA moves the head current by about 0.14 %),
so no pull-up is connected to ``vbp``. The unit current moved by 3 % for a
5 % change of ``vdda`` at tt (first cut, commit 2a194bd, scratch run),
because there is no headroom for a cascode at 1.14 V.

The noise at ``vbp`` at tt with 2 pF of head gate is listed below, from
scratch ``.noise`` runs of the first cut (commit 2a194bd, logs not kept).
With the first cut DCO's 745 MHz/V from ``vbp`` (tt, band 16, code 128) it
gives the phase noise and the jitter from 2 to 25 MHz shown, before the
loop acts.

=======================================  ==============  ===========
Figure                                   Without filter  With filter
=======================================  ==============  ===========
``vbp`` at 100 kHz (nV/rtHz)             266             241
``vbp`` at 1 MHz (nV/rtHz)               91.5            20.9
``vbp`` at 10 MHz (nV/rtHz)              21.1            1.54
DCO phase noise at 1 MHz (dBc/Hz)        -86             -99
Jitter from 2 to 25 MHz at 900 MHz (ps)  4.2             0.5
=======================================  ==============  ===========

3 Bench
-------

``benches/bias_startup.spice`` supplies ``vdda`` through 1 ohm and raises
``en`` at 50 ns in 100 ps through 1 kohm and 20 fF. The DCO itself loads
``vbp`` at the reset codes (band 16, fine code 128), with its taps loaded
as in ``pll_analog``, and a copy of one unit with its drain at 0.4 of the
supply carries the unit current. One transient runs to 1.45 us with KLU
and a 50 ps step cap, near the ring's own step. The rows printed are
listed below.

=============  ================================================================
Row            Definition
=============  ================================================================
``settle_us``  From ``en`` at half supply to the end of the last 10 ns window
               (about eight ring periods) whose mean copy current lies more
               than 1 % from the final mean (1.3 to 1.45 us). Row
               ``bias_settle``, at most 1 us.
``bias_uw``    Supply power from 1.3 to 1.45 us, the copy and the DCO excluded
``ref_ua``     Final copy current
``off_nw``     Supply power from 10 to 45 ns with ``en`` low, the DCO excluded,
               including the ring's release from ``.ic``
=============  ================================================================

No ``settle_us`` is printed, so the row fails, when the final copy current
is under 5 uA. In scratch copies of the cell at tt (deck of commit
ef235b7) a kick gate held low then gave no figure, and a bypass that never
closes gave 1.25 us. The windows end at 1.3 us, 1.25 us after ``en``, so a
slow settling reads a little short near the row (a first-order settling
that reaches 1 % at 1.1 us reads 1.02 us, and one at 1.05 us 0.99 us).

At tt the deck of commit f9a3f42 takes 139,796 Newton iterations and 90 s
of user CPU, against 205,687 and 147 s for the deck before commit 2ae0209,
which ran to 2.05 us (outside ``signoff``, one after the other). The
shorter run moved ``settle_us`` by at most 0.01 us, ``off_nw`` by 0.8 %
and ``bias_uw`` and ``ref_ua`` by 0.02 % at tt, slow and fast.

4 Results
---------

No run log is kept in the repository. The row ``bias_settle`` is in the
results table of the README (Section 1), from the clean-clone CI run of
commit 6adf58a on the extracted DCO. The figures of ``signoff sim
signoff/kitdcsynth.toml bias_startup --corner C`` on commit f9a3f42, with
the DCO then a schematic, and of the crossings (``signoff sim
benches/crossings.toml bias_startup --corner C`` on commit 3678c00, the
earlier deck, outside CI) are listed below. The cell reading "row" holds
the figure of the results table. CPU is ``deck_cpu_s`` for the corners and
ngspice's analysis time, an elapsed time, for the crossings.

======================  =============  ===========  ==========  ==========  =====
Corner                  ``settle_us``  ``bias_uw``  ``ref_ua``  ``off_nw``  CPU
======================  =============  ===========  ==========  ==========  =====
tt                      0.27           60.4         24.9        281         83 s
slow                    row            61.5         26.9        414         81 s
fast                    0.19           61.8         24.1        224         150 s
ss, 1.14 V, -40 C, wcs  0.31           39.1         16.9        212         131 s
ff, 1.14 V, 125 C, bcs  0.19           83.8         36.4        717         166 s
ss, 1.14 V, 125 C, bcs  0.20           71.0         31.1        386         122 s
ff, 1.26 V, -40 C, wcs  0.21           47.5         18.4        246         213 s
======================  =============  ===========  ==========  ==========  =====

``bias_uw`` stays under the architecture's 0.1 mW at every corner and
crossing. With the ripple averaged the unit current is within 0.05 % of
its final value 0.35 us after ``en`` at tt (commit 8b5d85f).

For the DCO's attempts at a saturated head (DCO note, Section 5.1) the
unit was widened to w=40u. ``rppd`` alone then spans 18.3 uA at ss, -40 C
to 47.0 uA at ff, 125 C, and ``rppd`` l=6u with ``rsil`` l=260u (3100
ppm/K) in series spans 23.6 to 41.1 uA, 30.4 uA at tt (scratch operating
points of the cell alone, commit not recorded, logs not kept). A flat
current lowers the slow corner but raises the fast one, whose
``f_min_mhz`` limits the head current. With that resistor and the
attempt's DCO, ``bias_startup`` settled in 0.34, 0.46 and 0.24 us at tt,
slow and fast (cells of commit 3cc056a). The attempt was not kept for
reasons outside the bias (commit 88fdee7).

5 Open items
------------

The crossings predate the shorter deck of commits 2ae0209 and f9a3f42 and
the drawn DCO (``crossings`` in ``signoff/pending``). The bias is not
drawn, so the drawn DCO's row ``dco_high_drawn`` is held on the bias
schematic (DCO note, Section 5.2). The noise figures predate the 100-unit
head, and the jitter budget that would use them is not built (``budget``
in ``signoff/pending``).

6 Failures and fixes
--------------------

Each failure met on the bias is listed below with its cause and fix. The
first four predate the first cut (commit 2a194bd).

- **Start-up node near threshold at -40 C.** At ss and -40 C the node sat
  at 0.25 V against a diode voltage of 0.53 V. The pull-down was widened
  to 2 um and the pull-up lengthened to 10 um.
- **Bias noise.** Driven straight from the diode, ``vbp`` added 4.2 ps of
  jitter. The RC filter and its start-up bypass were added.
- **NMOS bypass without gate drive.** A lone NMOS could not conduct with
  ``vbp`` at ``vdda``, and the bias took 1.6 us to settle. A PMOS was
  added in parallel.
- **Large filter capacitor.** 3 pF and 155 kohm made the loop discharge
  5 pF with its own small currents, and the bypass opened before it had
  settled. 1 pF and 270 kohm give the same corner.
- **Settling read from leakage.** With the kick gate held low the bench
  printed 1.25 us from a 5 pA leakage. It prints no figure under 5 uA
  (commit ef235b7).
