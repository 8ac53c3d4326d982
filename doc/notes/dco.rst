.. ============================================================================
.. dco.rst      DCO: design, tuning bench and failures
.. ============================================================================

DCO
===

1 Design
--------

The DCO (``cells/dco.spice``) is a three-stage inverter ring at twice the
minimum length (L = 0.26 um), fed from ``vdda`` through a PMOS head source.
The head is 100 copies of the bias cell's reference unit (w=2u l=0.5u) in one
device, with its gate on ``vbp``. The head is drawn as a lightly starved
current source, but it works in triode. Near 960 MHz it has 158 mV across it
at tt and 113 mV at the slow corner, against a saturation voltage (the
model's ``vdss``) of 321 mV and 395 mV, so the ring's frequency follows
``vdda`` closely (Section 5.8). 3 pF of MIM holds ``vring`` between edges.
Every ring PMOS has its bulk on ``vring``.

Two banks load the ring nodes. The band bank is binary, with 1, 2, 4, 8 and
16 MIM units of 19 fF (3.6 um by 3.4 um) on each of the three nodes. Each capacitor reaches
ground through its own NMOS switch, whose width follows the unit count. A
static inverter per band bit, on ``vdda``, turns the switches off when its
pin is high, so a higher band code gives a higher frequency.

The fine bank is eight binary NMOS varactors, one device per bit. Each has
its gate on ring node ``n1`` and its source and drain on its own bit node
(``fs7`` to ``fs0``). With the bit node low the channel forms over most of
the ring swing, and with it high the channel never forms, so a higher fine
code also gives a higher frequency. The LSB is w=0.475u l=0.26u. Because the
whole bank sits on one of three nodes, this LSB moves the frequency as much
as a device of a third of its capacitance on every node would. The full
fine range is about two band steps at tt (1.5 to 2.8 over the corners of
Section 4).

Each pin drives its bit node through two inverters on ``vdda``. The first
(4u and 8u) is the same on every pin. The second inverter and the bit
node's MIM decoupling are built from one unit (NMOS 0.15u, PMOS 0.4u and a
20 fF MIM), repeated as many times as the bit's weight. Every bit node
therefore has the same time constant, near 0.4 ns at the slow corner, and
follows the same waveform after a code change. The MIM also supplies the
varactor's channel charge each ring cycle (Sections 5.2 and 5.7).

Three identical two-inverter buffers tap node ``n2`` and give ``ckv_tdc``,
``ckv_cnt`` and ``ckv_out``, which rise together. Their first stages run on
``vring`` to match the ring swing, and their output stages on ``vdda``.
Nodes ``n0`` and ``n1`` carry dummy inverters equal to the three first stages.
Junction areas are given for every device. The cell is drawn (Section 6),
and every bench simulates its extracted netlist, so the schematic carries no
wire load of its own.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Direction
     - Function
   * - ``vbp``
     - input
     - Gate of the head source, from the bias cell
   * - ``band4`` to ``band0``
     - input
     - Band code, MSB first. A pin at ``vdd`` removes its capacitance.
   * - ``fine7`` to ``fine0``
     - input
     - Fine code, MSB first. A pin at ``vdd`` removes its capacitance.
   * - ``ckv_tdc``
     - output
     - Tap to the TDC chain (about 10 fF)
   * - ``ckv_cnt``
     - output
     - Tap to the counter and retimer (about 40 fF)
   * - ``ckv_out``
     - output
     - Tap to the output buffer (about 5 fF)
   * - ``vdda``
     - supply
     - 1.2 V analog supply
   * - ``vss``
     - ground
     -

The main devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Devices
     - Size
     - Reason
   * - Head ``xhead``
     - w=200u l=0.5u ng=100
     - 100 bias units, in triode near 960 MHz (Section 5.8)
   * - Ring ``xrn*``, ``xrp*``
     - 16.8u and 33.6u, l=0.26u
     - Band 31 near 1200 MHz at the slow corner, fine code 0
   * - Band unit ``xcb0_*``
     - cap_cmim 3.6u x 3.4u
     - 19 fF, so that the drawn DCO's adjacent bands overlap by 25 % at slow
       and its lowest band stays under 720 MHz at fast (Section 6.4)
   * - Band switches ``xsw*``
     - 1u per unit, l=0.13u
     - RC of a unit near 40 ps
   * - Fine LSB ``xfv0``
     - w=0.475u l=0.26u
     - 0.276 MHz a step near 900 MHz (tt), fine range twice a band step
   * - Pin inverters ``xfan*``, ``xfap*``
     - 4u and 8u, l=0.13u
     - Same load on every pin, drive 128 units on the MSB
   * - Bit units ``xfsn*``, ``xfsp*``, ``xcf*``
     - 0.15u and 0.4u, l=0.13u, MIM 3.6u x 3.6u, m = weight
     - Equal rise and fall within 5 % (tt, slow), RC near 0.4 ns (slow)
   * - Tap output stages ``xt2*``
     - 8u and 12u, l=0.13u
     - Edges under 100 ps into 46 fF at the slow corner

2 Operation
-----------

The logic holds band 16 and fine code 128 from reset. The band search then
picks the band whose fine code 128 lies nearest the target, and the fine
bank tracks within it. The fine bank is monotonic at code 128 only because
every bit sits on the same node and every bit node is driven and decoupled
in proportion to its weight (Sections 5.1 and 5.2). A code change moves the
capacitance from the old code to the new one with a time constant near
0.4 ns at the slow corner, and at a carry all bits move together
(Section 5.7).

The frequency follows ``vdda`` and the bias current as well as the codes,
because the head is only lightly starved. Noise on ``vbp`` moves the
frequency as well, so the bias cell filters it.

3 Benches
---------

3.1 Tuning bench
~~~~~~~~~~~~~~~~

``benches/dco_tuning.spice`` instantiates the bias cell and the DCO, feeds
both from ``{vdd}`` through 1 ohm, and drives every bank pin through
``sg13g2_inv_1`` then ``sg13g2_inv_2``. The taps are loaded with their next
stages and wires as in ``pll_analog`` (10, 40 and 5 fF, plus 4, 6 and 4 fF).
A control loop sweeps all 32 bands at fine codes 0 and 255, from band 31
down. Each point is a transient of 9 periods of the previous band, with a
time step of 1/50 of that period (trap). The ring starts from ``.ic``
values, the first three rising edges of ``ckv_cnt`` are skipped, and the
next four give the frequency. Band 31 at fine code 255 gives ``f_max_mhz``
and keeps ten measured cycles in 16 periods, because the start-up settles
over nanoseconds rather than cycles (Section 5.11). A band's period may
be up to about 18 % longer than that of the band above it before its
window holds too few edges, as in the bench's earlier 16-period form.

A first run of 20 ns at band 31 and fine code 0 gives the running level of
``vring`` (its mean from 10 to 20 ns) and the period that sizes the first
sweep run. The circuit is then reloaded so that every later run starts the
ring's supply at that level. A step of ``vring`` at the start reaches
``vbp`` through the head's gate-drain capacitance and moves the head current
for microseconds behind the bias filter (Section 5.10). The first run
itself starts 0.3 V below ``vdd``, so the level it finds is within about
25 mV of the level of the later runs (tt), which leaves their head current
within about 2 %.

Fine code 128 is run only at the bands whose code 128 can lie nearest
900 MHz or 960 MHz. Code 128 lies between codes 0 and 255 of its band, so
a band is run when its range comes at least as close to the target as the
far end of the range of the band whose far end is closest. Every band that
can be nearest is run, and this leaves 5 to 7 bands a corner. The run of
``band_960`` also gives the head figures at the corner's temperature.

The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - ``f_min_mhz``
     - Lowest frequency, band 0 and fine code 0
   * - ``f_max_mhz``
     - Highest frequency, band 31 and fine code 255
   * - ``overlap_pct``
     - Least of (f(b, 255) - f(b+1, 0)) over the larger of the two bands'
       fine ranges, over the pairs of adjacent bands that reach into 720 to
       960 MHz, in percent. Nothing is printed when no pair qualifies.
   * - ``overlap_pairs``
     - Number of those pairs
   * - ``fine_lsb_mhz``
     - (f(b, 255) - f(b, 0)) / 255 at the band b whose fine code 128 lies
       nearest 900 MHz
   * - ``power_mw``
     - DCO supply power at that band and fine code 128, bias excluded
   * - ``band_900``
     - That band
   * - ``pushing_mhz_per_100mv``
     - Frequency at ``band_900`` and fine code 128 with the supply 50 mV
       high, less that with it 50 mV low
   * - ``head_vds_mv``, ``head_vdsat_mv``
     - Mean voltage across the head, and the saturation voltage (``vdss``)
       of a copy of the head biased at the head's mean terminal voltages,
       at the band whose fine code 128 lies nearest 960 MHz
   * - ``head_margin_mv``
     - ``head_vds_mv`` less ``head_vdsat_mv``
   * - ``head_freq_mhz``
     - Frequency of that run
   * - ``head_*_cold_*``
     - The same at -40 C, with the band stepped from there until the
       frequency crosses 960 MHz, taking the band nearest 960 MHz. Nothing
       is printed unless the bands tried lie on both sides of 960 MHz.
   * - ``i_max_ma``
     - DCO supply current at band 31 and fine code 255, bias excluded
   * - ``f_max_wired_mhz``
     - Band 31 and fine code 255 with the drawn supply drop and node bus
       resistance (Section 5.9)
   * - ``i_wired_ma``, ``wired_drop_mv``
     - DCO supply current of that run, and the drop on its ``vdda``
   * - ``supply_*``, ``bus_*``
     - Resistance and drops of the drawn wiring, printed by
       ``layout/wiring.py`` (Section 5.9)
   * - ``vring_mv``, ``vring_cold_mv``
     - Running level of ``vring`` at band 31 and fine code 0, at the
       corner's temperature and at -40 C

