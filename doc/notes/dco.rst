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
device, with its gate on ``vbp``. It is lightly starved: the ring supply
``vring`` sits about 157 mV below ``vdda`` at 900 MHz (tt), and 3 pF of MIM
holds ``vring`` between edges. Every ring PMOS has its bulk on ``vring``.

Two banks load the ring nodes. The band bank is binary, with 1, 2, 4, 8 and
16 MIM units of 23 fF on each of the three nodes. Each capacitor reaches
ground through its own NMOS switch, whose width follows the unit count. A
static inverter per band bit, on ``vdda``, turns the switches off when its
pin is high, so a higher band code gives a higher frequency.

The fine bank is eight binary NMOS varactors, one device per bit. Each has
its gate on ring node ``n1`` and its source and drain on its pin. With the
pin low the channel forms over most of the ring swing, and with the pin high
it never forms, so a higher fine code also gives a higher frequency. The LSB
is w=0.49u l=0.26u. Because the whole bank sits on one of three nodes, this
LSB moves the frequency as much as a device of a third of its capacitance on
every node would. The full fine range is about two band steps at tt (1.5
to 2.8 over the corners of Section 4). The pins
``fine7`` to ``fine4`` carry MIM decoupling of about 27 fF per LSB (see
Section 5.2).

Three identical two-inverter buffers tap node ``n2`` and give ``ckv_tdc``,
``ckv_cnt`` and ``ckv_out``, which rise together. Their first stages run on
``vring`` to match the ring swing, and their output stages on ``vdda``.
Nodes ``n0`` and ``n1`` carry dummy inverters equal to the three first stages.
Junction areas are given for every device, and each ring node and ``vring``
carries a ``cw_*`` wire load.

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
     - 100 bias units, about 157 mV drop at 900 MHz (tt)
   * - Ring ``xrn*``, ``xrp*``
     - 16.8u and 33.6u, l=0.26u
     - Band 31 near 1200 MHz at the slow corner, fine code 0
   * - Band unit ``xcb0_*``
     - cap_cmim 3.6u x 4.2u
     - 23 fF, a band range of 3.2 to 1 at tt
   * - Band switches ``xsw*``
     - 1u per unit, l=0.13u
     - RC of a unit near 40 ps
   * - Fine LSB ``xfv0``
     - w=0.49u l=0.26u
     - 0.27 MHz a step near 900 MHz (tt), fine range twice a band step
   * - Tap output stages ``xt2*``
     - 8u and 12u, l=0.13u
     - Edges under 100 ps into 46 fF at the slow corner

2 Operation
-----------

The logic holds band 16 and fine code 128 from reset. The band search then
picks the band whose fine code 128 lies nearest the target, and the fine
bank tracks within it. The fine bank is monotonic at code 128 only because
every bit sits on the same node and the large bits have pin decoupling
(Sections 5.1 and 5.2).

The frequency follows ``vdda`` and the bias current as well as the codes,
because the head is only lightly starved. Noise on ``vbp`` moves the
frequency as well, so the bias cell filters it.

3 Tuning bench
--------------

``benches/dco_tuning.spice`` instantiates the bias cell and the DCO, feeds
both from ``{vdd}`` through 1 ohm, and drives every bank pin through
``sg13g2_inv_1`` then ``sg13g2_inv_2``. The taps are loaded with their next
stages and wires as in ``pll_analog`` (10, 40 and 5 fF, plus 4, 6 and 4 fF).
A control loop sweeps all 32 bands at fine codes 0, 128 and 255. Each point
is a transient of 16 periods of the previous band, with a time step of 1/50
of that period (trap). The ring starts from ``.ic`` values, the first three
rising edges of ``ckv_cnt`` are skipped, and the next ten give the
frequency.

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
     - Least of (f(b, 255) - f(b+1, 0)) / (f(b, 255) - f(b, 0)) over the
       pairs of adjacent bands that reach into 720 to 960 MHz, in percent
   * - ``fine_lsb_mhz``
     - (f(b, 255) - f(b, 0)) / 255 at the band b whose fine code 128 lies
       nearest 900 MHz
   * - ``power_mw``
     - DCO supply power at that band and fine code 128, bias excluded
   * - ``band_900``
     - That band

One run takes 96 transients and 6 to 7 minutes of CPU (Section 4), about
twice the 3 minutes planned. Most of the time goes into the PSP models of
the DCO, the bias and the 26 driver inverters at 50 points a cycle.

4 Results
---------

The figures below come from ``benches/dco_tuning.spice`` run with ngspice 45
in a scratch folder, with the kit's corner sections, ``.param vdd`` and
``.temp`` added in front of the deck and ``cells/bias.spice`` and
``cells/dco.spice`` included. The typical row was repeated with
``signoff sim signoff/kitdcsynth.toml dco_tuning --corner tt`` and gave the
same figures. The rows below the first three are the crossings of process,
passives, supply and temperature. CPU is for one run on one core of a shared
machine.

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

Band 31 at fine code 0 reaches 1195 MHz at the slow corner and 1320 MHz at
ss and -40 C. The reset code (band 16, fine code 128) gives 801 MHz at tt,
564 MHz at the slow corner and 1079 MHz at the fast corner.

Note that ``f_min_mhz`` at the fast corner is only 4 % below 720 MHz. The
extracted ring will run slower, which moves it away from the limit.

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
yet.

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

6 Open items
------------

The following items are not yet done or not yet met.

- Only the typical corner has been run through ``signoff``. A run takes 6
  to 7 minutes of CPU, not 3.
- ``f_min_mhz`` at the fast corner is 691.9 MHz, 4 % below the limit. The
  extracted ring will run slower, but the margin must be checked again once
  the layout exists.
- The MIM decoupling (3 pF on ``vring`` and 6.4 pF on ``fine7`` to
  ``fine4``) dominates the area. The pin capacitors could shrink if the
  bits were driven by stronger local inverters.
- After a code change ``vring`` settles with a time constant of several
  nanoseconds through the head and its decoupling. The bench skips only
  three cycles, so its frequencies can be high by about 0.1 %, and the
  loop model should allow for this settling.
- Phase noise has not been estimated.
- The fine-bank DNL of the final cell is known only through the local gain
  about code 128 (Section 5.3), not at each major carry.
- The deck starts the ring with ``.ic`` on ``xdco.n0``, ``xdco.n1`` and
  ``xdco.vring``, which must stay reachable in the extracted netlist.
