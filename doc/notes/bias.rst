.. ============================================================================
.. bias.rst      Bias cell for the DCO head source
.. ============================================================================

Bias
====

1 Design
--------

The bias is a beta multiplier on an ``rppd`` resistor. A diode-connected
PMOS unit (``xmp_ref``, w=2u l=0.5u ng=1, source at ``vdda``) carries the
reference current, and its gate is filtered to the output ``vbp``. A second
unit copies the
current into an NMOS diode, whose gate drives an NMOS four times wider with
the resistor in its source. The loop settles where the gate-source difference
of the two NMOS devices equals the drop across the resistor, which sets the
current at 25 uA at the typical corner. The DCO head is built from the same
PMOS unit, so its current is that multiple of the unit current.

The gate of the reference unit (``vg``) reaches ``vbp`` through a 270 kohm
``rppd`` resistor, with 1 pF of MIM from ``vbp`` to ``vdda``. Together with
about 2 pF of head gate this is a low-pass filter at about 200 kHz. The
filter is needed because the flicker noise of the reference pair is copied
into every head unit at once, while the head's own noise averages over its
units. A transmission gate shorts the resistor during start-up, and a timer
opens it once the loop has settled.

The current roughly follows 1/(mobility R^2). It rises with temperature, which
offsets part of the speed loss of the ring at high temperature.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - ``en``
     - input
     - Enable from the chip pin, active high. Never driven by the logic.
   * - ``vbp``
     - output
     - Gate of the PMOS reference unit, to the DCO head
   * - ``vdda``
     - supply
     - 1.2 V analog supply, shared with the DCO
   * - ``vss``
     - ground
     -

2 Operation
-----------

2.1 Enable
~~~~~~~~~~

With ``en`` low, ``vg`` and ``vbp`` are held at ``vdda`` and the NMOS diode
node is held at ground, so the DCO head is off and the cell draws leakage
only. The timer capacitor is discharged, which closes the bypass. When
``en`` rises, a weak PMOS (about 0.4 uA) charges the start-up node, which
turns on an NMOS that sinks about 0.2 mA from ``vg``. Current then flows in
both branches, the NMOS diode node rises past 0.4 V, and the start-up node
is pulled below 20 mV, releasing ``vg``. The start-up PMOS is the only
standing current outside the two branches.

2.2 Settling
~~~~~~~~~~~~

While the bypass is closed, the output carries the gate capacitance of the
DCO head (100 units) and the 1 pF filter capacitor, and the
diode's own transconductance sets the dominant pole. The timer is a 1 pF
capacitor charged by a PMOS copy of 1/16 of the unit in w/l, so it tracks
the bias current and opens the bypass 0.30 to 0.56 us after ``en`` rises.
The loop is within 1 % before the bypass opens at every corner, and the
step that the opening gate leaves on the unit current is under 0.1 % (tt).

The timer also runs while the supply ramps. With ``en`` tied to a supply that
ramps in 1 us, the unit current is within 1 % 0.14 to 0.78 us after the ramp
ends (tt, slow, fast and ss at -40 C), because part of the settling then
happens through the filter.

The running ring couples about 6.5 mV peak to peak at its own frequency onto
``vbp`` through the gate-drain capacitance of the head (tt, band 16, fine
code 128). A copy of the unit on ``vbp`` then shows a current that swings by
more than its mean at that frequency in the simulator, so the bench averages
it (Section 3).

Note that any leakage into ``vbp`` flows through the filter resistor. A
leakage of 1 nA moves ``vbp`` by 0.27 mV, about 0.14 % of the head current,
so no pull-up device is connected to ``vbp`` itself.

2.3 Noise
~~~~~~~~~

The noise at ``vbp`` at the typical corner with 2 pF of head gate is listed
below. A change of ``vbp`` moved the DCO at band 16 and fine code 128 by
745 MHz/V (tt, 755 MHz). With that gain the bias alone gives the phase
noise and the jitter from 2 to 25 MHz shown, before the loop acts on them.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Without filter
     - With filter
   * - ``vbp`` noise at 100 kHz
     - 266 nV/rtHz
     - 241 nV/rtHz
   * - ``vbp`` noise at 1 MHz
     - 91.5 nV/rtHz
     - 20.9 nV/rtHz
   * - ``vbp`` noise at 10 MHz
     - 21.1 nV/rtHz
     - 1.54 nV/rtHz
   * - DCO phase noise at 1 MHz from the bias
     - -86 dBc/Hz
     - -99 dBc/Hz
   * - Jitter from 2 to 25 MHz, 900 MHz
     - 4.2 ps
     - 0.5 ps

3 Results
---------