The last runs set the temperature with ``option temp`` after any ``reset``,
because a reset restores the corner's. The runs of the -40 C head search
last 12 periods of the band at the corner's temperature at 1/60 of that
period, because the ring can run slower at -40 C, and a run whose measures
fail is never taken. A band without a code 128 run takes the mean of its
code 0 and code 255 frequencies in place of it. The two supply pushing runs
keep ten measured cycles in 16 periods, because their supply starts 50 mV
off the level that the ring's supply was started at. The copy of the
head in the deck must keep the geometry of ``xhead``.

The last run is band 31 at code 255 on a wired copy of the run's own deck
(Section 5.9). ``layout/wiring.py`` writes the copy and its cells from the
run's ``run.sp`` and ``cells.spice``, the deck loads it with ``source``, and
the run lasts 26 periods of band 31 and measures ten cycles from the ring
supply's running level less the drop. The copy replaces the circuit, so
this run comes last. A missing file or a deck that does not match stops
the script, and the run then prints no ``f_max_wired_mhz``.

One run takes 64 sweep transients, 5 to 7 at code 128 and 8 or 9 more
analyses for the last figures, about 44,000 time points in all. On the
schematic it took 199 to 220 s of CPU at tt, slow and fast, against 431 to
504 s for the bench before (Section 4.3). On the joined extracted netlist,
with the wired run, it took 161 to 177 s (Section 6.4). Most of the time
goes into the PSP models of the DCO, the bias and the 26 driver inverters,
at about 3.6 Newton iterations a point. The KLU solver gave no gain on this circuit (5.3 against 5.1 s for
one 1100-point run), since the model evaluation takes 93 % of the time.

3.2 Step bench
~~~~~~~~~~~~~~

``benches/dco_step.spice`` has the supplies, tap loads and pin drivers of
the tuning bench. It first finds the band whose fine code 127 lies nearest
900 MHz, by bisection over short transients. A 30 ns run at that band
gives the running level of the ring's supply, and the circuit is reloaded to
start from it, because a supply step at the start reaches ``vbp`` through the
head's gate-drain capacitance and drifts the period for microseconds behind
the bias filter. One transient of 280 ns then
steps the fine code through 127, 128, 127, 63, 64 and 63, at 60, 100, 140,
200 and 240 ns, with a time step of at most 1/200 of the period at code
127. The deck writes ``v(ckv_out)`` and the code sources to
``dco_step.txt``, and ``benches/dco_step.py`` reads it with
``measure/kick.py``.

For every step, lines of edge time against edge index are fitted to the
rising edges of ``ckv_out`` in the 20 ns before the step and from 20 ns
after it to the next step. The kick is the phase of the second line less
that of the first at the step time, so an ideal instant step gives 0 and a
positive kick means the ring gained phase. The settling time runs from the
step to the end of the last period that lies more than one LSB from the
period of the second line. The LSB is the period change of the 127 to 63
step divided by 64. The bench prints the figures below, taken over the four
carries (127 to 128, 128 to 127, 63 to 64 and 64 to 63).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - ``carry_kick_cycles``
     - Largest kick magnitude over the carries, in DCO cycles
   * - ``code_settle_ns``
     - Longest settling time over the carries
   * - ``band_900``
     - Band used, nearest 900 MHz at fine code 127

The settling time compares single periods with a band one LSB wide, so
the time step must resolve a small part of the period LSB (0.26 to 0.35 ps
on the extracted DCO). At 1/50 of the period the edges carry about 0.3 ps
of timing noise and the settling times read tens of nanoseconds. At 1/100
the settled periods still scatter by up to 0.34 LSB rms (the run at fast
of the design review, Review after the layout), and a period that strays
past one LSB well after the step reads as late settling (5.39 ns at fast,
Section 4.2). At 1/200 they scatter by 0.03 to 0.07 LSB rms at tt,
slow and fast, against 0.06 to 0.21 LSB at 1/100 at tt (single periods in
the 20 ns before each step, about a straight-line fit, from the runs of
Section 4.2). A run at 1/200 took 182 to 219 s of CPU, and one at 1/100 at
tt on the same netlist took 113.5 s and read 2.344 ns.

4 Results
---------

4.1 Tuning
~~~~~~~~~~

The figures below come from ``signoff sim signoff/kitdcsynth.toml
dco_tuning --corner C`` (schematic, ngspice 45) on the cell and bench of
commit 88fdee7. ``overlap_pct`` is taken over the larger fine range of each
pair. CPU is for one run on one core.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 8 7 10 10 7

   * - Corner
     - ``f_min_mhz``
     - ``f_max_mhz``
     - ``overlap_pct``
     - ``fine_lsb_mhz``
     - ``power_mw``
     - ``band_900``
     - ``pushing_mhz_per_100mv``
     - ``f_max_margin_mhz``
     - CPU
   * - tt, 1.20 V, 25 C
     - 498.4
     - 1782.1
     - 46.3
     - 0.2738
     - 2.18
     - 19
     - 96.7
     - 1161.1
     - 443 s
   * - slow: ss, 1.14 V, 125 C, wcs
     - 345.6
     - 1358.5
     - 33.4
     - 0.3446
     - 1.57
     - 26
     - 123.5
     - 871.8
     - 466 s
   * - fast: ff, 1.26 V, -40 C, bcs
     - 671.7
     - 2153.2
     - 57.6
     - 0.2470
     - 2.82
     - 11
     - 59.9
     - 1433.4
     - 449 s

The bench before commit 1557e91 started every run with ``vring`` at
vdd - 0.15 V and gave 500.4, 344.9 and 692.1 MHz for ``f_min_mhz``,
1789.8, 1355.3 and 2224.9 MHz for ``f_max_mhz``, 0.2757, 0.344 and 0.245
MHz for ``fine_lsb_mhz`` and 869.8 MHz for ``f_max_margin_mhz`` at slow
(commits fd11297 and db7457b). At the fast corner ``vring`` runs near
1.00 V, 0.11 V below that start, and the kick into ``vbp`` raised the
frequencies by about 3 %.

Over the smaller fine range of each pair, as the bench took it before, the
overlap was 49.9 %, 37.4 % and 61.1 % at tt, slow and fast on the same cell.
The supply pushing is large because the head is in triode (Section 5.8).

The crossings of process, passives, supply and temperature were run once,
outside CI, with ``benches/crossings.toml``, which lists the blocks'
benches and the four crossing corners. Each row below comes from ``signoff
sim benches/crossings.toml dco_tuning --corner C``, run from the project root
on commit 3678c00, two runs at a time. CPU is for one run on one core.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``f_min_mhz``
     - ``f_max_mhz``
     - ``overlap_pct``
     - ``fine_lsb_mhz``
     - ``band_900``
     - ``pushing_mhz_per_100mv``
     - ``head_margin_mv``
     - ``head_margin_cold_mv``
     - ``f_max_margin_mhz``
     - CPU
   * - ss, 1.14 V, -40 C, wcs
     - 376.8
     - 1482.6
     - 30.2
     - 0.280
     - 24
     - 108.2
     - -91.6
     - -91.6
     - 952.5
     - 342 s
   * - ff, 1.14 V, 125 C, bcs
     - 540.6
     - 1757.8
     - 57.7
     - 0.321
     - 18
     - 101.9
     - -304.6
     - -103.0
     - 1160.2
     - 365 s
   * - ss, 1.14 V, 125 C, bcs
     - 401.5
     - 1375.0
     - 46.1
     - 0.349
     - 25
     - 129.9
     - -309.6
     - -142.1
     - 882.4
     - 347 s
   * - ff, 1.26 V, -40 C, wcs
     - 542.4
     - 1980.7
     - 45.8
     - 0.260
     - 17
     - 18.4
     - 25.1
     - 25.1
     - 1319.9
     - 337 s

Every crossing covers 720 to 960 MHz with an overlap of at least 30 %. The
wiring margin case misses 960 MHz at both ss crossings (Section 5.9), and
the head is in triode at every crossing but the fast transistors with slow
passives at -40 C, where it is 25 mV into saturation (Section 5.8).

The crossings were run again on commit 7520363, with the bench that starts
every run at the ring's running level and measures 4 cycles a sweep point
(Section 4.3), four runs at a time. They are listed below. CPU is the
simulator's ``deck_cpu_s``.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``f_min_mhz``
     - ``f_max_mhz``
     - ``overlap_pct``
     - ``fine_lsb_mhz``
     - ``band_900``
     - ``pushing_mhz_per_100mv``
     - ``head_margin_mv``
     - ``head_margin_cold_mv``
     - ``f_max_margin_mhz``
     - CPU
   * - ss, 1.14 V, -40 C, wcs
     - 375.2
     - 1475.7
     - 30.1
     - 0.278
     - 24
     - 108.7
     - -87.6
     - -91.1
     - 948.4
     - 117 s
   * - ff, 1.14 V, 125 C, bcs
     - 541.0
     - 1758.6
     - 57.7
     - 0.321
     - 18
     - 101.9
     - -306.0
     - -97.7
     - 1160.9
     - 124 s
   * - ss, 1.14 V, 125 C, bcs
     - 402.6
     - 1378.8
     - 46.1
     - 0.323
     - 24
     - 124.4
     - -316.3
     - -147.3
     - 884.8
     - 121 s
   * - ff, 1.26 V, -40 C, wcs
     - 514.9
     - 1875.7
     - 44.9
     - 0.259
     - 18
     - 39.5
     - 60.2
     - 58.5
     - 1251.4
     - 112 s

