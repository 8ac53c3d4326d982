.. ============================================================================
.. retimer.rst      Retimer: design, bench and failures
.. ============================================================================

Retimer
=======

1 Design
--------

The retimer (``cells/retimer.spice``) turns the buffered reference into
ckr, the clock of the counter's sample register and of the logic. Two static
transmission-gate master-slave flops are clocked on consecutive falling
edges of ckv. The first (``xsync``) samples the reference and has a whole
DCO period to resolve before the second (``xhold``) takes its output, so the
second flop never sees an unresolved level. ckr therefore rises on the second
ckv falling edge after the reference edge is taken, and falls likewise.

The reference enters through a small inverter, which keeps the master's
kickback off ``fref``, a net that also times the TDC. ckv drives one
inverter for the inverted phase and a second one for the true phase, so
each clock phase is one or two gates from the port. The master of each flop
uses a 1.2/0.8 um inverter and a clocked 0.9/0.6 um keeper, so the loop's
own gain outweighs the slave's load while it resolves. A 3.6/2.4 um
inverter drives ckr into about 55 fF of register, logic and wire.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - ``fref``
     - input
     - Reference from the reference buffer (``fref_b``)
   * - ``ckv``
     - input
     - DCO clock (``ckv_cnt``), both flops on its falling edge
   * - ``ckr``
     - output
     - Retimed reference
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V digital supply and ground

The cell holds 40 transistors and one wire load (``cw_sync``, 1 fF for
5 um between the flops). ckr rises 285 ps after the ckv falling edge at the
typical corner and 404 ps at the slow corner, close to the counter's own
delay from the rising edge, so the counter changes about half a DCO period
away from the ckr edge.

2 Decision point
----------------

The sync flop takes the reference when it leads the ckv falling edge at the
ports by more than ``decision_ps``. The figure is positive because the
reference passes one inverter and the master's pass gate, while the clock
reaches the master through one or two inverters. A reference arriving later
than that is taken one edge later. The logic sees this as the count
ambiguity of one cycle near the decision point.

3 Bench
-------

``benches/retimer_resolution.spice`` clocks the retimer at 960 MHz (the
shortest DCO period) from a pulse source through 100 ohm and a kit inverter,
and feeds one reference edge through another kit inverter. ckr is loaded with
30 fF and with the counter's two clock input stages (kit inverters), which
stand in for the whole counter to keep each run short. Each run simulates
7.6 ns and places the reference edge at a chosen lead on the fourth ckv
falling edge. About 100 runs are made in this order:

#. one run with the reference 0.3 of a period ahead, for the nominal delays,
#. 31 runs over a lead of -0.3 to +0.3 of a period,
#. a bisection of the capture boundary down to 1 fs,
#. bisections of the two window edges, where the delay is 1.5 times nominal,
#. 21 even steps through the window and one window width either side.

The sync flop's delay is read from the ckv falling edge at the port to its
output's last crossing of vdd/2. Where the flop just misses, its output can
dip and recover, and the recovery counts as the delay. The figures are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Meaning
   * - ``resolve_ps``
     - Worst delay of the sync flop over all runs
   * - ``window_ps``
     - Width of reference lead over which that delay exceeds 1.5 times nominal
   * - ``ckr_errors``
     - Runs in which ckr did not rise on the expected edge within 1.5 times its nominal delay, or did not stay high
   * - ``decision_ps``
     - Reference lead at the capture boundary
   * - ``sync_nominal_ps``
     - Nominal delay of the sync flop
   * - ``cycles``
     - Runs made

The expected edge is counted from the decision point. A reference that leads
the boundary by more than the window must give ckr on the next falling edge
after the sampling edge, and one that trails it by more than the window on
the edge after that. Inside the window either is accepted. Any other
outcome, a late ckr or a ckr that falls back counts as an error.

4 Results
---------

The figures below come from ngspice runs of the bench outside signoff, with
the kit models of the named corner (MOS, resistor and capacitor libraries)
and ``.param vdd`` and ``.temp`` set as listed.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Corner
     - ``resolve_ps``
     - ``window_ps``
     - ``ckr_errors``
     - ``decision_ps``
     - ``sync_nominal_ps``
   * - tt, 1.20 V 25 C
     - 477
     - 1.74
     - 0
     - 46.9
     - 169
   * - slow, ss 1.14 V 125 C
     - 692
     - 2.94
     - 0
     - 72.2
     - 240
   * - slow cold, ss 1.14 V -40 C
     - 746
     - 7.11
     - 0
     - 66.5
     - 239
   * - fast, ff 1.26 V -40 C
     - 325
     - 0.78
     - 0
     - 35.8
     - 122
   * - fast hot, ff 1.14 V 125 C
     - 345
     - 0.72
     - 0
     - 48.4
     - 150

The crossings of process, passives, supply and temperature were run once,
outside CI, with ``benches/crossings.toml``, which lists the blocks'
benches and the four crossing corners. Each row below comes from ``signoff
sim benches/crossings.toml retimer_resolution --corner C``, run from the project root
on commit 3678c00, two runs at a time. CPU is for one run on one core.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``resolve_ps``
     - ``window_ps``
     - ``ckr_errors``
     - ``decision_ps``
     - ``sync_nominal_ps``
     - CPU
   * - ss, 1.14 V, -40 C, wcs
     - 746
     - 7.11
     - 0
     - 66.5
     - 239
     - 83 s
   * - ff, 1.14 V, 125 C, bcs
     - 345
     - 0.72
     - 0
     - 48.4
     - 150
     - 78 s
   * - ss, 1.14 V, 125 C, bcs
     - 692
     - 2.94
     - 0
     - 72.2
     - 240
     - 60 s
   * - ff, 1.26 V, -40 C, wcs
     - 325
     - 0.78
     - 0
     - 35.8
     - 122
     - 76 s

Every crossing resolves with no ckr error, and the worst delay, 746 ps at ss,
1.14 V and -40 C, is under the 900 ps row.
The worst case is the slow transistors cold, where the worst delay leaves
about 300 ps of the 1.04 ns period for the hold flop. This margin is
smaller than wanted and is listed as open. The bisection reaches 1 fs, and below about 10 fs the
outcome is set by the simulator's time steps rather than by the reference
lead, so the worst delay is not meaningful past that depth. The slope of
delay against the logarithm of the lead gives a resolution time constant of
about 30 ps at the slow corner.

5 Failures met
--------------

The first master used a 0.6/0.4 um inverter and a 0.45/0.3 um keeper, and
the sync flop's clock came through three inverters. The worst delay was
446 ps at the typical corner and 722 ps at the slow corner. Widening the
master loop brought the typical figure to 388 ps, and feeding each clock
phase through one or two inverters brought the slow figure to 692 ps.

With the whole counter as the load on ckr a run took about 20 s, or about
35 minutes for the sweep. The counter's clock input stages now stand in for
it, and a run takes about 3 s.
