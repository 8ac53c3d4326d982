.. ============================================================================
.. design_review.rst      Review findings, fixes and their coverage
.. ============================================================================

Design review
=============

1 Findings on the plan
----------------------

The plan was read against the specification before any design work, and each
fault below was shown by a worked case. The table gives the failing case, its
severity, the fix taken into the design and the test or run that covers it. A
run named *pending* has not been built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the fast corner 40 taps of 26 ps span 1.04 ns, less than the DCO
       period at 720 to 900 MHz, so some samples show no rising edge. The
       phase detector had no value for them.
     - serious
     - The decoder places the missing rising edge one high time before the
       visible falling edge, and the lock point sits a quarter cycle from the
       TDC wrap.
     - ``tb/decoder_bench.sv`` (26 ps step, FCW 14.4, 55 % duty), and the
       ``model_bench`` cold starts at FCW 14.4, 18.0 and 19.2 on the
       fast-corner fits, run by ``tests/test_logic.py``. The ``loop`` and
       ``model`` benches at the fast corner.
   * - R2
     - At integer FCW every sample reads the same taps, so a period averaged
       in lock is biased by quantisation and duty cycle, and a preset start
       had no period at all.
     - serious
     - High and low times are averaged apart, only while the reference edge
       sweeps the DCO phase, and can be preset.
     - ``tb/period_bench.sv`` holds the period at its preset for 2000
       samples at FCW 18.0, then trims it to within 1 % at FCW 18.06 from
       a preset 2.5 % low, run by ``tests/test_logic.py``. The loop bench
       presets the period from the block fits.
   * - R3
     - The loop gain error was added as a root sum of squares although every
       part is a fixed offset at a corner, which hid a 2.44 MHz bandwidth.
     - serious
     - Worst-case budget of 6 %, with the gain measured over 32 codes each
       side of the predicted lock code.
     - The ``model`` bench (rows ``bandwidth_low``, ``bandwidth_high``
       and ``peaking``) at every corner.
   * - R4
     - Registering the codes half a reference cycle after capture left
       about 8.6 ns for about 15 ns of slow-corner arithmetic.
     - serious
     - Codes are registered on the next ckr fall, 1.5 cycles after the
       sampling edge, and the loop gains were derived again for that latency.
     - The model and the RTL share the latency through d_cosim in the
       ``loop`` bench. The flow's setup row is pending.
   * - R5
     - A single retimer flop with about 300 ps to resolve at the slow corner
       can sample a carry in flight and give a count error of up to 16.
     - serious
     - Two retimer flops on consecutive ckv falling edges, so the first has
       a whole period to resolve, and the detector takes the count candidate
       nearest the predicted phase error.
     - ``benches/retimer_resolution.spice`` (rows ``retimer_resolve`` and
       ``retimer_errors``) at every corner, and
       ``tb/count_bench.sv``, run by ``tests/test_logic.py``.
   * - R6
     - The bias wait was clocked by ckr, which needs the DCO, which needs the
       bias, so the logic could hold itself off for ever.
     - serious
     - ``en`` comes from a pin, and the logic leaves reset 64 ckr cycles
       after ckr starts.
     - ``benches/bias_startup.spice`` (row ``bias_settle``) at every
       corner, the fast one at -40 C. The ``model`` bench counts its lock
       time from the reset release, so the start from the bias off is not
       covered yet.
   * - R7
     - The 16-cycle count is good to about 3 MHz, so the band search could
       keep a band whose fine range misses the target.
     - serious
     - The bracketing neighbour is compared with the TDC-refined frequency,
       and the band is stepped once when the lock code falls outside 32 to
       223.
     - ``model_bench`` case ``band_ends`` at every corner (targets 8
       codes inside each end of the fitted band's fine range) and the
       cold starts, run by ``tests/test_logic.py``.
   * - R8
     - A large FCW write saturates the fine code and the sequencer had no
       way back to the band search.
     - serious
     - Return to band search on loss of lock, 64 cycles at a fine rail, or a
       large FCW write.
     - ``model_bench`` case ``large_write`` at every corner (FCW 14.4 to
       19.2 in lock reruns the band search).
   * - R9
     - The error flag was decided before the DCO gain was known.
     - serious
     - Decided after the gain estimate from the predicted lock code.
     - ``model_bench`` cases ``slow_reference`` and ``dead_fine`` at
       every corner (error flag set, lock never asserted), and the cold
       start at FCW 19.2 on the slow-corner fit.
   * - R10
     - A random code-density TDC bench needs hours a run.
     - serious
     - Bin edges from timing: a chain run gives each tap's crossing of
       its sampler's offset and a sampler run gives the offsets (commit
       43faabd). A deterministic code-density ramp at 50 MHz checks the
       method outside CI.
     - ``tdc_transfer`` (rows ``tdc_dnl``, ``tdc_inl`` and their corner
       rows), 193 to 236 s of CPU a corner (commit 43faabd), and ``make
       tdc-ramp`` (commit 9c3adb3). TDC note, Sections 2 and 3.
   * - R11
     - The fine-step dither was carried as 2 ps and is nearer 3.5 ps.
     - minor
     - Budget 3.5 ps, fine LSB printed by ``dco_tuning``.
     - ``dco_tuning`` figure ``fine_lsb_mhz``; the jitter budget is pending.
   * - R12
     - DCO and output buffer power were understated.
     - minor
     - Budget of 8.0 mW in all.
     - ``loop`` figure ``power_mw``.
   * - R13
     - An FCW step of 0.04 could trip loss of lock at a quarter cycle.
     - minor
     - Loss of lock at half a cycle for 8 cycles, step to FCW 18.06.
     - ``model_bench`` case ``small_write`` (FCW 18.0 to 18.2 in lock
       with no loss of lock) and the step to FCW 18.06 in the ``loop``
       bench.
   * - R14
     - A host writing FCW straight into ckr registers captures mixed bits.
     - minor
     - Shadow registers loaded by a strobe synchronised through two ckr
       flops.
     - ``tb/register_bench.sv``, which writes FCW at every reference
       phase, run by ``tests/test_logic.py``.

