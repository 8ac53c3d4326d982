.. ============================================================================
.. retimer.rst      Retimer: design, bench and failures
.. ============================================================================

Retimer
=======

1 Design
--------

The retimer (``cells/retimer.spice``) turns the buffered reference into ckr,
the clock of the counter's sample register and of the logic. Three static
transmission-gate master-slave flops are clocked on consecutive falling
edges of ckv. The first (``xsync``) samples the reference, the second
(``xhold``) takes its output one DCO period later, and the third (``xlast``)
drives the output stage one period after that. ckr therefore rises and falls
on the third ckv falling edge counted from the one that takes the reference
edge, and the first two flops each have a whole DCO period to resolve. The
three flops are the same cell, since a late ``xsync`` output lands on the
master of ``xhold``.

ckr rises about 286 ps after the ckv falling edge at tt and 406 ps at slow
(a run not recorded in the repository), close to the counter's own delay
from the ckv rising edge, so the counter changes about half a DCO period
away from the ckr edge. ``cnt`` then holds the rising edges up to the third
ckv fall after fref, and the phase detector takes
``cnt - (falling_newer ? 3 : 2)`` as the edges before fref (PLL logic note,
Section 2.3). The ports are listed below.

==================  ======  ================================================
Port                Dir     Function
==================  ======  ================================================
``fref``            in      Reference from the reference buffer (``fref_b``)
``ckv``             in      DCO clock (``ckv_cnt``), every flop on its fall
``ckr``             out     Retimed reference
``vdd``, ``vss``    supply  1.2 V digital supply and ground
==================  ======  ================================================

Every device has the minimum length of 0.13 um, and each nMOS is about 2/3
of its pMOS for equal edges, except in the pass gates and the weak slave
keeper. The cell holds 56 transistors and two wire loads (``cw_sync``,
``cw_held``, 1 fF for 5 um each). The sizes are listed below.

==================  ========  ========  ===========================================
Device              nMOS W    pMOS W    Reason
==================  ========  ========  ===========================================
Reference inverter  0.30 um   0.45 um   Keeps the master's kickback off fref, which
                                        also times the TDC, at a small load
Clock inverter 1    0.90 um   1.35 um   Twelve clock gates and the next inverter
Clock inverter 2    0.75 um   1.10 um   Twelve clock gates, each phase one or two
                                        gates from the port
Pass gates          0.30 um   0.30 um   Full swing both ways
Master inverter     0.80 um   1.20 um   Loop gain against the slave load sets tau
Master keeper       0.60 um   0.90 um   Clocked, strong, closes the loop
Slave inverter      0.40 um   0.60 um   Drives the next flop or the output driver
Slave keeper        0.15 um   0.20 um   Clocked, weak
Output driver       2.4 um    3.6 um    About 55 fF of register, logic and wire
==================  ========  ========  ===========================================

2 Decision point and MTBF
-------------------------

The sync flop takes the reference when it leads the ckv falling edge at the
ports by more than ``decision_ps`` (positive, because the reference passes
one inverter and a pass gate and the clock one or two inverters). A later
reference is taken one edge later, which the logic sees as the count
ambiguity of one cycle. Near that point the sync delay is
t_d = tau ln(T0 / lead). The bench times the capture side only, since a
miss gives just a dip of the output, and T0 is twice the capture side's
fit. A wrong ckr needs ``xhold`` itself unresolved at the decision point of
``xlast``, which gives the form below for equal flops (derived in
``chain_resolution`` of ``measure/metastability.py``).

.. code-block:: text

   MTBF = exp(t_r / tau) / (T0 f_ckv f_data)
   t_r  = 2 (T - t_dec) - tau ln(T0 / tau)

T is the ckv period at 960 MHz, f_data is 100 MHz (both edges of the
50 MHz reference, since the logic acts on both edges of ckr), and t_dec is
``decision_ps``, which also holds the input inverter of ``xsync`` and so is
pessimistic for ``xhold``. The ``retimer_mtbf`` figure is the MTBF of a
million parts in years, the lower of the bench's two passes.