Every crossing still covers 720 to 960 MHz with an overlap of at least 30 %,
and the wiring margin case still misses 960 MHz at both ss crossings. The
fast transistors with slow passives at -40 C read lower with the
running-level start (f_min 514.9 against 542.4 MHz, f_max 1875.7 against
1980.7 MHz). This is the start-up kick of review L4, which had raised the
fast corner's frequencies. There the head is now 60 mV into saturation.

The earlier cell, with MIM on the pins ``fine7`` to ``fine4`` and the LSB
of w=0.49u, gave the figures below. They come from
``benches/dco_tuning.spice`` run with ngspice 45 in a scratch folder, with
the kit's corner sections, ``.param vdd`` and ``.temp`` added in front of
the deck and ``cells/bias.spice`` and ``cells/dco.spice`` included. The
typical row was repeated with ``signoff sim`` and gave the same figures.
The rows below the first three are the crossings of process, passives,
supply and temperature, which have not been repeated on the current cell.
CPU is for one run on one core of a shared machine.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 8 12

   * - Corner
     - ``f_min_mhz``
     - ``f_max_mhz``
     - ``overlap_pct``
     - ``fine_lsb_mhz``
     - ``power_mw``
     - ``band_900``
     - CPU
   * - tt, 1.20 V, 25 C
     - 500.1
     - 1783.0
     - 49.9
     - 0.274
     - 2.19
     - 19
     - 427 s
   * - slow: ss, 1.14 V, 125 C, wcs
     - 344.6
     - 1349.9
     - 38.5
     - 0.345
     - 1.56
     - 26
     - 423 s
   * - fast: ff, 1.26 V, -40 C, bcs
     - 691.9
     - 2217.3
     - 60.6
     - 0.242
     - 2.94
     - 10
     - 352 s
   * - ss, 1.14 V, -40 C, wcs
     - 376.6
     - 1476.6
     - 33.4
     - 0.279
     - 1.60
     - 24
     - 390 s
   * - ss, 1.14 V, 125 C, bcs
     - 401.3
     - 1369.7
     - 50.3
     - 0.349
     - 1.60
     - 25
     - 375 s
   * - ff, 1.26 V, -40 C, wcs
     - 542.1
     - 1973.7
     - 49.3
     - 0.258
     - 2.54
     - 17
     - 367 s
   * - ff, 1.14 V, 125 C, bcs
     - 540.4
     - 1751.6
     - 61.9
     - 0.320
     - 2.18
     - 18
     - 436 s

On the earlier cell, band 31 at fine code 0 reaches 1195 MHz at the slow
corner and 1320 MHz at ss and -40 C. The reset code (band 16, fine code
128) gives 801 MHz at tt, 564 MHz at the slow corner and 1079 MHz at the
fast corner.

Note that ``f_min_mhz`` at the fast corner is only 4 % below 720 MHz on both
cells. The extracted ring will run slower, which moves it away from the
limit.

4.2 Code steps
~~~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/kitdcsynth.toml dco_step
--corner C`` on the extracted DCO at 1/200 of a period, on commit 0ac4328
(slow and fast) and 86a98d5 (tt), whose bench and joined netlist are the
same, two runs at a time. Kicks are in DCO cycles and positive when the
ring gained phase. The 127 to 63 step is a single bit and is not a carry.
CPU is ``deck_cpu_s``.

.. list-table::
   :header-rows: 1
   :widths: 22 7 9 9 9 9 9 11 11 9

   * - Corner
     - Band
     - 127 to 128
     - 128 to 127
     - 63 to 64
     - 64 to 63
     - 127 to 63
     - ``carry_kick_cycles``
     - ``code_settle_ns``
     - CPU
   * - tt
     - 22
     - 0.0062
     - 0.0054
     - 0.0042
     - 0.0004
     - 0.0038
     - 0.0062
     - 2.326
     - 182 s
   * - slow
     - 29
     - 0.0012
     - -0.0071
     - -0.0012
     - 0.0149
     - 0.0059
     - 0.0149
     - 2.097
     - 219 s
   * - fast
     - 11
     - -0.0016
     - -0.0077
     - 0.0019
     - -0.0015
     - -0.0087
     - 0.0077
     - 1.877
     - 219 s

The carries settle in 0 to 2.33 ns (a step whose periods never leave the
one-LSB band after it reads 0). The period LSB from the 127 to 63 step is
0.287, 0.346 and 0.263 ps at tt, slow and fast. Both rows are met at every
corner.

The clean-clone CI run of commit 91cdf2d, at 1/100 of a period, read
``code_settle_ns`` 2.250, 2.645 and 5.391 ns at tt, slow and fast, and the
fast figure missed the 5 ns row. The miss was first put down to the drawn
bit-node wiring (69 to 318 fF, Section 6.3), on the view that the bit nodes
no longer share one time constant. The cause was the time step. At 1/100
the settled periods scatter by up to 0.34 LSB rms, so single periods long
after the step still stray past one LSB. The netlist before the junction
fix read 1.965 ns at fast and 2.226 ns at tt at 1/200 (commit cca4629),
and the bench now runs at 1/200 at every corner (Section 3.2).

The schematic runs of the earlier cell, whose large bits settled in
nanoseconds (Section 5.7), are listed below. They come from the bench at
1/100 of a period, run with ngspice 45 in a scratch folder in the same way
as the earlier tuning runs, with the ring's supply started at
vdd - 0.15 V.

.. list-table::
   :header-rows: 1
   :widths: 22 7 9 9 9 9 9 11 11 9

   * - Cell, corner
     - Band
     - 127 to 128
     - 128 to 127
     - 63 to 64
     - 64 to 63
     - 127 to 63
     - ``carry_kick_cycles``
     - ``code_settle_ns``
     - CPU
   * - earlier, tt
     - 19
     - -0.005
     - 0.235
     - 0.004
     - 0.051
     - 0.058
     - 0.235
     - 15.5
     - 179 s
   * - earlier, slow
     - 26
     - 0.010
     - 0.465
     - -0.004
     - 0.108
     - 0.114
     - 0.465
     - 22.3
     - 166 s

The period LSB from the 127 to 63 step was 0.33 ps at tt and 0.41 ps at
the slow corner on the earlier cell. At the fast corner the same bench with
the supply started at vdd - 0.15 V gave a settling time of 39.9 ns, all of
it the slow drift of ``vbp`` and none of it the code step, so the bench
starts the supply at its running level.

4.3 CPU of the tuning bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tuning bench once ran every transient for 16 periods with ten measured
cycles, ran fine code 128 at all 32 bands and gave the head at the
corner's temperature its own 24-period run. It took 431 to 504 s of CPU a
run, and in CI it runs six times (three corners, then the band switch
fault at the same three). Nearly all of the time is in the sweep, about
800 points for each of its 96 transients. The bench was changed as listed
below (Section 3.1).

- The sweep at codes 0 and 255 measures four cycles in 9 periods of the
  previous band, in place of ten in 16.
- Code 128 is run at the 5 to 7 bands that can hold the code nearest
  900 MHz or 960 MHz, in place of all 32. These runs keep ten cycles.
- The head figures at the corner's temperature come from the code 128 run
  of ``band_960``, and the -40 C head runs last 12 periods in place of 24,
  with four measured cycles.
- The two running-level runs last 20 ns in place of 30 ns, and the first
  sweep run lasts 9 periods of the first of them in place of 18 ns.
- The wiring margin run (since retired, Section 5.9) lasted 26 periods of
  band 31 at code 255 in place of 32.

Band 31 at code 255 and the supply pushing runs keep ten cycles in 16
periods, and every band is still read at codes 0 and 255.

The tolerances below were set before the runs were compared, and every
figure lies within them at tt, slow and fast. Each run is ``signoff sim
signoff/kitdcsynth.toml dco_tuning --corner C`` on a copy of the worktree,
before on commit 1765bc9 and after on commit 560d750, two runs at a time on
a machine that also ran 4 to 8 other simulations. The figures are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 26 9 9 9 9 9 9 10

   * - Figure
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
     - Tolerance
   * - ``f_min_mhz``
     - 498.35
     - 498.35
     - 345.63
     - 345.55
     - 671.74
     - 671.70
     - 0.1 %
   * - ``f_max_mhz``
     - 1782.08
     - 1781.97
     - 1358.48
     - 1358.35
     - 2153.17
     - 2152.98
     - 0.1 %
   * - ``overlap_pct``
     - 46.35
     - 46.26
     - 33.38
     - 33.21
     - 57.57
     - 57.60
     - 0.3 points
   * - ``overlap_pairs``
     - 11
     - 11
     - 8
     - 8
     - 15
     - 15
     - equal
   * - ``fine_lsb_mhz``
     - 0.2738
     - 0.2738
     - 0.3446
     - 0.3452
     - 0.2470
     - 0.2471
     - 0.5 %
   * - ``power_mw``
     - 2.176
     - 2.175
     - 1.570
     - 1.571
     - 2.824
     - 2.819
     - 0.5 %
   * - ``band_900``
     - 19
     - 19
     - 26
     - 26
     - 11
     - 11
     - equal
   * - ``pushing_mhz_per_100mv``
     - 96.72
     - 96.72
     - 123.46
     - 123.46
     - 59.94
     - 59.95
     - 0.5 %
   * - ``head_vds_mv``
     - 158.42
     - 158.40
     - 112.72
     - 112.73
     - 238.28
     - 238.27
     - 2 mV
   * - ``head_vdsat_mv``
     - 320.97
     - 320.99
     - 395.36
     - 395.36
     - 275.21
     - 275.21
     - 2 mV
   * - ``head_margin_mv``
     - -162.56
     - -162.59
     - -282.64
     - -282.63
     - -36.93
     - -36.94
     - 2 mV
   * - ``head_freq_mhz``
     - 969.48
     - 969.30
     - 962.66
     - 962.46
     - 954.68
     - 954.45
     - 0.1 %
   * - ``head_vds_cold_mv``
     - 190.19
     - 190.09
     - 149.89
     - 149.78
     - 236.23
     - 236.21
     - 2 mV
   * - ``head_vdsat_cold_mv``
     - 258.68
     - 258.77
     - 241.44
     - 241.52
     - 276.35
     - 276.41
     - 2 mV
   * - ``head_margin_cold_mv``
     - -68.49
     - -68.67
     - -91.55
     - -91.75
     - -40.12
     - -40.20
     - 2 mV
   * - ``head_freq_cold_mhz``
     - 947.55
     - 948.08
     - 932.50
     - 933.25
     - 958.58
     - 958.87
     - 0.1 %
   * - ``f_max_margin_mhz``
     - 1161.06
     - 1161.09
     - 871.79
     - 871.79
     - 1433.44
     - 1433.44
     - 0.1 %
   * - ``vring_mv``
     - 1024.75
     - 1024.90
     - 1016.29
     - 1016.28
     - 1001.09
     - 1001.07
     - 2 mV
   * - ``vring_cold_mv``
     - 1009.16
     - 1010.20
     - 989.83
     - 990.69
     - 1019.51
     - 1020.29
     - 2 mV