2 Cases from a second reading
-----------------------------

A second reading of the plan against the specification gave five more cases.
Each was worked as a calculation from the plan's figures, and none was
simulated. They are kept below with their outcome. A part that is not built
yet carries the case as a rule in its description here and as a row of
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The DCO is judged as a schematic, while its binding rows need the
       extracted layout. Wiring 50 fF a node above the estimate takes a
       ring from 1000 MHz to about 909 MHz at the slow corner, and the
       schematic rows would still pass.
     - serious
     - The DCO is drawn by ``layout/dco.py`` and signed off in
       ``signoff/dco.toml`` (DRC, LVS, capacitance extraction), and
       ``signoff/kitdcsynth.toml`` simulates its extracted netlist in every
       bench. The schematic lost its ``cw_*`` wire loads.
     - ``signoff run signoff/dco.toml`` (drc, lvs, pex and the layout fault
       ``layout_fine_unit_bit``), ``dco_tuning``, ``model`` and ``loop`` on
       the extracted DCO (DCO note, Section 4; CI of the closing run).
   * - C2
     - A slow drift of supply (1.20 to 1.14 V) or temperature in lock moves
       a lightly starved ring by about 5 %, more than the fine range, so the
       fine code rails and the sequencer restarts a band search while
       ``clk_out`` clocks the chip.
     - serious
     - Rule for the sequencer: the band step is measured in fine codes
       during calibration, and in tracking the band moves by one with the
       fine code shifted by that step in the same update, before the code
       rails, without leaving tracking. Built in ``rtl/sequencer.sv``.
     - ``model_bench`` case ``supply_ramp``, with a 5 % supply sag in
       lock at every corner and a 5 % rise at tt and slow, and the drift
       cases ``model_warm_*`` and ``model_cool_*`` (the drawn DCO from -40
       to 125 C and back over 200 us at tt, slow and fast, also at FCW 19.2
       at slow) and ``model_warm_sag_tt`` (-40 C 1.26 V to 125 C 1.14 V),
       row ``logic_drift`` (band hand-over without loss of lock).
   * - C3
     - An FCW write of 5 to 18 MHz, meant to stay in tracking, drives the
       phase error above half a cycle for tens of cycles, so the
       loss-of-lock detector trips after 8 and a band search follows.
     - serious
     - Rule for the lock detector: an FCW write that stays in tracking
       clears lock and holds the loss-of-lock detector off for 128
       reference cycles. Built in ``rtl/lock_detector.sv``.
     - ``model_bench`` case ``small_write`` at every corner (FCW 18.0 to
       18.2 in lock, tracking kept, no loss of lock).
   * - C4
     - With a 20 MHz reference the 5-bit count aliases (35.6 counts read as
       3.6), so the band search settles on an interior band, the error flag
       stays clear and the loop locks at the wrong frequency.
     - serious
     - Rule for the band search: a saturating count of counter wraps per
       reference cycle joins the 5-bit count in the search's frequency.
       Built in ``rtl/frequency_meter.sv``, with ``wrap[1:0]`` from
       the counter (B9).
     - ``model_bench`` case ``slow_reference`` at every corner (20 MHz
       reference, error flag set, lock never asserted).
   * - C5
     - When the rising edge lies past the chain, the visible falling edge
       came after it, so the interval between them is the high time. The
       plan's rule added the low time, an error of 0.1 cycle at 55 % duty
       at the fast corner and FCW 14.4.
     - serious
     - Fixed. The decoder takes dt_r = dt_f + T_H.
     - ``tb/decoder_bench.sv``, run by ``tests/test_logic.py`` (26 ps step,
       FCW 14.4, 55 % duty).

3 Findings after the first loop
-------------------------------

