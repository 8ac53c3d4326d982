.. ============================================================================
.. dco.rst      DCO: design, benches, layout and failures
.. ============================================================================

DCO
===

1 Design
--------

1.1 Topology
~~~~~~~~~~~~

The DCO (``cells/dco.spice``) is a three-stage inverter ring at twice the
minimum length, fed from ``vdda`` through a PMOS head source of 100 bias
units (w=2u l=0.5u each) with its gate on ``vbp``. The head is drawn as a
lightly starved current source but works in triode near 960 MHz
(Section 5.1), so the ring's frequency follows ``vdda`` closely. MIM holds
the ring supply ``vring`` between edges, and every ring PMOS has its bulk
on ``vring``.

The band bank is binary, with 1, 2, 4, 8 and 16 MIM units on each of the
three ring nodes. Each capacitor reaches ground through its own NMOS
switch. A static inverter per band bit turns the switches off when its pin
is high, so a higher band code gives a higher frequency.

The fine bank is eight binary NMOS varactors, one device per bit, all with
their gate on ring node ``n1`` and their source and drain on their own bit
node (``fs7`` to ``fs0``). With the bit node low the channel forms over most
of the ring swing, and with it high the channel never forms, so a higher
fine code also gives a higher frequency. All bits sit on one node because
the three nodes weigh a capacitor slightly differently, and a bit on another
node made the bank non-monotonic at code 128 (Section 6). The full fine
range is about two band steps at tt.

Each fine pin drives its bit node through two inverters on ``vdda``. The
first is the same on every pin, so the logic's drivers see the same load
on every bit and switch all bits together. The second inverter and the bit
node's MIM decoupling are copies of one unit, as many as the bit's weight.
Every bit node therefore has the same time constant and follows the same
waveform after a code change, so the capacitance moves smoothly at a
carry. The unit's MIM also supplies the varactor's channel charge each
ring cycle, so a large bit does not bounce its driver.

Three identical two-inverter buffers tap node ``n2`` and give ``ckv_tdc``,
``ckv_cnt`` and ``ckv_out``, which rise together. Their first stages run on
``vring`` to match the ring swing, and their output stages on ``vdda``.
Nodes ``n0`` and ``n1`` carry dummy loads equal to the three first stages.
The cell is drawn (Section 4) and every bench simulates its extracted
netlist, so the schematic carries junction areas but no wire load.

The ports are listed below.

======================  =========  ============================================
Port                    Direction  Function
======================  =========  ============================================
``vbp``                 input      Gate of the head source, from the bias cell
``band4`` to ``band0``  input      Band code, MSB first. A pin at ``vdd``
                                   removes its capacitance.
``fine7`` to ``fine0``  input      Fine code, MSB first. A pin at ``vdd``
                                   removes its capacitance.
``ckv_tdc``             output     Tap to the TDC chain (about 10 fF)
``ckv_cnt``             output     Tap to the counter and retimer (about 40 fF)
``ckv_out``             output     Tap to the output buffer (about 5 fF)
``vdda``                supply     1.2 V analog supply
``vss``                 ground     Ground, ``vssa`` in ``pll_analog``
======================  =========  ============================================

1.2 Devices
~~~~~~~~~~~

The device groups, their sizes and the reasons for them are listed below.

====================  =====================  ==================================
Devices               Size                   Reason
====================  =====================  ==================================
``xhead``             w=200u l=0.5u ng=100   100 bias units
``xdecap``            MIM 45u x 45u          3.0 pF holds ``vring`` between
                                             edges
``xrn*``, ``xrp*``    16.8u, 33.6u, l=0.26u  Band 31 near 1200 MHz at slow,
                                             code 0 (schematic). Long for lower
                                             flicker noise, PMOS twice the NMOS
``xcb*``              MIM 3.6u x 3.4u        19 fF, m = 1 to 16. The drawn
                                             bands overlap by over 25 % at slow
                                             and band 0 stays under 720 MHz at
                                             fast
``xsw*``              1u a unit, l=0.13u     RC of a unit near 40 ps
``xbn*``, ``xbp*``    1u, 2u, l=0.13u        Static, only set the switch gates
``xfv0``              w=0.475u l=0.26u       Fine LSB, 0.276 MHz a step near
                                             900 MHz (tt, schematic), under the
                                             architecture's 0.28 MHz. Bits 1 to
                                             7 binary
``xfan*``, ``xfap*``  4u, 8u, l=0.13u        Same on every pin, drive 128 units
                                             on the MSB
``xfsn*``, ``xfsp*``  0.15u, 0.4u, l=0.13u   Unit driver, m = weight. Rise
                                             within 5 % of the fall, RC near
                                             0.4 ns (slow)
``xcf*``              MIM 3.6u x 3.6u        20 fF, m = weight, 2.6 pF on the
                                             MSB
``xt1*``              2u, 2.5u, l=0.13u      Ratio 1.25 gives a 50 % duty cycle
                                             from the ring swing
``xt2*``              8u, 12u, l=0.13u       Edges under 100 ps into 46 fF at
                                             slow
``xdn*``, ``xdp*``    6u, 7.5u, l=0.13u      The three first tap stages of
                                             ``n2``