``benches/bias_startup.spice`` loads ``vbp`` with the DCO cell itself at
the reset codes (band 16, fine code 128, pins through 1 kohm), with its
taps loaded as in ``pll_analog``, so ``vbp`` carries the 100 head units and
the head's gate-drain capacitance to the running ring. A copy of one unit
on ``vbp`` carries the unit current. ``settle_us`` is the time from ``en``
at half supply to the end of the last 10 ns window whose mean copy current
lies more than 1 % from the final mean (1.3 to 1.45 us). No ``settle_us``
is printed, so the row fails, when the final copy current is below 5 uA,
because a cell that never starts leaves only leakage to compare. ``bias_uw``
excludes the copy and the DCO, and ``off_nw`` the DCO. The figures below
come from ``signoff sim signoff/kitdcsynth.toml bias_startup --corner C``
on commit f9a3f42. CPU is the simulator's own CPU time (``deck_cpu_s``) on
a machine that ran other simulations at the same time (Section 5).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``settle_us``
     - ``bias_uw``
     - ``ref_ua``
     - ``off_nw``
     - CPU
   * - tt, 1.20 V, 25 C
     - 0.27
     - 60.4
     - 24.9
     - 281
     - 83 s
   * - slow: ss, 1.14 V, 125 C, wcs
     - 0.28
     - 61.5
     - 26.9
     - 414
     - 81 s
   * - fast: ff, 1.26 V, -40 C, bcs
     - 0.19
     - 61.8
     - 24.1
     - 224
     - 150 s