The built first loop (blocks, logic, model and loop bench) was read against
the specification. Two of the cases below were worked in a scratch Icarus
bench around the RTL and its front-end model, and one bench (``counter_check``
at the slow corner) was run. The revised plan was then checked in a
discrete-time loop model and on one kit inverter chain. Each finding is listed
below with its fix and what covers it today.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The TDC samplers compare adjacent taps of one chain with an nMOS
       input pair. Pairs cross near 0.2 V or 1.0 V by turns, low crossings
       are decided 33 to 70 ps late, and code steps alternate between 0.9
       and 1.1 LSB against the 0.5 LSB DNL limit. The rising-edge position
       carries the same error.
     - serious
     - Two matched chains carry ckv and its complement, split without
       skew, and sampler k compares tap k of each, so every pair crosses
       near mid-supply.
     - The two chains are in ``cells/tdc.spice``. The code-density ramp
       of ``tdc_transfer`` prints DNL and INL (rows ``tdc_dnl``,
       ``tdc_inl``, ``tdc_dnl_corners`` and ``tdc_inl_corners``).
   * - B2
     - The DCO head PMOS sits in triode at tt (157 mV across it against a
       Vdsat of 0.3 to 0.4 V) and near saturation at fast, so gain,
       supply pushing and bias noise change regime between corners.
     - serious
     - The head keeps \|Vds\| at least \|Vdsat\| + 50 mV at 960 MHz at ss,
       1.14 V and both temperatures (gm/ID near 16), and supply pushing is
       printed.
     - Rows ``dco_head_margin`` and ``dco_head_margin_cold`` of
       ``dco_tuning`` at the slow corner (its own temperature and -40 C),
       and ``pushing_mhz_per_100mv`` printed at every corner. The head
       works in triode (-282.6 mV at slow, -91.6 mV cold, commit 2d75ecd),
       so both rows are unmet and stand in ``signoff/pending``. Three
       resizes toward a saturated head are recorded in the DCO note
       (Section 5.1). The third met both rows but lost ``out_duty_high``
       at tt and slow and the overlap at ss -40 C, so none was kept.
   * - B3
     - The DCO rows are met on the schematic only. Band 31 at the slow
       corner reaches 1355 MHz, so 960 MHz holds only if extraction keeps
       0.71 of the frequency, at the edge of what extracted rings keep.
     - serious
     - A schematic margin case with 150 fF more on each ring node as a row
       of its own until the layout exists, then the extracted DCO (C1).
     - Row ``dco_margin`` of ``dco_tuning`` (band 31 at fine code 255
       with 150 fF more on each ring node) until the layout exists. It is
       unmet at the slow corner (871.8 MHz, commit 2d75ecd) and stands in
       ``signoff/pending``, as does ``dco_layout``.
   * - B4
     - ``counter_check`` counts 24 a reference cycle, a multiple of 8, so
       bits 0 to 2 never change between samples and a stuck flop passes.
     - serious
     - A non-integer ratio with every step checked, at 960 MHz at ss and
       -40 C and at the lowest band at the slow corner.
     - Rows ``counter_errors`` and ``counter_wrap_errors`` of
       ``counter_check``, which checks every sample against the ckv edges
       between ckr edges at 961 MHz, at 345 MHz and at -40 C.
   * - B5
     - The agreement figure compared ten cycles of pull-in under the
       integral hold, where a static offset of the fitted DCO dominates
       (-700 ppm gives 18 %, -1400 ppm gives 40 %), and removing each run's
       trend does not help.
     - serious
     - The transistor run starts in lock and takes the FCW step. Its free
       running frequency at the preset code is measured before tracking,
       the behavioural loop reruns from the same start, and the raw
       trajectories after the step are compared.
     - Row ``agreement`` of the ``loop`` bench, whose transistor run is
       held at its preset codes and stepped to FCW 18.06 as tracking
       begins, against a behavioural rerun at the transistor DCO's free-
       running frequency.
   * - B6
     - ``lock_ppm`` passes with the loop open, because the preset code and
       the behavioural DCO come from one fit (33 ppm with the phase error
       forced to zero).
     - serious
     - The settling run starts four codes off the fitted lock code, and
       lock is printed only with the settled phase within 1/8 cycle of the
       lock point.
     - Rows ``loop_lock`` and ``loop_lock_tt`` of the ``loop`` bench,
       whose settling run starts four codes off the fitted lock code and
       prints ``lock_ppm`` only within 1/8 cycle of the lock point.
   * - B7
     - At integer FCW the half-step near-zone rule sets up a limit cycle,
       a tone at -33 dBc (5.0 MHz) with the slow fit and -37.7 dBc
       (7.1 MHz) at tt.
     - serious
     - Near-zone error of at most 1/16 step either way, and the fraction
       of the code through a first-order sigma-delta at fR. A row of its
       own holds the largest clk_out phase tone from fR/64 to fR/2 at
       -40 dBc.
     - The near zone is 1/16 step in ``rtl/phase_detector.sv`` and the
       fine code has its sigma-delta. Row ``loop_tone`` of the ``loop``
       bench, and ``model_bench`` case ``tone`` at every corner.
   * - B8
     - The period estimate moved a correct preset by -4.4 % within 930
       samples in lock at FCW 19.2, since small lattices cluster the
       sampling phases. Holding the period in tracking fails under supply
       drift instead.
     - serious
     - T_H and T_L are measured during calibration while the phase sweeps.
       In tracking at fractional FCW a slow LMS trims the inverse period,
       and at integer FCW the period is held.
     - The LMS trim is in ``rtl/period_estimate.sv``.
       ``tb/period_bench.sv`` (trim at FCW 18.06), and ``model_bench``
       cases ``supply_ramp`` (period in use after the supply step) and
       ``preset_period`` (1000 cycles in lock at FCW 19.2) at every
       corner. The ``model`` bench's drifted-supply case at tt
       (``sag_bandwidth_mhz`` 2.493 MHz, commit 9db124e), run at tt alone.
   * - B9
     - The band search's wrap count needs a carry that the logic can't see,
       so 50 counts still arrive as 18.
     - serious
     - ``counter`` gets a 2-bit saturating count of carries out of bit 4
       between ckr edges (``wrap[1:0]``), and ``pll_logic`` takes it.
     - ``wrap[1:0]`` is in ``cells/counter.spice`` and
       ``rtl/frequency_meter.sv``. Row ``counter_wrap_errors`` of
       ``counter_check``, and ``model_bench`` case ``slow_reference``.
   * - B10
     - In preset mode the lock point is wherever the DCO was at alignment
       plus the preset phase, so the quarter-cycle lock point of R1 does
       not hold in the only mode that tracks.
     - minor
     - At alignment only the integer part of the reference phase is set.
     - Rows ``loop_lock`` and ``loop_lock_tt``, since the settling run
       starts in preset mode and its lock figure stands only within 1/8
       cycle of the quarter-cycle lock point. In ``tb/loop_bench.sv`` the
       run ``loop_slow_900`` judges the model's true phase error against
       its 0.05 cycle check (D7).
   * - B11
     - Model values were typed in (TDC, counter and retimer clock-to-output
       delays), and the duty cycle was read at the DCO output rather than
       at the samplers.
     - minor
     - Every model value is fitted from a block run at the corner.
     - ``model/fit.py`` fits the DCO curve and its duty at ``ckv_tdc``,
       the TDC step, its insertion delay for each ckv edge (so the duty
       that the samplers see), its sampling instant and clock-to-output,
       the counter's ckv-to-count and ckr-to-cnt delays, the retimer delay
       and the reference buffer at the corner, with ``tests/test_model_fit.py``.
       The retimer's decision instant is not fitted. Model bench at tt,
       slow and fast (commit 7d58f9e).
   * - B12
     - A code-density ramp over half a DCO period crosses every boundary
       only at 50 % duty, and steps of 1/8 LSB read DNL only to 1/8 LSB.
     - minor
     - A ramp over a whole period and two steps, about 200 conversions,
       with KLU.
     - The code-density ramp of ``tdc_transfer``, whose ramp is set to
       1/8 of the step measured at the corner.
   * - B13
     - Checks that can't fail. ``reset_bench`` compared ``lock`` and
       ``error`` with constants, and ``dco_tuning`` preset ``overlap_pct``
       to 1000, which passes when no band pair qualifies, and divided by
       the smaller fine range.
     - minor
     - Every check able to fail, a missed measure printing nothing, and the
       overlap taken over the larger fine range.
     - ``dco_tuning`` takes the overlap over the larger fine range and
       prints none when no band pair qualifies. ``lock`` and ``error``
       are now driven by the lock detector and the sequencer, so the
       checks of ``reset_bench`` on them can fail.