====================  =====================  ==================================

1.3 Operation
~~~~~~~~~~~~~

The logic holds band 16 and fine code 128 from reset. The band search then
picks the band whose fine code 128 lies nearest the target, and the fine
bank tracks within it. A code change moves the capacitance from the old
code to the new one with the bit nodes' time constant, and at a carry all
bits move together. After a code change ``vring`` settles through the head
and its decoupling with a time constant of several nanoseconds.

Because the head works in triode, the frequency follows ``vdda`` and the
bias current as well as the codes. Noise on ``vbp`` moves the frequency as
well, so the bias cell filters it. A step of ``vring`` reaches ``vbp``
through the head's gate-drain capacitance and moves the head current for
microseconds behind the bias filter. Every bench and fit must therefore
start the ring supply at its running level.

2 Benches
---------

2.1 Tuning bench
~~~~~~~~~~~~~~~~

``benches/dco_tuning.spice`` instantiates the bias cell and the DCO, feeds
both from ``{vdd}`` through 1 ohm, and drives every bank pin through
``sg13g2_inv_1`` then ``sg13g2_inv_2``, as the logic does. The taps are
loaded as in ``pll_analog`` (10, 40 and 5 fF, plus 4, 6 and 4 fF of wire).
Every run is a trapezoidal transient whose ring starts from ``.ic`` values
with ``vring`` at its running level, and its frequency is read from the
rising edges of ``ckv_cnt`` at half supply after three edges of start-up.
The runs are listed below in their order.

==============  ===============================================================
Run             Set-up
==============  ===============================================================
Running level   Band 31, fine code 0, 20 ns at a 10 ps step, ``vring`` started
                0.3 V under ``vdd``. The mean of ``vring`` from 10 to 20 ns
                becomes the start level of every later run, and five cycles
                give the period that sizes the first sweep run.
Sweep           All 32 bands at fine codes 0 and 255, from band 31 down. Each
                run lasts 9 periods of the band before it at 1/50 of that
                period and measures four cycles. Band 31 at code 255 lasts 16
                periods and measures ten, because the start-up settles over
                nanoseconds and four cycles read it 0.17 % high.
Fine code 128   Only the bands whose code 128 can lie nearest 900 or 960 MHz
                (5 to 7 bands a corner), 16 periods at 1/50, ten cycles, with
                the mean supply current and the head's mean terminal voltages.
Supply pushing  ``band_900`` at code 128 with the supply 50 mV high and 50 mV
                low, 16 periods at 1/50, ten cycles.
Head            An operating point of a copy of the head (``xprobe``, which
                must keep the geometry of ``xhead``) at the mean voltages of
                the code 128 run nearest 960 MHz gives its ``vdss``.
Head at -40 C   A new running level at -40 C, then code 128 stepped band by
                band from that band until the frequency crosses 960 MHz (at
                most ten runs of 12 periods at 1/60, four cycles). A run whose
                measures fail is never taken.
Wired range     Band 31 at code 255 on the wired copy of the run's deck
                (Section 4.4), 26 periods at 1/50, ten cycles, ``vring``
                started at its running level less the drop. The copy replaces
                the circuit, so this run comes last.
==============  ===============================================================

The rows that the bench prints are listed below.

=========================  ====================================================
Row                        Definition
=========================  ====================================================
``f_min_mhz``              Lowest frequency, band 0 and fine code 0
``f_max_mhz``              Highest frequency, band 31 and fine code 255
``overlap_pct``            Least of (f(b, 255) - f(b+1, 0)) over the larger
                           fine range of the two bands, over the pairs of
                           adjacent bands that reach into 720 to 960 MHz, in
                           percent. Nothing is printed when no pair qualifies.
``overlap_pairs``          Number of those pairs
``fine_lsb_mhz``           (f(b, 255) - f(b, 0)) / 255 at ``band_900``
``power_mw``               DCO supply power at ``band_900`` and fine code 128,
                           bias excluded
``band_900``               Band whose fine code 128 lies nearest 900 MHz
``pushing_mhz_per_100mv``  Frequency at ``band_900`` and code 128 with the
                           supply 50 mV high, less that with it 50 mV low
``head_vds_mv``            Mean voltage across the head at the band whose code
                           128 lies nearest 960 MHz
``head_vdsat_mv``          ``vdss`` of the copy at the head's mean terminal
                           voltages
``head_margin_mv``         ``head_vds_mv`` less ``head_vdsat_mv``
``head_freq_mhz``          Frequency of that run
``head_*_cold_*``          The same at -40 C, printed only when the bands tried
                           lie on both sides of 960 MHz
``i_max_ma``               DCO supply current at band 31 and code 255, bias
                           excluded
``f_max_wired_mhz``        Frequency of the wired run
``i_wired_ma``             DCO supply current of the wired run
``wired_drop_mv``          Drop on the DCO's ``vdda`` in the wired run
``supply_*``, ``bus_*``    Resistances and drops of the drawn wiring, printed
                           by ``layout/wiring.py`` (Section 4.4)
``vring_mv``               Running level of ``vring`` at band 31 and code 0
``vring_cold_mv``          The same at -40 C
=========================  ====================================================