The CPU is ngspice's analysis time summed over the circuits of each run,
as ``doc/cpu_times.py`` reads it. The time points are the sum of the data
rows of every analysis, which does not depend on the machine's load. The
comparison is listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - CPU before
     - CPU after
     - Points before
     - Points after
     - Analyses before
     - Analyses after
   * - tt
     - 474 s
     - 199 s
     - 93,079
     - 43,430
     - 107
     - 80
   * - slow
     - 504 s
     - 211 s
     - 94,677
     - 43,595
     - 108
     - 80
   * - fast
     - 431 s
     - 220 s
     - 92,842
     - 44,041
     - 107
     - 81

The fast run after the change cost 5.0 ms a point against 4.6 ms before, so
its CPU fell to 51 % while its points fell to 47 %. The largest moves are
the -40 C figures, whose running level is read over 10 to 20 ns
(``vring_cold_mv`` up to 1.0 mV higher, ``head_freq_cold_mhz`` up to
0.08 % higher), the overlap at the slow corner (0.17 points lower) and
``fine_lsb_mhz`` at the slow corner (0.17 % higher).

With the planted band switch fault applied (``patch -p1`` on a copy), the
bench gives ``overlap_pct`` 10.47 % at tt and -6.85 % at the slow corner
(commit 560d750, 214 and 211 s), against 10.6 % and -6.5 % with the bench
before, so ``dco_overlap`` still fails there. At the fast corner it gives
29.68 % (225 s), so the row is still met there. Runs of commit fe2c406,
whose code 128 runs measured four cycles, gave the same overlap at tt and
slow (184 and 197 s), since the overlap reads codes 0 and 255 only. The
period of a band exceeds that of the band above it by at most 13.6 % with
the fault at the slow corner (7.8 % without), against the window's limit
of about 18 %.

The step bench (``dco_step``) keeps its band search and running-level
runs. At 1/200 of a period its 280 ns step run holds 49,184 to 50,972
points, against about 25,000 at 1/100, and takes about 100 s of the 182 to
219 s of a run (Section 4.2). Shorter band-search and running-level runs would
save less than a quarter of the time, and a shorter search window can move
the band choice where two bands lie near 900 MHz.

5 Design notes
--------------

5.1 Fine bank split over the nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first cell the fine bits were spread over the three ring nodes (the
MSB on ``n0``, the rest on ``n1`` and ``n2``) to balance the loads. The bank
was then non-monotonic at code 128. Going from 127 to 128 lowered the
frequency by 1.9 MHz (tt, band 20, ideal pin drive), because a capacitor
weighs slightly differently on each node. All eight bits were moved to
``n1``, and the step from 127 to 128 became +0.23 MHz against a mean step of
0.20 MHz.

5.2 Bank drivers in series with the fine varactors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The channel charge of a varactor flows through its pin. With the kit
inverters driving the pins, the large bits lost part of their weight, and
the step from 127 to 128 was -0.49 MHz against a mean step of 0.19 MHz
(tt, band 20) although it was positive with ideal sources. MIM capacitors
of about 40 fF per LSB on ``fine7`` to ``fine4`` then supplied that charge
locally, and the step from 127 to 128 lay 0.3 LSB below the mean. The
smaller bits need no capacitor because the driver's time constant with them
is a few picoseconds. These steps were measured on the earlier bank of
minimum-length varactors. In the final bank (Section 5.3) the pin
capacitors were scaled with gate area, so they are smaller against the
switched charge, and its steps at 16, 32, 64 and 128 have not been measured
yet. The pin capacitors have since been replaced by MIM on every bit node,
in proportion to the bit's weight (Section 5.7).

5.3 Fine range too small at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fine range was first sized with ideal pin sources and an ideal 25 uA
bias, and gave 40 % overlap. Through the bench (real bias, kit drivers) the
overlap fell to 19 % at tt. Minimum-length varactors (l=0.13u) were widened
from 0.94 um to 1.5 um and then 1.82 um, but the overlap stayed at 18 % at
the slow corner (band 30) while the fine step at tt reached the 0.28 MHz
limit. Widening bought little because most of a short varactor's
capacitance is overlap and fringe that does not switch, and the switched
part shrank at the slow corner, where the ring swing lies closer to the
threshold and the MIM units are 10 % larger. At l=0.26u the switched part
of the same gate area roughly doubled, and the range at the slow corner kept
about 0.8 of its multiple of the band step at tt. The LSB was then set to
w=0.49u l=0.26u. At tt, band 19, the fine codes 96, 128 and 160 give
886.7, 895.4 and 904.2 MHz, a local gain of 0.270 and 0.276 MHz a step.

5.4 Slow tap edges
~~~~~~~~~~~~~~~~~~

With output stages of 2u and 4u, ``ckv_cnt`` had 150 to 170 ps edges at
the slow corner. The output stages were widened to 8u and 12u and the first
stages to 2u and 2.5u. The final cell gives 75 ps rising and 93 ps falling
edges (10 to 90 %) on ``ckv_cnt`` at the slow corner (band 31, fine code
255, 1350 MHz), and 54 to 70 ps on the other two taps. ``ckv_cnt`` rises
18 ps after ``ckv_tdc`` there because of its larger load.

5.5 Tap duty cycle
~~~~~~~~~~~~~~~~~~

First tap stages with a PMOS twice the NMOS width gave a duty cycle of 55 %
at ``ckv_tdc``, because they switch below the middle of the ring swing. With
a ratio of 1.25 the final cell gives 50.8 % at tt (band 19, fine code 128)
and 53.9 % at the slow corner (band 31, fine code 255).

5.6 Bench results lost between transients
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first bench, ``destroy all`` after each transient also removed the
vectors that held the results, and every figure came out as the vector's
initial index. The result vectors are now created in the ``const`` plot,
which ``destroy all`` leaves in place. Note that ``vector(1)`` is a scalar
in ngspice and cannot be indexed, so single values are kept in two-element
vectors.

5.7 Phase kick at the fine-code carries
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the closed loop on transistors at the slow corner (band 26), a step of
the fine code from 129 to 127 shortened the DCO period from 1108.7 ps to
1057 ps at once. The period crept back over about 11 ns, and the ring gained
about 0.46 cycle in one reference cycle. Static runs at codes 119, 127, 128
and 129 were monotonic, so the weights were right and the fault lay in the
transition.

The earlier cell had MIM decoupling on the pins ``fine7`` to ``fine4``
(3.46, 1.68, 0.86 and 0.43 pF) and none on ``fine3`` to ``fine0``. Each pin
charged through the on-resistance of its ``sg13g2_inv_2``, so the four
large bits settled with time constants of several nanoseconds in
proportion to their weight, and the small bits within 100 ps. At 128 to 127
the bits 6 to 0 remove their capacitance long before bit 7 has added its
own, and for some nanoseconds the bank sits near code 255. The step bench
reproduced the fault (Section 4.2), a kick of 0.465 cycle at 128 to 127 at
the slow corner against the 0.46 cycle seen in the loop.

The pins no longer carry any decoupling. Each pin drives its bit node
through a fixed inverter and a second inverter of as many units as the
bit's weight, and each unit carries its own 20 fF MIM (Section 1). Every
bit node then has the same time constant, set inside the cell, and the
pin drivers of the logic see 4u and 8u of gate on every pin. The MIM
decoupling of the bank fell from 6.4 pF to 5.1 pF.

A series ``rppd`` and a MIM per bit, both scaled with the weight, was
considered first and not built. With the kit inverter on the pin, the
series resistance would have to exceed the driver's resistance (near
1 kOhm, from the creep above) on every bit, and with the MSB's 2.5 pF the
time constant would exceed 10 ns.

With the bit buffers the fine step at tt rose from 0.274 to 0.281 MHz,
above the 0.28 MHz allowed at 900 MHz. Every varactor was narrowed
by 3 % (LSB w=0.475u), which gave the figures of Section 4.

The kick that remains on the current cell (0.036 cycle at tt and 0.038
cycle at the slow corner on its schematic at 1/100 of a period, and 0.0062
to 0.0149 cycle on the extracted DCO, Section 4.2) comes mostly from one
ring period that is tens of picoseconds short or long right at the step
(1062 ps among 1106 ps at 128 to 127, slow, schematic), while the bit nodes
are still moving. Its size and sign appear to depend on the ring phase at
the step. The extracted DCO's kick at tt read 0.0373 cycle before the
junction fix of Section 6.3 and 0.0062 after it, with the ring 0.3 %
faster. The cell
before the 3 % narrowing gave -0.012 cycle at the same step, against
+0.038 after it, and its ring ran 3.7 MHz slower, so it reached the step at
100 ns about 0.4 cycle later in phase. A likely cause, not yet confirmed,
is the charge that the moving bit nodes couple into ``n1`` through the
varactors. It does not cancel between the bits that turn on and those that
turn off, because only a bit whose node is low has a channel.