3 Bench
-------

``benches/retimer_resolution.spice`` with ``benches/retimer_resolution.py``
gives the rows ``retimer_errors``, ``retimer_resolve`` and ``retimer_mtbf``.
It clocks the retimer at 960 MHz from a pulse source through 100 ohm and a
kit inverter and feeds one reference edge through another. ckr carries
30 fF, and a kit inverter on ckr and another on ckv stand in for the
counter's clock inputs. Each run lasts 8.6 ns at a step of at most 5 ps, with the
reference at a chosen lead on the fourth ckv fall, passed as whole
picoseconds and a remainder so that the lead is set well under 1 fs. The
first pass, at the corner's temperature, makes about 120 runs (sweep,
bisections of the boundary to 1 fs and of the window edges, steps through
the window, and 17 fit runs 1 fs to 10 ps ahead of the boundary). The second
pass repeats the boundary and fit runs at -40 C. The deck's comments give
the order.

The sync delay runs from the ckv fall at the port to the output's last
crossing of vdd/2. ``fit_resolution`` fits tau and T0 over the runs 10 fs
to 1 ps ahead of the boundary, and needs at least four points, all
captured, a delay that falls with the lead, and half-range slopes within
25 % of the whole. A pass whose fit fails prints no MTBF, which leaves the
fleet figure missing. ckr must rise on the third fall from the sampling edge
when the reference leads the boundary by more than the window, and on the
fourth when it trails by more. Any other edge, a ckr later than 1.5 times
nominal, or one that falls back is a ckr error. The figures are listed
below.

=======================================  ===============================================
Figure                                   Meaning
=======================================  ===============================================
``resolve_ps``                           Worst sync delay of the first pass, to 1 fs
``window_ps``                            Lead range where that delay exceeds 1.5 times
                                         nominal
``ckr_errors``                           First-pass runs with a ckr error
``decision_ps``, ``sync_nominal_ps``     Lead at the boundary, nominal sync delay
``tau_ps``, ``t0_s``, ``resolution_ps``  Fitted tau and T0, and t_r, first pass
``mtbf_years``                           MTBF of one part, first pass
``*_cold_*``                             The same at -40 C
``mtbf_fleet_years``                     Lower of the two MTBFs for a million parts
=======================================  ===============================================

4 Results
---------

The figures below come from ``signoff sim signoff/kitdcsynth.toml
retimer_resolution --corner C`` on commit 314fa5a, one run at a time, with
CPU from ``deck_cpu_s``. A figure in the README's results table is named by
its row, and ``ckr_errors`` is the row ``retimer_errors`` at every corner.

=====================  ===========  ===================  ===========
Figure                 tt, 1.20 V,  slow, ss, 1.14 V,    fast, ff,
                       25 C         125 C                1.26 V, -40 C
=====================  ===========  ===================  ===========
``resolve_ps``         552          ``retimer_resolve``  395
``window_ps``          1.99         3.07                 1.06
``decision_ps``        45.2         69.6                 33.3
``sync_nominal_ps``    169          240                  121
``tau_ps``             36.7         44.5                 23.7
``t0_s``               3.79e-9      2.89e-8              4.32e-9
``mtbf_years``         3.4e5        0.17                 3.5e18
``tau_cold_ps``        42.2         46.5                 23.6
``t0_cold_s``          2.13e-9      1.90e-7              4.55e-9
``mtbf_cold_years``    1.1e3        7.8e-4               5.2e18
``mtbf_fleet_years``   1.1e-3       ``retimer_mtbf``     3.5e12
CPU                    281 s        290 s                260 s
=====================  ===========  ===================  ===========

The slope of the delay against the logarithm of the lead is not constant at
slow. It is about 52 ps from 0.3 to 10 ps and 30 to 45 ps closer in (80 to
40 ps at -40 C), changing near a delay of 520 ps, where ckv rises and the
master opens. The fit range passes the test of Section 3 at both
temperatures, and the MTBF rests on extrapolating it.