The signoff rows ``dco_low``, ``dco_high``, ``dco_overlap``,
``dco_range_margin``, ``dco_head_margin`` and ``dco_head_margin_cold``
(``signoff/kitdcsynth.toml``) and ``dco_high_drawn`` (``signoff/dco.toml``)
read these figures.

Note that the result vectors live in the ``const`` plot, which ``destroy
all`` leaves in place, and that every vector is cleared with
``0*vector(n)``, since ``vector(n)`` holds 0 to n-1. The -40 C runs set
``option temp`` after every ``reset``, which restores the corner's
temperature. A band without a code 128 run takes the mean of its code 0
and code 255 frequencies in place of it. A band's period may exceed that
of the band above it by about 18 % before its sweep window holds too few
edges, and the bench then prints no figure (``dco_tuning_sweep_window`` in
``signoff/pending``).

2.2 Step bench
~~~~~~~~~~~~~~

``benches/dco_step.spice`` has the supplies, tap loads and pin drivers of
the tuning bench. It finds the band whose fine code 127 lies nearest
900 MHz by bisection over transients of 24 ns at a 10 ps step (six cycles
of ``ckv_out``), then runs 30 ns at that band for the running level of
``vring`` and restarts from it. One transient of 280 ns then steps the
fine code through 127, 128, 127, 63, 64 and 63 at 60, 100, 140, 200 and
240 ns, with 50 ps pin edges and a time step of at most 1/200 of the
period at code 127. The deck writes ``v(ckv_out)`` and the code sources to
``dco_step.txt``, and ``benches/dco_step.py`` reads them with
``measure/kick.py``.

For every step, lines of edge time against edge index are fitted to the
rising edges of ``ckv_out`` in the 20 ns before the step and from 20 ns
after it to the next step. The kick is the phase of the second line less
that of the first at the step time, so an ideal instant step gives 0 and a
positive kick means the ring gained phase. The settling time runs from the
step to the end of the last period that lies more than one LSB from the
period of the second line. The LSB is the period change of the 127 to 63
step (a single bit) divided by 64. The rows printed are listed below,
taken over the four carries (127 to 128, 128 to 127, 63 to 64 and 64 to
63).

=====================  ========================================================
Row                    Definition
=====================  ========================================================
``carry_kick_cycles``  Largest kick magnitude over the carries, in DCO cycles
                       (row ``dco_carry_kick``)
``code_settle_ns``     Longest settling time over the carries (row
                       ``dco_code_settle``)
``lsb_ps``             Period LSB
``band_900``           Band used
``f_start_mhz``        Its frequency at code 127
``vring_start``        Start level of ``vring``
=====================  ========================================================

The settling time compares single periods with a band one LSB wide (0.26
to 0.35 ps on the extracted DCO), so the time step must resolve a small
part of it. At 1/200 of a period single periods in the 20 ns before each
step scatter by 0.03 to 0.07 LSB rms about a straight-line fit at tt, slow
and fast (commits 86a98d5 and 0ac4328). At 1/100 they scattered by 0.06 to
0.21 LSB rms at tt and up to 0.34 LSB rms at fast (runs whose commit was
not recorded), and a period that strays past one LSB well after the step
reads as late settling (Section 6).

2.3 CPU
~~~~~~~

A tuning run holds 64 sweep transients, 5 to 7 at code 128 and 8 or 9 more
analyses, about 44,000 time points. On the joined extracted netlist, with
the wired run, it took 161 to 177 s of CPU at tt, slow and fast
(``deck_cpu_s``, commit 715e66a, two runs at a time on a shared machine).
Most of the time goes into the PSP models of the DCO, the bias and the 26
driver inverters, at about 3.6 Newton iterations a point. KLU gave no gain
on this circuit (5.3 against 5.1 s for one 1100-point run, commit
560d750), since model evaluation takes 93 % of the time.

The four-cycle windows were compared with ten cycles in 16 periods at
every point, on the schematic (commit 1765bc9 against 560d750). Every
figure at tt, slow and fast lay within tolerances set before the
comparison (0.1 % on frequencies, 0.3 points on the overlap, 0.5 % on fine
step, power and pushing, 2 mV on voltages).

A step run at 1/200 of a period holds 49,184 to 50,972 points, about 100 s
of the 182 to 219 s of CPU of a whole ``dco_step`` run (commits 0ac4328
and 86a98d5). The run at 1/100 at tt of Section 2.2 took 113.5 s.

3 Results
---------

No run log is kept in the repository. Each figure below names its command
and commit, and a scratch run (a deck run outside ``signoff``) is marked
as such. The rows of the results table of the README (Section 1) come
from the clean-clone CI run of commit 6adf58a and are named here rather
than repeated.

3.1 Tuning on the extracted DCO
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of ``signoff sim signoff/kitdcsynth.toml dco_tuning --corner
C`` on the extracted DCO of commit 715e66a are listed below. That drawing
precedes the supply straps of commit 1e2886b, which left the ring nodes'
wiring capacitance unchanged to 0.01 fF. Frequencies are in MHz, the
overlap in percent and the head margin in mV. A cell that reads "row"
holds a figure of the results table (``dco_low``, ``dco_high``,
``dco_overlap`` and ``dco_head_margin``).