With the ripple averaged the unit current is within 0.05 % of its final
value 0.35 us after ``en`` at tt. The earlier bench loaded ``vbp`` with
2 pF for 80 head units and no ring, and gave the figures below (ngspice 45
outside ``signoff``, with the kit's corner sections). ``off_nw`` now
includes the first 45 ns after the ring's ``.ic`` is released, and reads
higher for that reason.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Corner
     - ``settle_us``
     - ``bias_uw``
     - ``ref_ua``
     - ``off_nw``
   * - tt, 1.20 V, 25 C
     - 0.348
     - 60.5
     - 24.9
     - 4.0
   * - slow: ss, 1.14 V, 125 C, wcs
     - 0.383
     - 61.7
     - 26.9
     - 53
   * - fast: ff, 1.26 V, -40 C, bcs
     - 0.265
     - 61.9
     - 24.1
     - 0.94
   * - ss, 1.14 V, -40 C, wcs
     - 0.410
     - 39.1
     - 16.9
     - 0.04
   * - ff, 1.14 V, 125 C, bcs
     - 0.279
     - 84.0
     - 36.6
     - 422
   * - ss, 1.14 V, -40 C, bcs
     - 0.358
     - 51.1
     - 22.2
     - 0.04
   * - ff, 1.26 V, 125 C, wcs
     - 0.359
     - 80.0
     - 31.4
     - 483

The crossings of process, passives, supply and temperature were run once,
outside CI, with ``benches/crossings.toml``, which lists the blocks'
benches and the four crossing corners. Each row below comes from ``signoff
sim benches/crossings.toml bias_startup --corner C``, run from the project root
on commit 3678c00 with the earlier bench (run to 2.05 us), two runs at a
time. CPU is ngspice's analysis time for one run on one core, which is an
elapsed time.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``settle_us``
     - ``bias_uw``
     - ``ref_ua``
     - ``off_nw``
     - CPU
   * - ss, 1.14 V, -40 C, wcs
     - 0.31
     - 39.1
     - 16.9
     - 212
     - 131 s
   * - ff, 1.14 V, 125 C, bcs
     - 0.19
     - 83.8
     - 36.4
     - 717
     - 166 s
   * - ss, 1.14 V, 125 C, bcs
     - 0.20
     - 71.0
     - 31.1
     - 386
     - 122 s
   * - ff, 1.26 V, -40 C, wcs
     - 0.21
     - 47.5
     - 18.4
     - 246
     - 213 s

Every crossing settles within 0.4 us.

At the typical corner the unit current moves by 3 % for a 5 % change of
``vdda``, because neither branch is cascoded. There is no headroom for a
cascode at 1.14 V.

4 Design notes
--------------

4.1 Start-up node near threshold at -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first sizing (start-up pull-down 1 um wide, pull-up 8 um long) the
start-up node settled at 0.25 V at ss and -40 C, because the NMOS diode
voltage there is only 0.53 V. The kick device stayed off, but with little
margin. The pull-down was widened to 2 um and the pull-up lengthened to
10 um, which holds the node below 20 mV at every corner.

4.2 Bias noise above the loop bandwidth
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cell drove ``vbp`` straight from the diode. Its noise was
91.5 nV/rtHz at 1 MHz, which puts the DCO at -86 dBc/Hz at 1 MHz and adds
4.2 ps of jitter above the loop bandwidth. The noise is flicker noise of
the reference pair, copied into all head units together. The RC filter and
its start-up bypass were added.

4.3 NMOS bypass did not conduct at start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bypass was a single NMOS. While disabled, ``vbp`` sits at
``vdda``, so the NMOS had almost no gate drive when ``en`` rose and the
filter capacitance discharged through the resistor. The bias took 1.6 us to
settle. A PMOS was added in parallel, which conducts while ``vbp`` is high.

4.4 Large filter capacitor slowed start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 3 pF of MIM and 155 kohm, the start-up kick was released when the diode
node reached about 0.68 V, and the loop then had to discharge 5 pF from
``vdda`` with its own small currents. This took about 0.5 us at tt, and the
bypass opened before the loop had settled. The capacitor was reduced to
1 pF and the resistor raised to 270 kohm for the same corner frequency.

4.5 Unit current flattened over temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the DCO head saturates, the ring follows the head current, so the
unit current's spread over process and temperature becomes the DCO's. With
the unit widened to w=40u and ``rppd`` alone (w=1u l=20.8u), as in the
DCO's first two attempts at a saturated head, the unit current spans 18.3
to 47.0 uA, and the DCO could not cover 720 to 960 MHz at both ss, -40 C
and ff, 125 C (DCO note, Section 5.10). ``rsil`` in
series rises by 3100 ppm/K and cancels most of the rise with temperature.
The currents below come from scratch operating points of the bias cell
alone at the corners' models, supplies and temperatures, with a copy of
the unit whose drain sits 0.25 V below ``vdda``.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12

   * - Resistor
     - ss, -40 C (uA)
     - ss, 125 C (uA)
     - tt, 25 C (uA)
     - ff, -40 C (uA)
     - ff, 125 C (uA)
   * - ``rppd`` l=20.8u
     - 18.3
     - 33.8
     - 28.0
     - 26.4
     - 47.0
   * - ``rppd`` l=14u, ``rsil`` l=120u
     - 20.4
     - 30.3
     - 28.9
     - 30.3
     - 43.9
   * - ``rppd`` l=6u, ``rsil`` l=260u
     - 23.6
     - 27.2
     - 30.4
     - 36.9
     - 41.1
   * - ``rppd`` l=2u, ``rsil`` l=340u
     - 24.7
     - 24.9
     - 30.1
     - 39.6
     - 38.3

A flat current raises the fast corner (ff, -40 C) while it lowers the slow
one, and the fast corner's ``f_min_mhz`` limits the head current, so the
third row was taken for the DCO's third attempt. That attempt was not kept
for reasons outside the bias, and the cell keeps ``rppd`` alone. The bias
start-up bench with the w=40u unit, this resistor and the attempt's DCO as
the load settled in 0.34, 0.46 and 0.24 us at tt, slow and fast, with a
unit current of 31.5, 27.9 and 38.6 uA (copy drain at 0.6 of the supply,
105, 115 and 225 s). The process spread that remains, mostly the
resistor's between its wcs and bcs corners, cannot be cancelled by a
temperature coefficient.

5 Bench CPU
-----------

The bench ran to 2.05 us and took its final mean from 1.8 us. It now ends
at 1.45 us with the final mean from 1.3 to 1.45 us, which is 1.25 us after
``en`` and still shows settling beyond the 1 us limit. The cost is a small
shortfall near the limit. A first-order settling that reaches 1 % 1.1 us
after ``en`` reads 1.02 us, and one at 1.05 us reads 0.99 us, where the
earlier bench read 1.09 and 1.04 us. The deck saves only the five vectors
that the figures use and runs KLU. The step is capped at 50 ps, near the
45 ps that the running ring sets, which rejects a third as many steps.

A change was accepted only if ``settle_us`` moved by at most 0.02 us,
``bias_uw`` and ``ref_ua`` by at most 0.5 % and ``off_nw`` by at most 5 %
from the earlier run at the same corner. ``settle_us`` is unchanged at tt
and slow and 0.01 us lower at fast, ``off_nw`` moved by 0.8 % at most, and
``bias_uw`` and ``ref_ua`` by 0.02 % at most. In scratch copies of the
cell at tt (deck of commit ef235b7), a kick device with its gate held low
left a copy current of 5 pA and gave no ``settle_us``, and a bypass that
never closes gave 1.25 us.

The decks below ran one after the other at tt, outside ``signoff`` with
the same header. The Newton iterations of the transient do not depend on
the load of the machine, and are given with the user CPU time of ngspice.

.. list-table::
   :header-rows: 1

   * - Deck
     - Iterations
     - CPU
   * - Run to 2.05 us
     - 205687
     - 147 s
   * - Run to 1.45 us
     - 147911
     - 110 s
   * - Run to 1.45 us, step cap 50 ps
     - 139796
     - 90 s

The iterations fell to 68 % of the earlier deck's. About half, as planned,
would need a run that ends near 1 us after ``en``, and that run could no
longer tell a cell that settles in 1.1 us from one that meets the limit.