5.8 Head in triode
~~~~~~~~~~~~~~~~~~

The head must keep \|Vds\| at least 50 mV above \|Vdsat\| near 960 MHz at
ss and 1.14 V at both ends of the temperature range, so that gain, supply
pushing and bias noise keep one regime over the corners. It does not. The
tuning bench (Section 3.1) gives the head voltages below. The saturation
voltage is the model's ``vdss`` for a copy of the head at the head's mean
terminal voltages.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Corner
     - Frequency (MHz)
     - \|Vds\| (mV)
     - \|Vdsat\| (mV)
     - Margin (mV)
   * - tt, 1.20 V, 25 C
     - 969.5
     - 158.4
     - 321.0
     - -162.6
   * - tt, 1.20 V, -40 C
     - 947.6
     - 190.2
     - 258.7
     - -68.5
   * - slow: ss, 1.14 V, 125 C, wcs
     - 962.7
     - 112.7
     - 395.4
     - -282.6
   * - ss, 1.14 V, -40 C, wcs
     - 932.5
     - 149.9
     - 241.4
     - -91.6
   * - fast: ff, 1.26 V, -40 C, bcs
     - 954.7
     - 238.3
     - 275.2
     - -36.9

The rows at -40 C come from the same runs as those above them (commit
88fdee7). The earlier bench gave -167.6, -278.0 and -62.8 mV at tt, slow
and fast (commits fd11297 and db7457b).

A saturated head is a current source. The ring then settles at the supply
where its own mean current equals the head current, and that level depends
on the current and the strength of the ring devices but hardly on the band,
so the margin is nearly the same at every band. The frequency follows the
head current, roughly as I / (C Vring), so the bias unit current sets the
DCO's spread over process and temperature, and the taps and the fine bank
see a lower ring swing. Three resizes toward a saturated head were run
(Section 5.10). The third met both head rows, but it lost the output
buffer's duty cycle row and the band overlap at ss, 1.14 V and -40 C, so
the triode head stays and the rows are listed as open.

5.9 Range with the supply and bus resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extraction is capacitance only, so ``f_max_mhz`` leaves out the
resistance of the supply wiring and of the node bus. The row
``dco_range_margin`` (at least 960 MHz at the slow corner) reads band 31
at fine code 255 with both. ``layout/wiring.py`` reads the drawn top cell
and computes the resistances below, with the sheet and via resistance of
the high-end corner of the kit's Magic extraction rules (Metal1 0.135 and
Metal2 to Metal5 0.103 ohm per square, 20 ohm per Via3 cut). The rules
give no temperature coefficient, so none is applied. Current enters each
ring where the top cell labels it (the middle of its top side), and each
ring is taken both ways round, in parallel, along its centre line. The
supply wiring is listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 48 15

   * - Path
     - Drawn
     - Ohm
   * - ``vdda`` ring
     - Metal1 to Metal3 stacked, 4 um wide, pin to the ring core's strap
     - 1.542
   * - ``vdda`` strap
     - Metal3, 10 um by 24.9 um, ring to the ring core
     - 0.257
   * - ``vss`` ring
     - Metal1 to Metal4 stacked, 4 um wide, pin to the strap
     - 1.073
   * - ``vss`` strap
     - Metal4, 6.6 um wide, about 30 um from the ring's near side to the
       ring core's port
     - 0.467
   * - ``vss`` stub
     - Metal3 stub at the ring core's port, and its 168 Via3 cuts
     - 0.119

Nearly all of the DCO's current flows through the ring core. The largest
is 2.34 mA, at band 31 and fine code 255 at the fast corner (``i_max_ma``,
``dco_tuning`` at fast, commit 86a98d5), and it gives 4.2 mV on the
``vdda`` path and 3.9 mV on the ``vss`` path. The wired run lowers the
DCO's ``vdda`` by 24.2 mV (4.2 mV and 20 mV of droop) and raises its
ground by 3.9 mV. The bias keeps the supply, because it joins ``vdda``
outside the DCO in ``pll_analog`` and its filter holds ``vbp`` through a
fast droop, so the head loses the drop from its gate drive.

Each ring node runs on a Metal3 track 1 um wide, and each part drops to it
on Metal4 (1 um for the ring core and the fine bank, 2.4 um for the band
bank) with a Via3 array at both ends. The resistance from the ring core's
port to each bank's port is listed below. The cuts take 11.7 ohm of each
path to the band bank and 16.7 ohm of the path to the fine bank.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20

   * - Node
     - Bank
     - Ohm
   * - ``n0``
     - band bank, 65.9 um along the track
     - 20.14
   * - ``n1``
     - band bank, 13.1 um along the track
     - 14.46
   * - ``n1``
     - fine bank, 80.3 um along the track
     - 26.97
   * - ``n2``
     - band bank, 39.7 um along the track
     - 16.96

In the wired copy of the netlist the band bank's MIM units and the fine
bank's varactors move to a node of their own behind these resistors, and
the ring core keeps the node. Every wiring capacitor of the node stays on
the ring core's side, where the resistors cannot shield it, because the
extraction gives no position for it. The ring core's own node tracks and
the resistance inside the parts are left out.

At the slow corner band 31 reaches 972.27 MHz with the wiring against
1019.6 MHz without it (``signoff sim signoff/kitdcsynth.toml dco_tuning
--corner slow``, commit 1e2886b, wired current 1.293 mA), so
``dco_range_margin`` is met there with 1.3 % to spare. tt and fast were not
run on this drawing before the clean-clone CI run, whose figures are in the
results table.

The bus resistance raises the frequency a little (+0.26 % in a scratch run
of the wired slow copy of commit 715e66a), because it shields the banks'
capacitance from the ring while the next stage's gate sits in the ring
core, so the supply sets the figure. The head works in triode (Section
5.8), so the ring follows the head's gate drive, and the supply pushing is
121 MHz per 100 mV at slow.

The first drawing (commit 715e66a) read 937.07 MHz at slow and missed the
row. Its ring core reached the ``vss`` ring through one 2 um Metal4 column
130 um long, 6.71 of the path's 9.03 ohm, and its ``vdda`` ring was Metal3
alone (4.26 ohm). The ground now leaves on a 6.6 um Metal4 strap to the
near side of the ``vss`` ring, and the ``vdda`` ring is stacked on Metal1 to
Metal3 (commit 1e2886b). The old column stays and serves only the fine bank.
The ring nodes' wiring capacitance is unchanged to 0.01 fF.

The row replaces ``dco_margin``, which added 150 fF to each ring node for
the wiring before the layout. On the extracted DCO, whose nodes already
carry their drawn wiring, that case counted the wiring twice, and it was
retired. Its figures (``f_max_margin_mhz`` in Sections 4.1, 5.10 and 6.4,
712.4 MHz at slow on the extracted DCO of commit 8106a3a) are those of the
retired case.

5.10 Attempts at a saturated head
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three resizes were run through the tuning bench. Each keeps the band and
fine banks and the taps, and widens the bias unit to w=40u l=0.5u ng=8
(timer copy w=10u l=2u ng=2). The changes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - Attempt
     - Head
     - Ring NMOS, PMOS
     - Bias resistor
     - Kept
   * - 1
     - 56 units, w=2240u
     - 37u, 74u (2.2 times)
     - ``rppd`` w=1u l=20.8u
     - no
   * - 2
     - 56 units, w=2240u
     - 43.2u, 86.4u (2.57 times)
     - ``rppd`` w=1u l=20.8u
     - no
   * - 3
     - 46 units, w=1840u
     - 30.24u, 60.48u (1.8 times)
     - ``rppd`` w=1u l=6u and ``rsil`` w=0.5u l=260u
     - no

The figures of each attempt are listed below. The triode cell's rows come
from commit db7457b (slow and fast) and fd11297 (tt) with the earlier
bench. The rows of attempts 1 and 2 come from ``signoff sim`` runs of the
working tree on top of commit b09cac9, with the cells changed as listed and
the bench as it stood at the time, and those of attempt 3 from the cells
and bench of commit 3cc056a. Head margins are in mV,
the cold one at ss, 1.14 V and -40 C from the slow run. The CPU of the
runs of attempt 1 was not recorded (about 7 minutes of wall time each).

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 8 10 10 10 8

   * - Attempt, corner
     - ``f_min_mhz``
     - ``f_max_mhz``
     - ``overlap_pct``
     - ``fine_lsb_mhz``
     - ``power_mw``
     - ``head_margin_mv``
     - ``head_margin_cold_mv``
     - ``f_max_margin_mhz``
     - CPU
   * - triode, tt
     - 500.4
     - 1789.8
     - 46.4
     - 0.2757
     - 2.19
     - -167.6
     - -77.6
     - 1165.9
     - 359 s
   * - triode, slow
     - 344.9
     - 1355.3
     - 33.3
     - 0.344
     - 1.56
     - -278.0
     - -91.6
     - 869.8
     - 429 s
   * - triode, fast
     - 692.1
     - 2224.9
     - 57.9
     - 0.245
     - 2.94
     - -62.8
     - -62.8
     - 1478.8
     - 406 s
   * - 1, tt
     - 529.7
     - 1314.2
     - 39.9
     - 0.1968
     - 2.20
     - 241.6
     - 320.2
     - 1003.1
     - not recorded
   * - 1, slow
     - 505.6
     - 1324.7
     - 36.6
     - 0.1982
     - 2.24
     - 48.3
     - no figure
     - 1010.7
     - not recorded
   * - 1, fast
     - 606.9
     - 1404.3
     - 49.8
     - 0.1910
     - 2.62
     - 383.1
     - 393.8
     - 1079.0
     - not recorded
   * - 2, tt
     - 533.6
     - 1237.7
     - 38.9
     - 0.1738
     - 2.25
     - 270.4
     - 345.1
     - 969.7
     - 445 s
   * - 2, slow
     - 515.9
     - 1258.4
     - 35.7
     - 0.1762
     - 2.29
     - 83.0
     - no figure
     - 985.7
     - 436 s
   * - 2, fast
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
     - 409.0
     - 420.4
     - 1038.0
     - 462 s
   * - 3, tt
     - 483.9
     - 1317.2
     - 39.5
     - 0.2214
     - 1.96
     - 224.2
     - 264.2
     - 968.6
     - 472 s
   * - 3, slow
     - 383.3
     - 1119.7
     - 30.9
     - 0.2402
     - 1.58
     - 110.1
     - 203.6
     - 819.1
     - 436 s
   * - 3, fast
     - 650.2
     - 1627.8
     - 52.2
     - 0.1962
     - 2.68
     - 313.2
     - 319.6
     - 1209.4
     - 447 s