======  ======  =======  =======  ========  ========  ======
Corner  f_min   f_max    Overlap  Fine LSB  Band 900  Head
======  ======  =======  =======  ========  ========  ======
tt      526.97  1355.75  45.96    0.2408    22        -158.9
slow    369.23  row      row      0.2756    29        row
fast    row     1660.06  58.13    0.2124    12        -29.5
======  ======  =======  =======  ========  ========  ======

In the same runs the head at slow has 115.4 mV across it against a
``vdss`` of 395.8 mV, and at -40 C with the slow corner's process and
supply 154.8 mV against 241.6 mV at 951.3 MHz (row
``dco_head_margin_cold``). The supply pushing is 121 MHz per 100 mV at
slow. At slow 960 MHz is reached only in band 31, with 6.2 % to spare
before the wiring resistance of Section 4.4 (row ``dco_range_margin``).
Band 0 lies 2.8 % under 720 MHz at fast. On the schematic (commit 88fdee7)
``power_mw`` read 2.18, 1.57 and 2.82 mW and the pushing 96.7, 123.5 and
59.9 MHz per 100 mV at tt, slow and fast. The extracted runs' power and
pushing at tt and fast were not recorded.

3.2 Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ratio of the extracted to the schematic frequency was read at every
band at fine codes 0 and 255 (``signoff sim signoff/dco.toml dco_tuning``
on the extracted DCO of commit 8106a3a, and ``signoff sim
signoff/kitdcsynth.toml dco_tuning --schematic`` on commit c67e941, whose
schematic is the same). Its mean is 0.84 at tt, slow and fast. It falls
steadily with the band, and is highest at band 0 and code 0 (0.911 to
0.921 over the corners) and lowest at band 31 and code 255 (0.724 to
0.747), where the wiring is the largest part of the node's load.
Both runs precede the junction fix of commit 0ac4328, which raised the
extracted ``f_max_mhz`` by 0.40 to 0.57 % and ``f_min_mhz`` by about 0.1 %.

3.3 Code steps
~~~~~~~~~~~~~~

The kicks of each step, from ``signoff sim signoff/kitdcsynth.toml
dco_step --corner C`` at 1/200 of a period on commit 0ac4328 (slow and
fast) and 86a98d5 (tt), are listed below. Both commits have the same bench
and joined netlist, on the drawing before commit 1e2886b. Kicks are in DCO
cycles and positive when the ring gained phase. The 127 to 63 step is a
single bit and not a carry.

==================  ======  =======  =======
Step                tt      slow     fast
==================  ======  =======  =======
127 to 128          0.0062  0.0012   -0.0016
128 to 127          0.0054  -0.0071  -0.0077
63 to 64            0.0042  -0.0012  0.0019
64 to 63            0.0004  0.0149   -0.0015
127 to 63           0.0038  0.0059   -0.0087
``lsb_ps``          0.287   0.346    0.263
``code_settle_ns``  row     2.097    1.877
``band_900``        22      29       11
==================  ======  =======  =======

The worst kick and settling time of the current drawing are the rows
``dco_carry_kick`` (at slow) and ``dco_code_settle`` (at tt, the cell
reading "row").

The kick comes mostly from one ring period that is tens of picoseconds
short or long right at the step, and its size and sign depend on the ring
phase at the step. At tt it read 0.0373 cycle before the junction fix, in a
run whose commit was not recorded, and 0.0062 after it (commit 86a98d5),
with the ring 0.3 % faster. A likely cause, not confirmed, is the charge
that the moving bit nodes couple into ``n1`` through the varactors, which
does not cancel between bits turning on and off.

3.4 Crossings
~~~~~~~~~~~~~

The crossings of ``benches/crossings.toml`` were run on the extracted DCO
of commit 8106a3a, before the junction fix (``signoff sim
benches/crossings.toml dco_tuning --corner C``, outside CI, four at a
time). They are listed below, with ``deck_cpu_s``.

======================  =====  ======  =======  ======  =====
Corner                  f_min  f_max   Overlap  Head    CPU
======================  =====  ======  =======  ======  =====
ss, 1.14 V, -40 C, wcs  397.9  1090.6  27.3     -84.3   121.5
ff, 1.14 V, 125 C, bcs  569.2  1362.7  57.6     -303.7  127.3
ss, 1.14 V, 125 C, bcs  422.6  1033.5  44.3     -314.5  124.1
ff, 1.26 V, -40 C, wcs  541.0  1426.5  44.2     69.4    121.0
======================  =====  ======  =======  ======  =====

Every crossing covers 720 to 960 MHz with an overlap of at least 25 %. The
least is 27.3 % at ss and -40 C, where the band steps are largest against
the fine range. The head is in triode at every crossing but ff, 1.26 V,
-40 C with slow passives. The crossings were not rerun after the junction
fix, and none has the wired range run.

4 Layout
--------

4.1 Floorplan
~~~~~~~~~~~~~

