.. ============================================================================
.. retimer.rst      Retimer: design, bench and failures
.. ============================================================================

Retimer
=======

1 Design
--------

The retimer (``cells/retimer.spice``) turns the buffered reference into
ckr, the clock of the counter's sample register and of the logic. Three
static transmission-gate master-slave flops are clocked on consecutive
falling edges of ckv. The first (``xsync``) samples the reference, the
second (``xhold``) takes its output one DCO period later, and the third
(``xlast``) one period after that drives the output stage. ckr therefore
rises on the third ckv falling edge counted from the one that takes the
reference edge, and falls likewise. The first two flops each have a whole
DCO period to resolve, which the MTBF of section 3 rests on.

The reference enters through a small inverter, which keeps the master's
kickback off ``fref``, a net that also times the TDC. ckv drives one
inverter for the inverted phase and a second one for the true phase, so
each clock phase is one or two gates from the port. The clock inverters
(1.35/0.9 um and 1.1/0.75 um) carry the twelve clock gates of each phase.
The three flops are the same cell. The master of each uses a 1.2/0.8 um
inverter and a clocked 0.9/0.6 um keeper, so the loop's own gain outweighs
the slave's load while it resolves. ``xhold`` is as strong as ``xsync``
because a late ``xsync`` output lands on its master. A 3.6/2.4 um inverter
drives ckr into about 55 fF of register, logic and wire.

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
     - DCO clock (``ckv_cnt``), every flop on its falling edge
   * - ``ckr``
     - output
     - Retimed reference
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V digital supply and ground

The cell holds 56 transistors and two wire loads (``cw_sync`` and
``cw_held``, 1 fF each for 5 um between the flops). ckr rises 286 ps after
the ckv falling edge at the typical corner and 406 ps at the slow corner,
close to the counter's own delay from the rising edge, so the counter
changes about half a DCO period away from the ckr edge. The logic takes
``cnt`` as the rising edges up to the third ckv fall after fref, so
``phase_detector.sv`` subtracts three edges when the TDC shows the falling
edge as the newer one and two otherwise.

2 Decision point
----------------

The sync flop takes the reference when it leads the ckv falling edge at the
ports by more than ``decision_ps``. The figure is positive because the
reference passes one inverter and the master's pass gate, while the clock
reaches the master through one or two inverters. A reference arriving later
than that is taken one edge later. The logic sees this as the count
ambiguity of one cycle near the decision point.

3 Metastability
---------------

Near the decision point the sync flop's delay grows with the logarithm of
the lead, t_d = tau ln(T0 / lead), where T0 counts both sides of the
boundary. The bench measures the capture side. The miss side gives only a
dip of the output towards mid-supply and no crossing to time, so it is taken
as wide as the capture side and T0 is twice the capture side's fit.

A wrong ckr needs ``xhold`` itself to be left unresolved at the decision
point of ``xlast``. ``xsync`` must settle within t_1 = T - t_dec of its edge
(T the ckv period, t_dec the decision lead), and ``xhold`` gets another
t_2 = T - t_dec. The window of ``xhold``, T0 exp(-t_2 / tau) in the time at
which ``xsync`` crosses, maps onto the leads through the slope tau / lead of
the ``xsync`` delay. With equal flops this gives

    MTBF = exp(t_r / tau) / (T0 f_ckv f_data),
    t_r = 2 (T - t_dec) - tau ln(T0 / tau),

so the second stage adds a period less the ``xhold`` delay that its window
already holds. f_ckv is 960 MHz and f_data is 100 MHz, both edges of the
50 MHz reference, since the logic acts on both edges of ckr. The decision
lead of ``xhold`` is taken as the bench's ``decision_ps``, which also holds
the input inverter of ``xsync`` and so places the hold flop's decision
earlier than it is. The figure of the ``retimer_mtbf`` row is the MTBF of a
fleet of a million parts in years, the lower of the two passes of the bench.

4 Bench
-------

``benches/retimer_resolution.spice`` clocks the retimer at 960 MHz (the
shortest DCO period) from a pulse source through 100 ohm and a kit inverter,
and feeds one reference edge through another kit inverter. ckr is loaded with
30 fF and with the counter's two clock input stages (kit inverters), which
stand in for the whole counter to keep each run short. Each run simulates
8.6 ns with a time step of at most 5 ps (1/200 of the period) and places the
reference edge at a chosen lead on the fourth ckv falling edge. The arrival
is passed as whole picoseconds and a remainder, so the lead is set to well
under 1 fs. The first pass, at the corner's temperature, makes about 120
runs in this order:

#. one run with the reference 0.3 of a period ahead, for the nominal delays,
#. 31 runs over a lead of -0.3 to +0.3 of a period,
#. a bisection of the capture boundary down to 1 fs,
#. bisections of the two window edges, where the delay is 1.5 times nominal,
#. 21 even steps through the window and one window width either side,
#. 17 runs ahead of the boundary, 1 fs to 10 ps in quarter decades.

The second pass repeats the nominal run, 11 runs of 0.02 period about the
first pass's boundary, the bisection and the 17 fit runs at -40 C.

The sync flop's delay is read from the ckv falling edge at the port to its
output's last crossing of vdd/2. Where the flop just misses, its output can
dip and recover, and the recovery counts as the delay. The script
``benches/retimer_resolution.py`` fits tau and T0 with ``measure/metastability.py``
over the runs 10 fs to 1 ps ahead of the boundary. The fit needs at least
four points, every one of them captured, a delay that falls with the lead,
and slopes over the lower and upper halves within 25 % of the whole, so that
the range is exponential. A pass whose fit fails prints no MTBF, and the
fleet figure is then missing. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - ``resolve_ps``
     - Worst delay of the sync flop over the first pass, down to a lead of 1 fs
   * - ``window_ps``
     - Width of reference lead over which that delay exceeds 1.5 times nominal
   * - ``ckr_errors``
     - Runs of the first pass in which ckr did not rise on the expected edge within 1.5 times its nominal delay, or did not stay high
   * - ``decision_ps``
     - Reference lead at the capture boundary
   * - ``sync_nominal_ps``
     - Nominal delay of the sync flop
   * - ``tau_ps``, ``t0_s``
     - Fitted time constant and window T0 (both sides), first pass
   * - ``resolution_ps``
     - t_r of section 3, first pass
   * - ``mtbf_years``
     - MTBF of one part, first pass
   * - ``tau_cold_ps``, ``t0_cold_s``, ``resolution_cold_ps``, ``mtbf_cold_years``
     - The same at -40 C
   * - ``mtbf_fleet_years``
     - Lower of the two MTBFs for a million parts
   * - ``cycles``
     - Runs made

The expected edge is counted from the decision point. A reference that leads
the boundary by more than the window must give ckr on the third falling
edge counted from the sampling edge, and one that trails it by more than the
window on the edge after that. Inside the window either is accepted. Any
other outcome, a late ckr or a ckr that falls back counts as an error.

5 Results
---------

The figures below come from ``signoff sim signoff/kitdcsynth.toml
retimer_resolution --corner C`` on commit 314fa5a, one run at a time. CPU is
the deck's own (``deck_cpu_s``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.20 V, 25 C
     - slow, ss, 1.14 V, 125 C
     - fast, ff, 1.26 V, -40 C
   * - ``resolve_ps``
     - 552
     - 735
     - 395
   * - ``window_ps``
     - 1.99
     - 3.07
     - 1.06
   * - ``ckr_errors``
     - 0
     - 0
     - 0
   * - ``decision_ps``
     - 45.2
     - 69.6
     - 33.3
   * - ``sync_nominal_ps``
     - 169
     - 240
     - 121
   * - ``tau_ps``
     - 36.7
     - 44.5
     - 23.7
   * - ``t0_s``
     - 3.79e-9
     - 2.89e-8
     - 4.32e-9
   * - ``mtbf_years``
     - 3.4e5
     - 0.17
     - 3.5e18
   * - ``tau_cold_ps``
     - 42.2
     - 46.5
     - 23.6
   * - ``t0_cold_s``
     - 2.13e-9
     - 1.90e-7
     - 4.55e-9
   * - ``mtbf_cold_years``
     - 1.1e3
     - 7.8e-4
     - 5.2e18
   * - ``mtbf_fleet_years``
     - 1.1e-3
     - 7.8e-10
     - 3.5e12
   * - CPU
     - 281 s
     - 290 s
     - 260 s

Every corner resolves with no ckr error and the worst delay is under the
900 ps row. The ``retimer_mtbf`` row (at least 10 years) is met at the fast
corner only, and missed by ten orders of magnitude at the slow corner at
-40 C. The fitted tau is 44 to 47 ps at the slow corner, against the 30 ps
that the third flop was planned for, and the second stage gains only about
exp(13) in place of exp(30), because ``xhold``'s own delay comes out of its
period. The row is listed as pending.