4 Findings in later work
------------------------

The findings below came out of later work: the first from the model once its TDC was fitted (B11), the others from the TDC's mismatch samples, the DCO head resizes, the time of the CI run and the logic bench's temperature drift (D14).

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the TDC's fitted sampling instant, 0.146 cycle after fref in
       ckv phase at tt, the cold start's K_DCO estimate read about 25 %
       high at tt and 17 % low at fast, and the bandwidth 1.49 MHz (tt)
       and 2.68 MHz (fast). The frequency meter summed count increments
       as they came, and a window that starts or ends where the retimer's
       count and the TDC's edge order disagree by one ckv edge reads one
       cycle more or less.
     - serious
     - In the gain estimate's windows the meter sums the phase detector's
       repaired step, which is unambiguous near the target.
     - Rows ``bandwidth_low`` and ``bandwidth_high`` of the ``model``
       bench at every corner. Scratch cold starts on the tt and fast fits
       read 1.84 and 1.75 MHz (commit 52f9eb7).
   * - L2
     - Under mismatch the two TDC chains drift apart by up to 32 ps along
       their length, the pairs cross between 0.26 and 0.94 V, and the
       rising-edge codes alternate, so DNL reads 0.50 to 0.76 LSB in four
       of the ten tt samples.
     - serious
     - A weak cross-coupled inverter pair (0.15/0.22 um) between tap k and
       tapb k held the chains within 9 ps and met DNL in all ten samples
       (0.142 to 0.265 LSB, clean-clone CI run of commit bac95ba). With it
       the transistor loop deck's operating point converged neither with
       the band-unit bottom plates free nor held at 0 V at tt and slow, so
       the coupling was taken out again. Open.
     - Row ``tdc_dnl`` over the ten mismatch samples of ``tdc_transfer``,
       pending.
   * - L3
     - The tuning bench's -40 C head search kept the previous
       temperature's figures when the slower cold ring left too few edges
       in its window.
     - minor
     - A longer window (now 12 periods with 4 cycles measured), no failed
       run used, and the cold figures printed only when 960 MHz is
       bracketed. That guard did not act until L5 was mended.
     - ``dco_tuning`` (commits 1557e91 and c5d3d1d).
   * - L4
     - The DCO benches started the ring supply 0.15 V under vdd, and the
       kick into ``vbp`` through the head's gate-drain capacitance raised
       the fast corner's frequencies by about 3 % (f_min 692.1 against
       671.7 MHz).
     - minor
     - ``dco_tuning`` reads the running level first and starts every run
       there. ``model/fit.py``, ``benches/out_buffer.spice`` and the loop
       deck still start at vdd less 0.15 V or at the fitted level of
       another run.
     - ``dco_tuning`` (commit 1557e91).
   * - L5
     - In ``dco_tuning`` a vector made by ``vector(n)`` holds 0 to n-1, so
       the -40 C flags ``found``, ``above`` and ``below`` started set, and
       the guard of L3 never acted. Had every -40 C run failed, the corner
       temperature's head figures would have been printed as the cold ones.
     - minor
     - Every flag vector is cleared with ``0*vector(n)``.
     - ``dco_tuning`` at tt, slow and fast (commit 560d750), which still
       prints the cold figures with the flags cleared. No planted case
       drives the guard itself.
   * - L6
     - The CI run took 88 minutes against 60 and about 450 CPU minutes
       against about 240. ``dco_tuning`` took 431 to 531 s a run against
       the plan's 3 minutes and runs six times in CI with its fault, and
       the 13 ``tdc_transfer`` runs filled every core for the first 40
       minutes, so the loop bench started late. The decks' CPU figures
       were ngspice's analysis time, which is an elapsed time.
     - serious
     - ``dco_tuning`` measures 4 cycles a point where 10 are not needed,
       and runs fine code 128 only near 900 and 960 MHz (199 to 220 s a
       run, every figure within its tolerance, fault still caught at tt
       and slow). Each deck prints its simulator's CPU time from ``/proc``.
       The model bench runs independent fits side by side (three ngspice
       processes at most), predicts the sagged band from one run and runs
       the drifted case at tt alone (562 s at tt, 376 and 417 s at slow and
       fast, 4.4 to 4.9 minutes wall). The loop bench's fits run side by
       side. ``counter_check`` and ``bias_startup`` need 67 % and 68 % of
       their Newton iterations. ``tdc_transfer`` finds its bin edges from
       timing in two short runs (193 to 236 s a corner, commit 43faabd).
     - ``.ci/run`` prints the CPU of every run. The clean-clone CI run of
       commit bed26dd took 47.4 minutes and 299 CPU minutes, the CPU still
       over budget (``ci_budget``). DCO note, Section 2.3,
       behavioural loop model note, Section 7.3, closed-loop bench note,
       Section 3.2, counter note, Section 2.2, bias note, Section 3, TDC note, Section 3.1 (runs of commit 43faabd).
   * - L7
     - With the start-up kick gate held low, ``bias_startup`` still printed
       ``settle_us`` (1.25 us), read from a 5 pA leakage current, and failed
       the row only because that leakage drifted between its windows.
     - minor
     - No ``settle_us`` is printed when the final unit current is below
       5 uA (commit ef235b7).
     - Scratch run at tt with the kick gate held low, which prints no
       ``settle_us``, so the row has no figure and fails.
   * - L8
     - ``counter_check`` never required every count bit to take both
       levels within a case, so a shortened case could pass with a stuck
       bit. No such case was met.
     - minor
     - The script fails when the expected counts of a case hold any bit at
       one level (commit 521d0fe).
     - Scratch run at tt with register bit 2 tied low: 9 count errors, at
       least one in every case.

   * - L9
     - The transistor loop deck's operating point failed with the band-unit
       bottom plates free at slow and with them held at 0 V at fast, and
       each failure cost about 150 s before the retry.
     - minor
     - The plates get a ``.nodeset`` of 0 V and are then left free, with
       free and then held as the fall-backs.
     - 5 ns scratch runs at tt, slow and fast, the ``loop`` bench at tt
       (commits 4143e90 and 5963b74) and slow (4143e90), and
       ``tests/test_model_loop.py``.
   * - L10
     - The ramp's 10 ps step limit is not converged. At tt a 5 ps run
       reads DNL and INL 0.341 LSB against the deck's 0.226 and 0.275,
       because falling-edge code 0 is 11 ramp steps wide there against 10.
       The figures can read one ramp step (0.125 LSB) low, and three
       mismatch samples sit within 0.011 LSB of the limit.
     - serious
     - The signed-off figures take bin edges from timing at a checked
       1 ps step, and the ramp left CI for a 50 MHz ramp whose step limit
       is its 12.5 ps ramp step (commit 43faabd).
     - ``make tdc-ramp`` (commit 9c3adb3): 3941 of 3960 bits fall as the
       timing method's bin edges predict and the others within 6.4 ps.
       TDC note, Section 3.3.
   * - L11
     - The drawn band bank's bottom plates (0.12 to 0.22 of each bit's MIM,
       absent from the schematic) and the coupling between plates of
       different bits made the band steps 11.4 to 33.0 fF against a 23 fF
       unit, and the extracted DCO read an overlap of 15.1 % at slow.
     - serious
     - Bottom-plate tracks on Metal2 spread under the columns, buses spread,
       plates 1.2 um apart, and band units 3.4 um long in place of 4.2 um.
     - ``dco_tuning`` on the extracted DCO at tt, slow and fast (commit
       8106a3a): overlap 33.9 % at slow, f_min 699.0 MHz at fast (DCO note,
       Sections 3.1 and 6).
   * - L12
     - The first top cell ran the ring-node bus over both banks (290 um)
       and put 102 fF of wiring on each node.
     - serious
     - The ring core sits under the band bank's taps, the bus spans only
       the taps, and the fine bank is turned over beside the ring core.
     - ``signoff extract signoff/dco.toml dco`` (67.0, 89.1 and 67.7 fF on
       ``n0``, ``n1``, ``n2``, commit 8106a3a).
   * - L13
     - Magic's netlist of the DCO holds every finger and unit (1333
       devices) and ran ``dco_tuning`` seven times slower than the
       schematic (817 s against 115 s of CPU at slow), which the CI budget
       can't hold in the loop and model benches.
     - serious
     - ``layout/parallel.py`` joins parallel devices with ``m`` and keeps
       every wiring capacitor, and both configurations sign off on that
       netlist (``extracted``), which signoff matches against the
       schematic.
     - ``tests/test_layout_parallel.py``; at slow Magic's own netlist and
       the joined one read f_max 991.9 and 986.5 MHz and overlap 14.0 and
       15.1 % (first drawing, DCO note, Section 4.3).
   * - L14
     - The model fit's band search needs 11 rising edges in its 20 ns
       window, and the drawn DCO's band 15 runs near 470 MHz at slow, so
       the loop bench stopped on its first search run.
     - minor
     - The search needs six edges, which a DCO above about 300 MHz gives.
     - ``loop`` at slow and ``model`` at fast on the extracted DCO (CI of
       the closing run).
   * - L15
     - The spur row had no figure: it needs a locked transistor run, and
       the transistor run starts off lock for its FCW step.
     - serious
     - A second, short transistor run (185 ns) starts at the lock point at
       FCW 18.0 and reads a 5-cycle window.
     - ``loop`` at tt, slow and fast on the schematic (commits 0b00d3d and
       4447c55) and on the drawn DCO (f40f0ae): -88.6, -56.7 and
       -74.6 dBc on the drawn DCO (loop note, Section 3).
   * - L16
     - A loop left open at its lock code reads the same edges as the locked
       loop (-76.0 dBc both at slow), and a pull-in from 4 codes off passed
       the phase checks at -54.5 dBc.
     - minor
     - The spur figure is printed only for a locked window: tracking state
       at every edge, phase mean and drift within 1/8 cycle, output slip
       within one TDC step and a fine code span of at most 2.
     - ``tests/test_measure_spur.py``, the frozen scratch run and the
       behavioural cases of the loop note, Section 3.1.
   * - L17
     - The transistor deck's operating point failed every KLU try at tt
       after the band units became arrays of equal units, and at fast on
       the drawn DCO.
     - minor
     - The Sparse operating point is taken as KLU's start.
     - ``loop`` at tt (0b00d3d) and fast (f40f0ae), and
       ``tests/test_model_loop.py``.
   * - L18
     - The band-unit bottom plates were read from the schematic file with a
       lower-case pattern, so an extracted DCO would give no plates.
     - minor
     - They are read from the dco subcircuit of the run's netlist, whatever
       the case.
     - ``tests/test_model_loop.py`` and the loop runs on the drawn DCO.
   * - L19
     - ``dco_code_settle`` read the 127 to 128 carry at 5.39 ns at fast
       against its 5 ns, and the finding blamed the drawn fine bank's
       bit-node wiring. That diagnosis was wrong: the settled periods were
       read at 1/100 of a period, where they scatter by a third of an LSB
       (D8).
     - serious
     - ``dco_step`` reads at 1/200 of a period (D8).
     - ``dco_step`` at tt, slow and fast, as D8.
   * - L20
     - The kit's PCell library writes its modules to fixed names in the
       temporary folder, so two drawings at once (the two circuit faults'
       ``make gds``) failed, and the clean-clone CI run of commit e3862b0
       reported both faults as failed builds.
     - serious
     - ``layout/dco.py`` sets a temporary folder of its own before the
       library loads.
     - Six drawings at once, all finished with the same GDS; the faults of
       the next CI run.