The DCO is drawn by ``layout/dco.py`` (``make gds``), which places the
kit's PCells (library SG13_dev) and draws the wiring with gdstk. The GDS
goes to ``build/layout/dco.gds`` and is not committed. The cell is 225.5 um
by 230.6 um (52 016 um2, stretch row ``dco_area``) and holds three parts,
each a subcell of its own. They are listed below (drawing of commit
1e2886b, which later commits leave unchanged).

============  =============  ==================================================
Part          Size (um)      Contents
============  =============  ==================================================
``dco_ring``  48.0 x 69.3    Head (40 fingers of 5 um) under the edge of the
                             45 um by 45 um ``vring`` decap, the three stages,
                             the tap buffers and the dummy loads
``dco_band``  201.5 x 55.2   Three node blocks of 31 units each, the switches
                             below them and the five bank drivers at the left
``dco_fine``  106.9 x 132.6  The varactor row on ``n1``, the 18 by 18 array of
                             driver and MIM units, and the eight pin buffers
============  =============  ==================================================

The MIM decoupling (3 pF on ``vring`` and 5.1 pF on the bit nodes) takes
most of the ring core and the fine bank. A bus of the three ring nodes
runs across the cell on Metal3, 1 um tracks with a 1 um space, each node
between two ``vss`` shields, and all three tracks span the node taps
(131 um), so they have the same length and the same neighbours. The band
bank sits above the bus, and the ring core and the fine bank below it, the
fine bank turned over so that its varactor row faces the bus. The ring
core's taps sit between the band bank's ``n1`` and ``n2`` taps, and the
fine bank's ``n1`` tap left of the band bank's ``n0`` tap. Each part's tap
drops to its track on Metal4.

``vdda`` runs as a 4 um ring stacked on Metal1 to Metal3 inside a 4 um
``vss`` ring stacked on Metal1 to Metal4 over a ptap substrate ring. The
ring core's ``vdda`` joins its ring by a Metal3 strap, and its ground leaves
on a 6.6 um Metal4 strap to the near side of the ``vss`` ring. The other
supply ports join the rings by straps of at most 10 um (under the 30 um
slit width) or by a Metal3 ``vdda`` and a Metal4 ``vss`` column in the 8 um
gap between the fine bank and the ring core. Signal ports leave on Metal5
over both rings and are labelled in the top cell. The taps' Metal5 straps
carry 14 to 20 fF, which the benches' ``cw_*`` tap loads do not subtract.
The supply decoupling of ``cells/pll_analog.spice`` stays outside the cell.

4.2 Matching
~~~~~~~~~~~~

The three ring stages are one subcell placed three times in the same
orientation at a 7.4 um pitch. In the ring core each node runs on its own
Metal5 track between ``vss`` shields, with ``n2``, whose stage and input
sit at the two ends of the row, in the middle. The tap buffers on ``n2``
and the dummy loads on ``n0`` and ``n1`` are one subcell, placed at the
same spot above each stage.

The band bank is one node block placed three times. Each block is a 9 by 7
grid of units at a 6.0 um by 5.8 um pitch, whose outer ring and the four
corners of the inner 7 by 5 array are dummies with both plates on ``vss``.
The bits of the inner array, bottom row to top (D a dummy), are given
below. Every bit is symmetric about both axes, so its centroid lies at the
array's centre under a linear gradient.

::

    D 4 3 4 3 4 D
    4 2 4 1 4 2 4
    3 3 4 0 4 3 3
    4 2 4 1 4 2 4
    D 4 3 4 3 4 D

The bottom plates of a bit are stacked down to Metal2 tracks spread under
the columns, joined on Metal3 buses for bits 2 to 4, and run down to the
bit's switch in a row below the array. The Metal5 plates are 1.2 um apart,
because the coupling between plates of different bits sets the band steps.

The fine bank's varactors are 65 single fingers along ``n1`` at a 1.2 um
pitch, with a dummy at each end. Bit 7 takes every second finger, and bits
6 to 2 mirror about the centre finger (bit 2), with bits 1 and 0 two
fingers either side of it, as given below.

::

    D 6 7 5 7 6 7 4 7 6 7 5 7 6 7 3 7 6 7 5 7 6 7 4 7 6 7 5 7 6 7 1 7
      2 7 0 7 6 7 5 7 6 7 4 7 6 7 5 7 6 7 3 7 6 7 5 7 6 7 4 7 6 7 5 7 6 D

Under a linear gradient the centroids of bits 7 and 6 to 2 lie on the
centre finger, so the step from code 127 to 128 stays positive. Each
unit's driver sits under its own MIM (the kit's rules allow MIM over
devices), and the 255 live units are ringed by dummies. Bits fill whole
rows, bits 3 to 0 sharing one. The ``fa`` and ``fs`` verticals and the
varactor tracks run between ``vss`` shields.

4.3 Checks and extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/dco.toml`` runs the kit's DRC, LVS against ``cells/dco.spice``
and a capacitance-only extraction, the row ``dco_high_drawn``
(Section 5.2) and the layout fault ``layout_fine_unit_bit``, which must
fail LVS. ``make layout`` draws, checks and extracts the DCO, then reruns
the ``loop`` bench.