Attempt 1 left the head 1.7 mV short of the 50 mV margin at the slow
corner (225.0 mV across it against a ``vdss`` of 176.8 mV at 965.5 MHz).
Its cold figure was lost to a fault of the bench: the head search ran 16
periods of each band's frequency at the corner's temperature, the ring ran
slower at -40 C, the tenth edge fell outside the run, and the failed
measures left the previous figures in place. ``signoff`` reported the run
as giving no value. The search now runs 24 periods, never takes a run whose
measures fail, and prints the cold figures only when the bands tried lie on
both sides of 960 MHz (Section 3.1). A scratch run of the same cell at ss,
1.14 V and -40 C gave 968 MHz at band 31 and fine code 255, so the band
range only just reached 960 MHz there.

Attempt 2 widened the ring further and met the margin at the slow corner
(83.0 mV) and the wiring margin (985.7 MHz), but at -40 C it could not
reach 960 MHz. At ss, 1.14 V and -40 C the search stopped at 840.5 MHz
(band 30, fine code 128), and at band 31 ``ckv_cnt`` never crossed half
supply. There ``vring`` is only 0.77 V, the first tap stage gives
``tp_cnt`` a high level of 0.67 V at 1 GHz, and the output stage on
``vdda`` then swings only between 0.61 and 1.15 V (scratch run, ss, -40 C,
band 31, fine code 255). The fast corner lost its figures in the same way
at bands 30 and 31 (``vring`` 0.78 V). A scratch run at ff, 1.14 V, 125 C
and bcs gave 791 MHz at band 0 and fine code 0, above 720 MHz. The cause
of both misses is the unit current of the beta multiplier on ``rppd``
alone, which spans 18.3 uA (ss, -40 C) to 47.0 uA (ff, 125 C) with the
w=40u unit, while the band range in saturation is only about 2.5 to 1.

Attempt 3 flattens the unit current over temperature (24 to 41 uA over the
same corners, bias note, Section 4.5), so fewer units and a ring 1.8 times
wider suffice. ``vring`` stays near 0.85 V at every corner (845, 853 and
846 mV at tt, slow and fast), which keeps the taps switching. Every DCO row
but the wiring margin was met at tt, slow and fast, and the supply pushing
fell to about 25 MHz per 100 mV. Its head voltages near 960 MHz are listed
below, the -40 C rows from the same runs and the last row from the
``ff_hot_low`` crossing.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Corner
     - Frequency (MHz)
     - \|Vds\| (mV)
     - \|Vdsat\| (mV)
     - Margin (mV)
   * - tt, 1.20 V, 25 C
     - 972.6
     - 363.4
     - 139.2
     - 224.2
   * - tt, 1.20 V, -40 C
     - 960.6
     - 379.0
     - 114.7
     - 264.2
   * - slow: ss, 1.14 V, 125 C, wcs
     - 968.5
     - 281.0
     - 170.8
     - 110.1
   * - ss, 1.14 V, -40 C, wcs
     - 978.2
     - 313.0
     - 109.4
     - 203.6
   * - fast: ff, 1.26 V, -40 C, bcs
     - 970.3
     - 434.7
     - 121.5
     - 313.2
   * - ff, 1.14 V, 125 C, bcs
     - 963.5
     - 291.0
     - 182.1
     - 108.9

The step bench met both of its rows on attempt 3 once it started ``vring``
at its running level before the band search (``carry_kick_cycles`` 0.0307,
0.0357 and 0.0048, ``code_settle_ns`` 2.32, 3.60 and 1.64 at tt, slow and
fast, 176, 152 and 160 s). Started at vdd - 0.15 V, as it is for the triode
cell, it picked band 19 in place of 23 at tt and read 14.4 ns. The bias
start-up bench settled in 0.34, 0.46 and 0.24 us (105, 115 and 225 s).
The ``ff_hot_low`` crossing gave ``f_min_mhz`` 630.2 MHz (421 s).

Attempt 3 was not kept for two misses.

- ``out_buffer`` gave ``duty_pct`` 56.6 % at tt and 58.0 % at the slow
  corner against at most 55 % (``tap_duty_pct`` 55.3 % and 56.8 %, 42 and
  43 s). The first tap stages were sized for 50 % duty at a ring swing near
  1.04 V and switch off centre at 0.85 V. Their ratio would need resizing,
  with the dummy loads on ``n0`` and ``n1``.
- The ``ss_cold`` crossing gave ``overlap_pct`` 20.3 % against 25 %
  (``f_min_mhz`` 356.7, ``f_max_mhz`` 1071.2, head margin 204.8 mV, 424 s),
  where the triode cell gave 30.2 %. At the lower swing and the higher
  thresholds of ss at -40 C the varactors switch less of their
  capacitance, while the band step stays. A larger fine bank or smaller
  band units would restore it, but the lines of bit 3 of the fine bank and
  of bit 1 of the band bank are the context of the two planted faults'
  patches, so neither was changed here.

The ``ss_fast_passives`` and ``ff_slow_passives`` crossings of attempt 3
were stopped unfinished.

With 2240 um of head gate, the gate-drain capacitance of the head couples
a step of ``vring`` into ``vbp`` behind the 270 kohm filter. In a scratch
run at the fast corner that started ``vring`` 0.16 V above its running
level, ``vbp`` settled 12 mV low for the whole run and the ring ran at
1480 MHz in place of 1301 MHz at band 31. Benches and fits of a saturated head must therefore start ``vring`` at its
running level, as ``dco_tuning`` does.

5.11 Tuning bench with short windows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first short form of the bench measured four cycles at every point. At
tt it read ``f_max_mhz`` 1785.1 MHz against 1782.1 MHz (+0.17 %). The
start-up of each run settles over several nanoseconds, so a window of four
cycles ends earlier at the top bands. The bands near 900 MHz moved by only
0.02 to 0.05 %, and band 31 by 0.17 %. Band 31 at code 255 now keeps ten
cycles. The same form read ``power_mw`` 0.53 % low at the fast corner
(2.809 against 2.824 mW), because the supply current is still settling
over the first cycles. The code 128 runs now keep ten cycles.

The same form ran code 128 at all 32 bands, because ``vector(n)`` in
ngspice holds 0 to n-1 and the flags that pick the bands started set.
Every vector of the bench is now cleared with ``0*vector(n)``. The bench
before had the same slip in ``found``, ``above`` and ``below``, whose -40 C
entries started at 1. It would therefore have printed the -40 C head
figures when the search never bracketed 960 MHz, and the figures of the
corner's temperature when every -40 C run failed. With the flags cleared,
the -40 C figures are still printed at tt, slow and fast.

6 Layout
--------

6.1 Floorplan
~~~~~~~~~~~~~

The DCO is drawn by ``layout/dco.py`` (``make gds``), which places the kit's
PCells (library SG13_dev) and draws the wiring with gdstk. The GDS goes to
``build/layout/dco.gds`` and is not committed. The cell is 225.5 um by
230.6 um (``dco.area_um2`` = 52 016 um2 in the drawn check, ``make layout``).
It holds three parts, each a subcell of its own.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Part
     - Size (um)
     - Contents
   * - ``dco_ring``
     - 48.0 x 69.3
     - Head (40 fingers of 5 um), the 45 um by 45 um ``vring`` decap with
       the head under its edge, the three stages, the tap buffers and the
       dummy loads
   * - ``dco_band``
     - 201.5 x 55.2
     - Three node blocks of 31 units each, the switches below them and the
       five bank drivers at the left
   * - ``dco_fine``
     - 106.9 x 132.6
     - The varactor row on ``n1``, the 18 by 18 array of driver and MIM
       units, and the eight pin buffers

A bus of the three ring nodes runs across the cell. The band bank sits above
it, and the ring core and the fine bank sit below it, the fine bank turned
over so that its varactor row faces the bus. The bus runs on Metal3, 1 um
tracks with a 1 um space, each node between two ``vss`` shields, and all
three tracks are as long as the span of the node taps (131 um), so they
have the same length and the same neighbours. The ring core's taps sit
between the band bank's ``n1`` and ``n2`` taps, and the fine bank's ``n1``
tap left of the band bank's ``n0`` tap, so the bus reaches no further than
the band bank. Each part's tap drops to its track on Metal4.