The slope of the delay against the logarithm of the lead is not constant
at the slow corner. It is about 52 ps from 0.3 to 10 ps and 30 to 45 ps
closer in. The change lies near a delay of 520 ps, where ckv rises, the
master opens and the slave holds what it was given. At -40 C the slope runs
from about 80 ps to 40 ps. The fit range of
10 fs to 1 ps passes the test of section 4 at both temperatures, and the
MTBF rests on extrapolating it.

The model bench (``signoff sim signoff/kitdcsynth.toml model --corner tt``,
commit 314fa5a, 584 s of CPU) still locks with the third flop: ``lock_us``
8.795, ``bandwidth_mhz`` 1.751, ``peaking_db`` 0.764 and ``fit_residual``
0.0169. The loop bench (``signoff sim signoff/kitdcsynth.toml loop --corner
tt``, commit 314fa5a, 1245 s of CPU) read no count error in the 9 samples
of the transistor run, a first correction of -3 codes and a DCO gain ratio
of 1.04, so the transistor retimer and the logic agree on the count and the
correction has the right sign. Its settled run locked to 0.156 ppm with a
largest tone of -44.8 dBc.

The corner crossings of ``benches/crossings.toml`` were run on the two-flop
design and have not been run again.

6 Failures met
--------------

The first master used a 0.6/0.4 um inverter and a 0.45/0.3 um keeper, and
the sync flop's clock came through three inverters. The worst delay was
446 ps at the typical corner and 722 ps at the slow corner. Widening the
master loop brought the typical figure to 388 ps, and feeding each clock
phase through one or two inverters brought the slow figure to 692 ps.

With the whole counter as the load on ckr a run took about 20 s, or about
35 minutes for the sweep. The counter's clock input stages now stand in for
it.

The bisection of the two-flop bench stopped at 10 fs, not 1 fs. ngspice
writes a vector into a command with six digits, which at an arrival of
about 3.6 ns is 10 fs, so every lead closer than that ran the same circuit.
The arrival is now split into whole picoseconds and a remainder. The worst
delay at the slow corner went from 692 ps to 785 ps with that change alone.

At a time step of 20 ps the capture boundary lay 0.57 ps from its place at
5 ps and 2 ps, and at the typical corner the delay was not monotonic in the
lead below 0.1 ps, so the fit failed there. At 5 ps the fit of the typical
corner came within 0.2 % of tau and 1 % of T0 of a scratch run at 2 ps. The
step costs about twice the CPU.

Four resizings of the flop and one other first flop were tried for the MTBF in scratch runs of the
bench's bisection and fit runs alone at the slow corner, with t_dec set to
70 ps. They are listed below against the cell as it stands in the same runs.

.. list-table::
   :header-rows: 1

   * - Cell, step
     - tau at -40 C
     - Fleet MTBF
   * - As it stands, 20 ps (commit 926e062)
     - 46.6 ps
     - 6.2e-10 years
   * - Slave keeper as the master's (0.9/0.6 um), 20 ps
     - 58.9 ps
     - 1.2e-11 years
   * - Same, and slave inverter 1.2/0.8 um, 20 ps
     - 51.6 ps
     - 4.1e-11 years
   * - As it stands, 5 ps (commit 314fa5a)
     - 46.5 ps
     - 6.0e-10 years
   * - Master keeper 1.8/1.2 um, 5 ps
     - 47.6 ps
     - 1.6e-10 years
   * - Same, and master inverter 2.4/1.6 um, 5 ps
     - 45.2 ps
     - 2.9e-10 years

A fifth scratch run at 5 ps put the TDC's sense-amplifier flop (StrongARM
stage and NAND latch) in place of ``xsync``, fed with the reference and its
inverse. Its nominal delay was 366 ps, its delay at a lead of 1 fs 912 ps
against 861 ps, and the fit range failed the test of section 4, so it
gave no MTBF.

None was kept. Within this flop tau stays at 45 to 60 ps at -40 C, while
three flops need about 30 ps at the same T0. From the fit of the slow corner
at -40 C, each further flop of the same kind adds 590 ps to t_r, a factor
of about 3e5, so five flops would give about 80 years for the fleet. That
figure is a projection from the fit and has not been simulated.