Magic's netlist (``signoff extract signoff/dco.toml dco -D merged=``) holds
every finger and unit as a device of its own, 1333 in all, and simulated
seven times slower than the schematic (817 s of CPU for ``dco_tuning`` at
slow, against 115 s, on the first drawing, figures recorded with commit
dcb8411). ``layout/parallel.py`` joins the devices of one kind and size on
the same nets into one instance with ``m``, drops the 167 dummies and keeps
every wiring capacitor. Magic names either diffusion of a finger its drain,
so a finger turned against the joined device brings its drain area to the
joined source. Junction areas and perimeters are averaged net by net, so
every net keeps Magic's total but ``vss``, which loses those of the
dummies. The joined netlist (``build/layout/dco_merged.spice``) has the
schematic's 112 devices, and signoff matches it against the schematic
(``extracted`` in both configurations). ``tests/test_layout_parallel.py``
covers the join. On the first drawing at slow, Magic's own netlist and the
joined one read ``f_max_mhz`` 991.9 and 986.5 MHz and an overlap of 14.0
and 15.1 %, while the join of commit 4778094 still summed junctions by name
(same record).

The wiring capacitance of the main nets is listed below, each the sum of
the extracted capacitors on the net in the joined netlist of ``make gds``
on the drawing of commit 1e2886b (458 capacitors).

=====================================  ==========================
Net                                    fF
=====================================  ==========================
``n0``, ``n1``, ``n2``                 67.0, 89.1, 67.7
``vring``                              64.0
``ckv_tdc``, ``ckv_cnt``, ``ckv_out``  15.5, 19.6, 13.9
``bb0_0`` to ``bb4_0``                 5.4, 7.8, 16.4, 31.1, 47.7
``fs0``, ``fs7``                       68.8, 317.9
=====================================  ==========================

Each ring node carries about 18 fF in the ring core and 36 fF in the band
bank, and ``n1`` 20.6 fF more for the fine bank's varactor row and tap.
The rest is the bus and its jogs. The tap capacitance lies mostly between
the taps, which switch in phase. A band bit's bottom plate and track carry
0.12 to 0.22 of its MIM, and the bit nodes ``fs*`` the unit drivers,
tracks and varactor diffusion.

4.4 Wiring resistance and ``dco_range_margin``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extraction is capacitance only, so ``f_max_mhz`` leaves out the
resistance of the supply wiring and of the node bus. ``layout/wiring.py``
reads the drawn top cell and computes both, with the sheet and via
resistance of the high-end corner of the kit's Magic extraction rules
(Metal1 0.135 and Metal2 to Metal5 0.103 ohm per square, 20 ohm per cut),
with no temperature coefficient since the rules give none. Each supply
ring is taken both ways round from its labelled pin, in parallel, along
its centre line. The paths are listed below (``layout/wiring.py`` on the
drawing of commit 1e2886b).

=======================  =====  ==========================================
Path                     Ohm    Drawn
=======================  =====  ==========================================
``vdda`` ring            1.542  Metal1 to Metal3, 4 um wide, pin to strap
``vdda`` strap           0.257  Metal3, 10 um by 24.9 um, to the ring core
``vss`` ring             1.073  Metal1 to Metal4, 4 um wide, pin to strap
``vss`` strap            0.467  Metal4, 6.6 um wide, about 30 um long
``vss`` stub             0.119  Metal3 stub and its 168 Via3 cuts
``n0`` to the band bank  20.14  65.9 um of bus track, Metal4 drops, cuts
``n1`` to the band bank  14.46  13.1 um of bus track, Metal4 drops, cuts
``n1`` to the fine bank  26.97  80.3 um of bus track, Metal4 drops, cuts
``n2`` to the band bank  16.96  39.7 um of bus track, Metal4 drops, cuts
=======================  =====  ==========================================

The Via3 arrays at both ends of each bus path take 11.7 ohm of a path to
the band bank and 16.7 ohm of the path to the fine bank. The wired run
takes the largest DCO current, 2.34 mA at band 31, code 255 and the fast
corner (``i_max_ma``, ``dco_tuning`` at fast, commit 86a98d5), at every
corner. It lowers the DCO's ``vdda`` by 4.2 mV and 20 mV of droop
(``wired_drop_mv`` 24.2) and raises its ground by 3.9 mV. The bias keeps
the full supply, since it joins ``vdda`` outside the DCO in ``pll_analog``
and its filter holds ``vbp`` through a fast droop. In the wired copy the
band bank's MIM units and the fine bank's varactors move behind the bus
resistors, and every wiring capacitor stays on the ring core's side,
because the extraction gives no position for it. The ring core's own node
tracks and the resistance inside the parts are left out.

The bus resistance alone raises the frequency a little (+0.26 % in a
scratch run of the wired slow copy of commit 715e66a), because it shields
the banks' capacitance while the next stage's gate sits in the ring core,
so the supply drop sets the figure. The row ``dco_range_margin`` (at least
960 MHz, slow corner only) reads ``f_max_wired_mhz``. At slow the wired
run drew 1.293 mA (``dco_tuning --corner slow``, commit 1e2886b). A
missing file or a deck that does not match stops the wiring script, and
the run then prints no ``f_max_wired_mhz``, so the row fails.

5 Open items
------------