In the loop bench's transistor run the retimer and counter cells feed the
logic, and a wrong count ends the bench with no figure (closed-loop bench
note, Section 1.3). The bench gave its figures at tt, slow and fast in the
clean-clone CI run of commit 6adf58a, so the three-flop retimer counted
right at every corner there.

5 Open items
------------

The items of ``signoff/pending`` that bear on the retimer are listed below.

* ``retimer_mtbf``. The row is met at fast only and misses at tt and slow
  (Section 4), at slow by about ten orders of magnitude. tau is 44 to 47 ps
  at slow against the 30 ps that the third flop was planned for, and the
  second stage gains only about exp(13) in place of exp(30), because
  ``xhold``'s own delay comes out of its period. The five attempts of
  Section 5.1 did not bring tau down, and none was kept.
* ``crossings``. The corner crossings of ``benches/crossings.toml`` were
  run on the two-flop design and not again.
* ``tdc_model_offset``. The behavioural retimer gives each of its three
  flops the fitted delay, and its decision instant is not fitted.

5.1 Attempts at the MTBF
~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt changed the cell in a scratch copy and ran the bench's
bisection and fit runs alone at slow and at -40 C, with t_dec set to 70 ps
(logs not kept). The attempts are listed below against the cell as it
stands in the same runs, with the commit of the bench that they ran and its
time step.

==========================================  =======  ====  ==========  ==========
Cell                                        Bench    Step  tau at      Fleet MTBF
                                            commit   ps    -40 C (ps)  (years)
==========================================  =======  ====  ==========  ==========
As it stands                                926e062  20    46.6        6.2e-10
Slave keeper as the master's (0.9/0.6 um)   926e062  20    58.9        1.2e-11
Same, and slave inverter 1.2/0.8 um         926e062  20    51.6        4.1e-11
As it stands                                314fa5a  5     46.5        6.0e-10
Master keeper 1.8/1.2 um                    314fa5a  5     47.6        1.6e-10
Same, and master inverter 2.4/1.6 um        314fa5a  5     45.2        2.9e-10
The TDC's sense-amplifier flop as xsync     314fa5a  5     no fit      none
==========================================  =======  ====  ==========  ==========

The sense-amplifier flop, fed with the reference and its inverse, had a
nominal delay of 366 ps and 912 ps at a lead of 1 fs (861 ps for the cell),
and its fit range failed the test of Section 3. Within the present flop tau
stays at 45 to 60 ps at -40 C, while three flops need about 30 ps. From the
fit at slow and -40 C each further flop of this kind adds 590 ps to t_r, a
factor of about 3e5, so two more flops would give about 80 years for the
fleet. That figure is a projection from the fit and was not simulated.

6 Failures and fixes
--------------------

Each entry gives a failure met in design, its cause and its fix.

Slow sync flop in the first cut
   A 0.6/0.4 um master inverter, a 0.45/0.3 um keeper and three clock
   inverters made the flop slow to resolve. The master loop was widened and
   each clock phase passes one or two inverters, before the first commit
   (first-cut cell, commit 2a194bd).

Sweep too slow with the counter as load
   A run with the whole counter on ckr took about 20 s. Kit inverters stand
   in for the counter's clock inputs (commit 2a194bd).

Bisection stopped at 10 fs
   ngspice puts six digits of a vector into a command, 10 fs at a 3.6 ns
   arrival. The arrival is passed as whole picoseconds and a remainder
   (commit 926e062).

Boundary and fit unsettled at a 20 ps step
   The boundary moved 0.57 ps and the tt delay was not monotonic below
   0.1 ps. The bench runs at 5 ps (commit 314fa5a), where the tt fit came
   within 0.2 % of tau of a 2 ps scratch run (log not kept).

MTBF of two flops
   Two flops gave the first alone a DCO period to resolve, about 10 s of
   MTBF at a tau of 30 ps by the estimate of "kitdcsynth architecture"
   (Section 3). A third flop gives ckr one ckv period later (commit
   6496ede), and the row is still missed (Section 5).