5 Findings after the layout
---------------------------

The design as landed with the drawn DCO was read again, cell by cell, with
the layout script and its extraction, the logic, the model, the loop bench
and the documents, and short cases were run beside it. The findings that
concern the blocks, the logic and their figures are listed below with their
fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - One LSB off an integer FCW the TDC's quantisation error becomes a
       slow sawtooth one step high, which the loop follows in band. Neither
       ``tone_dbc`` nor ``spur`` sees it, since both are read at FCW 18.0.
     - serious
     - Characterised now on the logic bench's loop model at the tt and
       slow fits, FCW 18 + k LSB for k = 0, 1, 16, 64 and 256, 32768
       cycles each. The cure, a dithered TDC reference edge (architecture,
       Section 8), waits until every row stands and is listed in
       ``signoff/pending``.
     - ``make integer-spurs`` on commit 94e3b3c, tabulated in the loop
       note, Section 3.4, for the datasheet and the jitter budget.
   * - D2
     - The weak cross-coupled inverters between tap k of each TDC chain
       met DNL in all ten mismatch samples, but were taken out because
       KLU found no operating point for the transistor loop deck.
     - serious
     - The coupling is back in ``cells/tdc.spice``, and the loop deck starts
       KLU from the Sparse operating point first, with the older starts as
       fallbacks.
     - ``tdc_transfer`` at tt, slow, fast and the ten tt samples (commit
       43faabd). ``loop`` and ``model`` at tt, slow and fast on commit
       44f6467 converged at the first start. The slow TDC step grew from
       61.5 to 73.2 ps, and ``loop_tone`` at slow read -39.07 dBc against
       -40. With the package decks it reads -44.56 dBc (clean-clone CI run
       of commit 5275ffd) with the limit cycle as large, so its margin
       stays open (``loop_tone_margin``).
   * - D3
     - ``tdc_transfer`` clocked fref at about 900 MHz, so the samplers
       precharged in 0.56 ns and bits at slow were still near mid-supply
       when read, and its ramp step of 1/8 LSB lay under its 10 ps time
       step.
     - serious
     - DNL and INL come from timing. Tap-pair crossings are read from one
       chain run at a 1 ps step, and sampler offsets and clock arrivals
       from 16 conversions at 50 MHz on a differential ramp of
       +-150 mV. A bit within vdd/4 of mid-supply when read fails the run.
     - ``tdc_transfer`` (DNL at most 0.099 LSB over the corners and
       samples, commit 43faabd), ``tests/test_measure_tdc_timing.py`` and
       ``tests/test_tdc_transfer.py``. The 50 MHz code-density ramp
       (``make tdc-ramp``, tt sample 1, commit 9c3adb3) predicted 3941 of
       3960 bits from the timing edges, the rest within 6.4 ps.
   * - D4
     - The loop decks fed each supply from an ideal source and tied every
       ground to node 0, so no row could see supply or ground coupling,
       while the triode head pushes the DCO by about 127 MHz per 100 mV
       at slow.
     - serious
     - Every supply and ground pin of the IP passes a package pin (1 nH,
       0.1 ohm, 0.2 pF), the DCO and bias have their own ground ``vssa``,
       and each supply pair carries the damped ``decap`` cell, whose
       peak lies below 720 MHz. The ripple row and the saturated head
       of the architecture (Section 8) wait until every row stands and
       are listed in ``signoff/pending``.
     - Rows ``supply_resonance`` and ``supply_damping`` of the ``supply``
       bench. ``tests/test_model_loop.py`` holds the decks to the package
       and to no ground on node 0. The ripple stage of ``make loop-long``
       reads the spur with 1 and 10 mV of 50 MHz ripple (loop note,
       Section 3.3).
   * - D5
     - No run showed the transistor loop in lock with its integral path
       on. The spur window of 5 cycles lies within the logic's 16 updates
       of integral hold.
     - serious
     - ``make loop-long`` runs the whole transistor loop outside CI in
       two stages, each its own run that fits a session: from four codes
       off the lock code with the integral on for 250 cycles from
       tracking, which records the integral's settling, the lock, the
       lock detector, the spur over 32 locked cycles and the lock
       transient; and from the lock code for 48 locked cycles and 60 more
       with each ripple.
     - ``make loop-long`` at slow and tt (loop note, Section 3.3, and the
       datasheet's lock transient).
   * - D6
     - Figures that pass a broken loop. ``loop.tone_dbc`` had no lock
       gate, and a held DCO reads a clean spectrum (-219 dBc in Icarus).
       With a wrong-sign integral path the model's cold start asserts lock
       at 8.71 us, as the healthy loop does, and then diverges, so
       ``model.lock_us`` passed.
     - serious
     - ``tone_dbc`` is printed only when the lock check of ``lock_ppm``
       passes. ``lock_us`` is printed only when lock holds to the end of a
       run at least 5 us past its assertion. The one fall allowed is the
       clear at the FCW write, with lock back within 200 cycles
       (``measure/lock_hold.py``).
     - ``tests/test_lock_hold.py`` and ``tests/test_loop_gates.py``. The
       patch ``tests/faults/loop_integral_sign.patch`` is applied to a copy
       in ``tests/test_logic.py`` and its cold start fails the same
       judgement. On a patched copy of commit 6a6f900 the ``model`` bench
       at tt printed no ``lock_us``.
   * - D7
     - ``logic_bench`` missed in ``loop_slow_900`` because of the bench. It
       judged the logic's own quantised reading against 0.05 cycle, while
       one TDC step at slow is 0.061 cycle.
     - serious
     - ``tb/loop_bench.sv`` judges the model's true phase error at the
       same 0.05 cycle, about the lock point that the period in use gives
       (0.25 cycle wherever the period is right).
     - Row ``logic_bench``, 0 failures (``logic`` bench, commit 6a6f900).
       ``loop_slow_900`` settles 0.023 and 0.028 cycle from the lock point.
       The logic fault is judged by the row.
   * - D8
     - ``dco_code_settle`` missed at fast (5.391 ns against 5 ns in the
       clean-clone CI run of commit 91cdf2d) because ``dco_step`` read the
       period at 1/100 of a period, where settled periods scatter by about
       a third of an LSB. The finding L19 had blamed the bit-node wiring.
     - serious
     - ``dco_step`` reads at 1/200 of a period at every corner.
     - Rows ``dco_code_settle`` and ``dco_carry_kick`` (``dco_step`` at tt,
       slow and fast, commits 86a98d5 and 0ac4328: 2.326, 2.097 and
       1.877 ns).
   * - D9
     - ``dco_margin`` added 150 fF to ring nodes that already carried their
       drawn wiring, so it counted the wiring twice, and nothing covered
       what the capacitance-only extraction leaves out.
     - serious
     - ``dco_margin`` is retired. Row ``dco_range_margin`` reads band 31
       at code 255 at slow with ``vdda`` lowered by the drawn supply
       wiring's drop at the fast corner's 2.34 mA plus 20 mV of droop, the
       ground raised by its own drop, and the drawn node-bus resistance
       (``layout/wiring.py``). The first drawing read 937.07 MHz (commit
       715e66a), because the ring core's ground ran 130 um on a 2 um
       Metal4 column. A 6.6 um Metal4 strap and a stacked ``vdda`` ring
       now carry the supply (commit 1e2886b).
     - Row ``dco_range_margin`` (972.27 MHz at slow, commit 1e2886b) and
       ``tests/test_layout_wiring.py``.
   * - D10
     - The retimer's synchroniser had no MTBF, and a late ckr clocks the
       whole logic. The fitted tau at slow is 44.5 ps at 125 C and 46.5 ps
       at -40 C, so two flops gave about 0.2 s. The earlier 692 ps at a
       1 fs lead was a 10 fs lead, because ngspice passes six digits.
     - serious
     - A third flop gives ckr one ckv period later, and the phase
       detector's count offset, the logic bench's front end and the
       behavioural retimer follow it. Row ``retimer_mtbf`` gives the fleet
       MTBF from the bench's fitted tau and T0 at the corner and at
       -40 C. It reads 7.8e-10 years for a million parts at slow against
       10, and stays open after five resizes of the flop.
     - ``retimer_resolution`` at tt, slow and fast (commit 314fa5a) and
       ``tests/test_measure_metastability.py``. Open as
       ``kitdcsynth:spec:retimer_mtbf``.
   * - D11
     - ``layout/parallel.py`` summed junction areas by parameter name where
       Magic had turned a finger round, so the ring nodes n0 to n2 gained
       9.9 % of area and 12 % of perimeter (f_max 0.55 % low).
     - minor
     - Areas and perimeters follow their nets when devices are joined.
     - ``tests/test_layout_parallel.py``. Every net of the joined netlist
       carries Magic's own junction totals except ``vss``, which loses the
       dummies. ``dco_tuning`` at three corners (commit 715e66a).
   * - D12
     - No range guard. FCW 24 at 50 MHz locked at 1200 MHz with lock
       asserted, a K_DCO override of 0 clamped to about 5.7 times the loop
       gain, and an FCW write in preset mode parked the fine code at a rail
       with the error flag low.
     - minor
     - A register load with an FCW outside 14.4 to 19.2, or with a K_DCO
       below 0.05 MHz a code while that value is in use, is refused whole
       and sets the error flag. In preset mode 64 updates at a rail since
       lock was last asserted set the flag.
     - Guard checks of ``tb/register_bench.sv`` and the ``model_bench``
       cases ``fcw_range``, ``kdco_floor`` and ``preset_rail``, run by
       ``tests/test_logic.py``.
   * - D13
     - ``counter_check`` covered 345 MHz to 1.2 GHz, but the extracted DCO
       reaches 1.66 GHz at fast, which a band search can probe.
     - minor
     - A case at the corner's band 31 and code 255 frequency (1660 MHz at
       fast).
     - Rows ``counter_errors`` and ``counter_wrap_errors`` at tt, slow and
       fast.
   * - D14
     - Warming from -40 to 125 C after lock lost lock, as a hand-over
       moved only the filter's base and the 256-code integral limit capped
       the drift.
     - serious
     - Hand-overs move the integral, with wider gains for 31 updates.
     - Row ``logic_drift``.