5.1 Head in triode
~~~~~~~~~~~~~~~~~~

The rows ``dco_head_margin`` and ``dco_head_margin_cold`` require the head's
\|Vds\| to exceed \|Vdsat\| by 50 mV near 960 MHz at ss and 1.14 V, at 125 C
and at -40 C, so that gain, supply pushing and bias noise keep one regime
over the corners. The head works in triode at tt, slow and fast
(Section 3.1), and both rows stand in ``signoff/pending``.

Three resizes toward a saturated head were run through the tuning bench on
the schematic. Each kept the banks and taps and widened the bias unit to
w=40u l=0.5u ng=8 (timer copy w=10u l=2u ng=2). Attempts 1 and 2 ran on
an uncommitted working tree over commit b09cac9, attempt 3 is commit
3cc056a, and commit 88fdee7 returned to the triode head. They are listed
below, with head margins at slow and at ss, 1.14 V, -40 C.

====================  =========  ============  ==============
Attempt               1          2             3
====================  =========  ============  ==============
Head units            56         56            46
Ring NMOS, PMOS       37u, 74u   43.2u, 86.4u  30.24u, 60.48u
Bias resistor (rppd)  l=20.8u    l=20.8u       l=6u
Bias resistor (rsil)  none       none          w=0.5u l=260u
Margin at slow (mV)   48.3       83.0          110.1
Margin at -40 C (mV)  no figure  no figure     203.6
====================  =========  ============  ==============

Attempt 1's cold figure was lost to a fault of the bench (Section 6).
Attempts 1 and 2 failed because the unit current on ``rppd`` alone spans
18.3 uA (ss, -40 C) to 47.0 uA (ff, 125 C), while the band range in
saturation is only about 2.5 to 1. With attempt 2 at ss, -40 C ``vring``
was only 0.77 V and ``ckv_cnt`` never crossed half supply at band 31, and
a scratch run at ff, 1.14 V, 125 C put band 0 at 791 MHz. Attempt 3
flattened the unit current with ``rsil`` (bias note, Section 4) and held
``vring`` near 0.85 V at every corner. It met the tuning, head and step
rows at tt, slow and fast with a pushing of about 25 MHz per 100 mV, but
``out_buffer`` read ``duty_pct`` 56.6 % at tt and 58.0 % at slow, because
the tap first stages were sized for a ring swing near 1.04 V, and the
ss, -40 C crossing read ``overlap_pct`` 20.3 %, because the varactors
switch less of their capacitance at the lower swing.

The untried parts of the fix are a head current that tracks the ring (a
replica of its operating point) in place of the resistor, taps and dummy
loads resized for a ring swing near 0.85 V, and a fine bank with more
range at low swing. The planted faults ``model_fine_ruler_typo``,
``dco_band_pattern_typo`` and ``layout_fine_unit_bit`` patch the lines of
fine bits 4 and 3, band bit 0 and the fine bank's rows in
``cells/dco.spice`` and ``layout/dco.py``, so a change there must carry
the patches with it.

5.2 ``dco_high_drawn``
~~~~~~~~~~~~~~~~~~~~~~

The tuning bench biases the DCO from the bias block, which is not drawn,
so ``signoff/dco.toml`` holds its row ``dco_high_drawn`` on the bias
schematic, and the row stands in ``signoff/pending``. With the bias
schematic the extracted DCO reads 1019.64 MHz at slow (``signoff sim
signoff/dco.toml dco_tuning``, commit e931949). Drawing the bias block is
not part of the DCO layout.

5.3 Other items
~~~~~~~~~~~~~~~

The other items are listed below.

- ``dco_carry_kick_phase`` (``signoff/pending``). The step bench steps the
  code at fixed times, so the kick depends on the ring phase at the step
  (Section 3.3) and its worst case over the phase is not known. The loop
  bench runs the extracted DCO in its transistor and spur runs in CI (rows
  ``spur``, ``power`` and ``agreement``, Closed-loop bench note, Sections
  1.3 and 1.5), where the fine code moves at the ring's own phase.
- ``crossings`` (``signoff/pending``). The DCO crossings of Section 3.4
  predate the junction fix and the supply straps of commit 1e2886b, and
  have no wired range run.
- ``dco_tuning_sweep_window`` (``signoff/pending``, Section 2.1).
- After a code change ``vring`` settles over several nanoseconds. The
  tuning bench skips three cycles, so its frequencies can be high by about
  0.1 % (schematic). The loop model should allow for this settling.
- Phase noise is not estimated (``jitter`` and ``budget`` in
  ``signoff/pending``).
- The fine-bank DNL is known only through the local gain about code 128
  and the carry steps of Section 3.3, not at each major carry.
- The stretch row ``dco_area`` reads 52 016 um2 (Section 4.1).

6 Failures and fixes
--------------------

Each failure met on the DCO is listed below with its cause and fix. The
first three were found in scratch runs of the schematic.

- **Fine bank non-monotonic.** With the MSB on ``n0``, code 127 to 128
  lowered the frequency by 1.9 MHz (tt, band 20), because each node weighs
  a capacitor differently. All bits moved to ``n1`` (commit b887e3c).