``vdda`` runs as a 4 um Metal3 ring inside a 4 um ``vss`` ring. The ``vss``
ring is Metal1 to Metal4 stacked over a ptap substrate ring. The parts'
supply ports join the rings by straps of at most 10 um (the slit width is
30 um, and 10 um carries well over the ring's 3 mA at the fast corner). The
ports that face the gap between the fine bank and the ring core join a
Metal3 ``vdda`` column and a Metal4 ``vss`` column in the 8 um gap, which
run down to the rings. Signal ports leave the cell on Metal5 over both
rings, and every port is labelled in the top cell. The supply decoupling of
``cells/pll_analog.spice`` stays outside the cell.

6.2 Matching
~~~~~~~~~~~~

The three ring stages are one subcell placed three times in the same
orientation at a 7.4 um pitch. In the ring core each node runs the width of
the three stages on its own Metal5 track between ``vss`` shields. The tap
buffers on ``n2`` and the dummy loads on ``n0`` and ``n1`` are one subcell,
placed at the same spot above each stage. The three nodes carry 18.1 to
18.3 fF of the ring core's wiring.

The band bank is one node block placed three times. Each block is a 9 by 7
grid of units at a 6.0 um by 5.8 um pitch (3.6 um by 3.4 um MIM), whose outer ring and the four
corners of the inner 7 by 5 array are dummies with both plates on ``vss``.
The bits of the inner array, bottom row to top (D a dummy), are given
below. Every bit is symmetric about both axes of the array, so every
bit's centroid lies at the array's centre under a linear gradient.

::

    D 4 3 4 3 4 D
    4 2 4 1 4 2 4
    3 3 4 0 4 3 3
    4 2 4 1 4 2 4
    D 4 3 4 3 4 D

The bottom plates of a bit are stacked down to Metal2 tracks spread under
the columns, joined on Metal3 buses for bits 2 to 4, and run down to the
bit's switch, which sits in a row below the array. The Metal5 plates are
1.2 um apart, because the coupling between the plates of different bits
sets the band steps (Section 6.5).

The fine bank's varactors are 65 single fingers along ``n1`` at a 1.2 um
pitch, with a dummy at each end. Bit 7 takes every second finger, and bits
6 to 2 mirror about the centre finger (bit 2), with bits 1 and 0 two
fingers either side of it.

::

    D 6 7 5 7 6 7 4 7 6 7 5 7 6 7 3 7 6 7 5 7 6 7 4 7 6 7 5 7 6 7 1 7
      2 7 0 7 6 7 5 7 6 7 4 7 6 7 5 7 6 7 3 7 6 7 5 7 6 7 4 7 6 7 5 7 6 D

Under a linear gradient the centroids of bits 7 and 6 to 2 lie on the
centre finger, so the step from code 127 to 128 stays positive. Each unit's
driver sits under its own MIM (the kit's rules allow MIM over devices), and
the 255 live units are ringed by dummies. Bits fill whole rows, bits 3 to 0
sharing one. The ``fa`` and ``fs`` verticals and the varactor tracks run
between ``vss`` shields.

6.3 Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~

Extraction is capacitance only. Magic's netlist (``signoff extract
signoff/dco.toml dco -D merged=``) holds every finger and unit as a device of
its own, 1333 in all, and simulated seven times slower than the schematic
(817 s of CPU for ``dco_tuning`` at slow, against 115 s). ``layout/parallel.py``
joins the devices of one kind and size on the same nets into one instance
with ``m``, drops the 167 dummies and keeps all 452 wiring capacitors. The
joined device's junction areas and perimeters are the means over its
fingers, taken net by net, so each net keeps Magic's total. Magic names
either diffusion of a finger its drain, and a finger turned against the
joined device brings its drain area to the joined source. Every net of the
joined netlist carries exactly Magic's junction area and perimeter but
``vss``, which loses those of the dummies. The joined
netlist has the schematic's 112 devices, and signoff matches it against the
schematic (``extracted`` in both configurations). On the first drawing at
slow, Magic's own netlist and the joined one read f_max 991.9 and 986.5 MHz,
f_min 319.3 and 319.0 MHz and an overlap of 14.0 and 15.1 %, while the
join still summed the junctions by name (Section 6.5).

The wiring capacitance of the main nets (sum of the extracted capacitors on
the net, commit 8106a3a) is listed below. The three ring nodes differ by
1 %, and ``n1`` carries 21 fF more for the fine bank's varactor row and its
tap.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Net
     - fF
     - Part of it
   * - ``n0``, ``n1``, ``n2``
     - 67.0, 89.1, 67.7
     - 18 in the ring core, 36 in the band bank, 20.6 on ``n1`` in the
       fine bank, the rest the bus and its jogs
   * - ``vring``
     - 64.0
     - Head drains and decap top plate
   * - ``ckv_tdc``, ``ckv_cnt``, ``ckv_out``
     - 14.5, 19.5, 13.9
     - Mostly to each other, in phase
   * - ``bb0_*`` to ``bb4_*``
     - 5.4, 7.8, 16.4, 31.1, 47.7
     - Bottom plates and their tracks, 0.12 to 0.22 of the bit's MIM
   * - ``fs0``, ``fs7``
     - 68.8, 317.9
     - Unit drivers, tracks and the varactor fingers' diffusion

6.4 Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of ``signoff sim signoff/kitdcsynth.toml dco_tuning --corner C``
on the extracted DCO of commit 715e66a, with the junctions of Section 6.3
on their nets (commit 0ac4328), are listed below, two runs at a time on a shared machine.
CPU is ``deck_cpu_s``.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 10 12 14

   * - Corner
     - f_min (MHz)
     - f_max (MHz)
     - Overlap (%)
     - Fine LSB (MHz)
     - ``band_900``
     - ``head_margin_mv``
     - CPU (s)
   * - tt
     - 526.97
     - 1355.75
     - 45.96
     - 0.2408
     - 22
     - -158.9
     - 173.6
   * - slow
     - 369.23
     - 1019.64
     - 32.97
     - 0.2756
     - 29
     - -280.3
     - 160.9
   * - fast
     - 699.66
     - 1660.06
     - 58.13
     - 0.2124
     - 12
     - -29.5
     - 177.1

Before the junction fix (commit 8106a3a) the same bench read f_min 526.4,
368.8 and 699.0 MHz, f_max 1349.3, 1013.9 and 1653.4 MHz and an overlap of
46.0, 33.9 and 58.7 % at tt, slow and fast. The fix raised f_max by 0.40 to
0.57 % and f_min by about 0.1 %, and lowered the overlap at slow by 0.97
points. The cold head margin at slow is -86.8 mV (154.8 mV across the head
against a ``vdss`` of 241.6 mV at 951.3 MHz).

The crossings of ``benches/crossings.toml`` were run on the extracted DCO
of commit 8106a3a as well (``signoff sim benches/crossings.toml dco_tuning
--corner C``, outside CI, four at a time). They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Corner
     - f_min (MHz)
     - f_max (MHz)
     - Overlap (%)
     - ``head_margin_mv``
     - ``f_max_margin_mhz``
     - CPU (s)
   * - ss, 1.14 V, -40 C, wcs
     - 397.9
     - 1090.6
     - 27.3
     - -84.3
     - 768.2
     - 121.5
   * - ff, 1.14 V, 125 C, bcs
     - 569.2
     - 1362.7
     - 57.6
     - -303.7
     - 969.1
     - 127.3
   * - ss, 1.14 V, 125 C, bcs
     - 422.6
     - 1033.5
     - 44.3
     - -314.5
     - 725.1
     - 124.1
   * - ff, 1.26 V, -40 C, wcs
     - 541.0
     - 1426.5
     - 44.2
     - 69.4
     - 1025.5
     - 121.0

Every crossing covers 720 to 960 MHz with an overlap of at least 25 %. The
least is 27.3 % at ss, -40 C, where the band steps are largest against the
fine range. The crossings were not run again after the junction fix, and
their ``f_max_margin_mhz`` is the retired case of Section 5.9.

The extracted ring runs at 0.72 to 0.92 of the bare schematic's frequency,
the lowest ratio at band 31, where the wiring is the largest part of the
node's load. At the slow corner 960 MHz is reached only in band 31, with
6.2 % to spare on the capacitance-only extraction, and with the supply and
bus resistance it is missed by 2.4 % (Section 5.9). At the fast corner band
0 lies 2.8 % under 720 MHz. The head is still in triode at every corner.

The ratio of the extracted to the schematic frequency of each band is listed
below, from ``signoff sim signoff/dco.toml dco_tuning`` on the extracted DCO
of commit 8106a3a, before the junction fix, and ``signoff sim
signoff/kitdcsynth.toml dco_tuning --schematic`` on the same cell (run on c67e941, whose schematic is the
same), one corner a run.

.. list-table::
   :header-rows: 1

   * - Band
     - tt, fine 0
     - tt, fine 255
     - slow, fine 0
     - slow, fine 255
     - fast, fine 0
     - fast, fine 255
   * - 0
     - 0.9170
     - 0.9073
     - 0.9205
     - 0.9117
     - 0.9109
     - 0.8994
   * - 1
     - 0.9132
     - 0.9030
     - 0.9166
     - 0.9076
     - 0.9071
     - 0.8956
   * - 2
     - 0.9109
     - 0.9007
     - 0.9144
     - 0.9051
     - 0.9050
     - 0.8934
   * - 3
     - 0.9090
     - 0.8984
     - 0.9124
     - 0.9029
     - 0.9033
     - 0.8909
   * - 4
     - 0.9032
     - 0.8922
     - 0.9063
     - 0.8965
     - 0.8974
     - 0.8850
   * - 5
     - 0.8988
     - 0.8873
     - 0.9021
     - 0.8917
     - 0.8933
     - 0.8803
   * - 6
     - 0.8961
     - 0.8845
     - 0.8993
     - 0.8887
     - 0.8909
     - 0.8776
   * - 7
     - 0.8938
     - 0.8819
     - 0.8967
     - 0.8858
     - 0.8886
     - 0.8751
   * - 8
     - 0.8853
     - 0.8729
     - 0.8881
     - 0.8767
     - 0.8803
     - 0.8662
   * - 9
     - 0.8803
     - 0.8675
     - 0.8832
     - 0.8712
     - 0.8755
     - 0.8612
   * - 10
     - 0.8773
     - 0.8639
     - 0.8799
     - 0.8678
     - 0.8727
     - 0.8579
   * - 11
     - 0.8743
     - 0.8604
     - 0.8767
     - 0.8641
     - 0.8702
     - 0.8548
   * - 12
     - 0.8714
     - 0.8573
     - 0.8736
     - 0.8606
     - 0.8674
     - 0.8518
   * - 13
     - 0.8657
     - 0.8510
     - 0.8678
     - 0.8541
     - 0.8622
     - 0.8458
   * - 14
     - 0.8621
     - 0.8468
     - 0.8638
     - 0.8498
     - 0.8587
     - 0.8421
   * - 15
     - 0.8583
     - 0.8426
     - 0.8599
     - 0.8453
     - 0.8555
     - 0.8382
   * - 16
     - 0.8524
     - 0.8361
     - 0.8537
     - 0.8384
     - 0.8499
     - 0.8321
   * - 17
     - 0.8470
     - 0.8300
     - 0.8481
     - 0.8321
     - 0.8448
     - 0.8264
   * - 18
     - 0.8451
     - 0.8277
     - 0.8457
     - 0.8292
     - 0.8434
     - 0.8246
   * - 19
     - 0.8421
     - 0.8241
     - 0.8422
     - 0.8251
     - 0.8408
     - 0.8215
   * - 20
     - 0.8330
     - 0.8142
     - 0.8326
     - 0.8146
     - 0.8326
     - 0.8125
   * - 21
     - 0.8264
     - 0.8068
     - 0.8256
     - 0.8068
     - 0.8267
     - 0.8060
   * - 22
     - 0.8236
     - 0.8034
     - 0.8220
     - 0.8027
     - 0.8245
     - 0.8032
   * - 23
     - 0.8195
     - 0.7986
     - 0.8173
     - 0.7971
     - 0.8212
     - 0.7992
   * - 24
     - 0.8106
     - 0.7888
     - 0.8077
     - 0.7865
     - 0.8132
     - 0.7905
   * - 25
     - 0.8024
     - 0.7798
     - 0.7986
     - 0.7765
     - 0.8061
     - 0.7826
   * - 26
     - 0.7984
     - 0.7751
     - 0.7937
     - 0.7707
     - 0.8031
     - 0.7790
   * - 27
     - 0.7927
     - 0.7686
     - 0.7871
     - 0.7631
     - 0.7986
     - 0.7738
   * - 28
     - 0.7864
     - 0.7614
     - 0.7794
     - 0.7543
     - 0.7938
     - 0.7682
   * - 29
     - 0.7763
     - 0.7503
     - 0.7679
     - 0.7418
     - 0.7851
     - 0.7586
   * - 30
     - 0.7705
     - 0.7437
     - 0.7607
     - 0.7337
     - 0.7808
     - 0.7536
   * - 31
     - 0.7629
     - 0.7357
     - 0.7517
     - 0.7243
     - 0.7750
     - 0.7474

The mean and range of the ratio at each corner, over every band at fine codes
0 and 255, are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Lowest
     - Highest
   * - tt
     - 0.8417
     - 0.7357 (band 31, fine 255)
     - 0.9170 (band 0, fine 0)
   * - slow
     - 0.8417
     - 0.7243 (band 31, fine 255)
     - 0.9205 (band 0, fine 0)
   * - fast
     - 0.8402
     - 0.7474 (band 31, fine 255)
     - 0.9109 (band 0, fine 0)

6.5 Design failures met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each failure met while the layout was drawn is listed with its cause and
fix. The parts were checked alone (DRC and ``signoff extract`` on a scratch
configuration) before they were placed.

- **Overlap 15 % at slow.** With the schematic's 4.2 um band units the first
  extracted DCO read an overlap of 15.1 % at slow. The bottom plates (0.12
  to 0.22 of each bit's MIM, absent from the schematic) and the coupling
  between the plates of different bits made the band steps 11.4 to 33.0 fF
  against a 23 fF unit. The bottom-plate tracks moved to Metal2, spread
  under the columns, the buses spread over five rows and the plates 1.2 um
  apart, giving steps of 17.2 to 25.3 fF (21.1 % at slow with the whole
  DCO). The unit then became 3.4 um long: 3.3 um gave 31.8 % at slow but
  709.9 MHz at fast, 3.4 um gives 33.9 % and 699.0 MHz.
- **Bus across the whole cell.** The first top cell ran the node bus over
  both banks, 290 um, and put 102 fF on each node. Placing the ring core
  under the band bank's taps and cutting the bus to the taps' span gave
  74.5 fF, and the compact floorplan 67 fF.
- **Taps that met.** The ring core's ``n1`` tap under the band bank's made
  their cuts overlap (V3.a), and a 4 um shift put the ring's ``n0`` jog on
  the band's ``n1`` jog, a short that LVS found. The ring's taps now sit
  between the band's ``n1`` and ``n2`` taps, and the script stops if they
  do not fit.
- **Cuts over the parts' ports.** The top cell's first Via3 arrays over a
  part's whole ``vss`` port landed on the part's own cuts (V3.a, V3.b,
  M4.c1). Every top-cell cut now sits on a 1.5 um stub outside the part.
- **Slit rule.** A strap as tall as the ring core's 56 um ``vdda`` port made
  a Metal3 slab wider than 30 um (Slt.c.M3). Straps are at most 10 um.
- **Unequal nodes in the ring core.** Three unshielded tracks gave 18.8,
  19.8 and 19.1 fF. ``vss`` shields around every track and the middle track
  for ``n2``, whose stage and input sit at the two ends of the row, brought
  the spread to 1 %.
- **Narrow node wires.** Scratch fast-corner runs put 4.4 mA/um through
  0.3 um output risers. They are 1 um wide now, at about 1.3 fF a node.
- **Switch tracks on the wrong columns.** Switch columns given as inner-array
  columns left every bottom plate unconnected (LVS, 45 nets against 30).
  They are now given on the grid.
- **Fine bit nodes coupled.** The long ``fs`` verticals ran side by side and
  gave 26.9 fF from ``fs0`` to ``fs1``, more than the LSB node's own MIM.
  ``vss`` shields between every vertical and track gave 3.0 fF.
- **Floating shields.** A shield tie 0.23 um short of the ptap line left the
  fine bank's shields as one floating net, which LVS passes because it has
  no device. The drop of ``fs0``'s capacitance to the supplies from 61 to
  4 fF showed it.
- **Two fault builds at once.** The kit's PCell library writes each of its
  modules to a fixed file name in the temporary folder and removes it after
  loading. The clean-clone CI run of commit e3862b0 built two faulted copies
  at the same time, and both builds stopped on each other's half-written
  files. ``layout/dco.py`` now gives the library a temporary folder of its
  own, and six drawings at once all finished.
- **Junctions joined by name.** The first joined netlist summed ``ad`` and
  ``as`` by name. Where Magic had named a finger's source its drain, the
  ring devices' source area went to the ring nodes, and ``n0`` to ``n2``
  carried 9.9 % more junction area and 12 % more perimeter than Magic's
  netlist, so ``f_max_mhz`` read 0.4 to 0.6 % low. Areas and perimeters now
  follow their nets (Section 6.3), and ``tests/test_layout_parallel.py``
  joins a turned finger of unequal junctions in both orders.
- **Minimum areas and wide-line space.** Lone via pads (M2.d, M3.d), tracks
  at the narrow-line space next to wide ones (M3.e), a pSD notch between
  three close PMOS (pSD.b) and Via1 arrays drawn twice on one bar (V1.a)
  were found by DRC and mended.

7 Open items
------------

The following items are not yet done or not yet met.

- The head works in triode near 960 MHz at tt, slow and fast (Section 5.8), so
  ``dco_head_margin`` and ``dco_head_margin_cold`` are missed. Of the three
  resizes toward a saturated head (Section 5.10), the third met both rows
  but lost the output duty cycle and the overlap at ss and -40 C. A head
  current that tracks the ring (a replica of its operating point) in place
  of the resistor, taps resized for a ring swing near 0.85 V and a fine
  bank with more range at low swing are the untried parts of that fix.
- On the capacitance-only extraction, 960 MHz at slow is reached with 6.2 %
  to spare and 720 MHz at fast with 2.8 %, and the least overlap of the
  crossings is 27.3 % at ss, -40 C, before the junction fix (Section 6.4).
- The step bench samples one ring phase for each step, and the kick at a
  carry depends on that phase (Section 5.7). The worst case over the phase
  is not known, and the loop has not been rerun on the current cell.
- The MIM decoupling (3 pF on ``vring`` and 5.1 pF on the bit nodes)
  dominates the area.
- After a code change ``vring`` settles with a time constant of several
  nanoseconds through the head and its decoupling. The bench skips only
  three cycles, so its frequencies can be high by about 0.1 %, and the
  sweep's four-cycle window reads the bands above 1.3 GHz 0.1 to 0.17 %
  higher still at tt (Section 5.11). The loop model should allow for
  this settling.
- Phase noise has not been estimated.
- The fine-bank DNL of the final cell is known only through the local gain
  about code 128 (Section 5.3), not at each major carry.
- The ring's taps leave the cell on Metal5 straps of 14 to 20 fF, which the
  benches' own ``cw_*`` tap loads do not subtract.
- The stretch row ``dco_area`` reads 52 016 um2. The fine bank (14 180 um2)
  and the band bank (11 120 um2) take about half of it, and the rest is the
  rings, the bus and the space beside the ring core.