- **Fine range too small at slow.** Minimum-length varactors kept the
  overlap near 18 % at slow, because most of a short varactor's
  capacitance does not switch. Varactors of l=0.26u roughly doubled the
  switched part (commit b887e3c).
- **Phase kick at a carry.** MIM on pins ``fine7`` to ``fine4``, charged
  through the logic's inverters, settled the large bits in nanoseconds and
  the small ones in picoseconds, so at a carry down the bank sat near code
  255 for some nanoseconds. In the transistor loop at slow a step from 129
  to 127 gained 0.46 cycle, and the step bench read 0.465 cycle at 128 to
  127. Weighted unit drivers and MIM on every bit node fixed it, and the
  varactors were narrowed by 3 % to bring the fine step back under 0.28 MHz
  (commit 99d6805).
- **Tap edges and duty.** Output stages of 2u and 4u gave 150 to 170 ps
  edges at slow, and a 2 to 1 first stage a duty cycle of 55 %. The stages
  of Section 1.2 date from the first cut (commit 2a194bd).
- **Start-up kick into ``vbp``.** A ``vring`` start away from its running
  level raised the fast corner's frequencies by about 3 %. Both benches
  start at the running level (commits 1557e91 and 3cc056a).
- **Cold head search lost.** With attempt 1 of Section 5.1 the tenth edge
  fell outside the slower -40 C run, and failed measures left the previous
  figures in place. The search takes no failed run and prints only a
  bracketed result (commit 1557e91).
- **Short windows.** Four cycles read ``f_max_mhz`` 0.17 % high and
  ``power_mw`` 0.5 % low at fast, because start-up settles over
  nanoseconds. Those runs keep ten cycles (commit 560d750).
- **Bench vectors.** ``destroy all`` removed the result vectors, and
  ``vector(n)`` left the band flags set from the start. Results live in the
  ``const`` plot, and every vector is cleared (commit c5d3d1d).
- **Settling read late at fast.** The clean-clone CI run of commit 91cdf2d
  read ``code_settle_ns`` 5.391 ns at fast at 1/100 of a period, because
  settled periods scatter there (Section 2.2). The step run is at 1/200
  (commit cca4629).
- **Overlap 15 % at slow on the first drawing.** Bottom plates and the
  coupling between plates of different bits made band steps of 11.4 to
  33.0 fF against a 23 fF unit. Bottom-plate tracks moved to Metal2, the
  buses and plates were spread (commits 993730d and 47d8372), and the unit
  became 3.4 um long (commit 8896c8a), since 3.3 um put band 0 at
  709.9 MHz at fast.
- **Node capacitance.** A 290 um bus over both banks put 102 fF on each
  node, and the compact floorplan gives 67 fF (commit 8106a3a). Unshielded
  tracks gave the ring nodes 18.8 to 19.8 fF and ``fs0`` 26.9 fF to
  ``fs1``. ``vss`` shields bring the spread to 1 % and the coupling to
  3.0 fF (commits 5b9c8aa and 0d1d422).
- **DRC and LVS while drawing.** Cuts over the parts' ports (V3.a, V3.b,
  M4.c1), a ring tap under the band bank's tap (V3.a) and a jog on another
  node's jog (a short found by LVS), a 56 um strap (Slt.c.M3), lone via
  pads (M2.d, M3.d), narrow-line spaces (M3.e), a pSD notch (pSD.b), Via1
  arrays drawn twice (V1.a) and switch columns in the wrong numbering (LVS,
  45 nets against 30) were mended. Cuts sit on stubs outside the parts
  (commit 7c0fb23), straps are at most 10 um (commit f2f6c23), and the
  script stops if the taps do not fit (commit ac7765c).
- **Floating shields.** A shield tie 0.23 um short left the fine bank's
  shields floating, which LVS passes. The drop of ``fs0``'s capacitance to
  the supplies from 61 to 4 fF showed it. The shields tie through the
  ptap line alone (commit 3631f95).
- **Narrow node wires.** Scratch fast-corner runs put 4.4 mA/um through
  0.3 um output risers. The risers are 1 um and the node tracks 0.6 um
  wide (commit 433a352).
- **Two fault builds at once.** The kit's PCell library writes fixed file
  names in the temporary folder, and two faulted builds of the clean-clone
  CI run of commit e3862b0 stopped on each other's files. The library gets
  a folder of its own (commit ef32813).
- **Junctions joined by name.** The first joined netlist put 9.9 % more
  junction area on ``n0`` to ``n2`` than Magic's, and ``f_max_mhz`` read
  0.4 to 0.6 % low. Areas follow their nets (commit 0ac4328).
- **Wiring counted twice.** The case ``dco_margin`` added 150 fF to nodes
  that already carry their drawn wiring. The wired range run replaced it
  (commits 86a98d5 and 3e4e056).
- **Range missed with the wiring.** The first drawing read
  ``f_max_wired_mhz`` 937.07 MHz at slow (commit 715e66a), because its
  ground left through one 2 um Metal4 column 130 um long (6.71 of
  9.03 ohm) and its ``vdda`` ring was Metal3 alone. The straps of
  Section 4.1 meet the row (commit 1e2886b).
