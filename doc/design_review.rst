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
     - ``tb/decoder_bench.sv``, run by ``tests/test_logic.py`` (26 ps step,
       FCW 14.4, 55 % duty). Fast-corner loop and model rows are pending.
   * - R2
     - At integer FCW every sample reads the same taps, so a period averaged
       in lock is biased by quantisation and duty cycle, and a preset start
       had no period at all.
     - serious
     - High and low times are averaged apart, only while the reference edge
       sweeps the DCO phase, and can be preset.
     - ``tb/period_bench.sv`` holds FCW 18.0 for 2000 samples. The loop
       bench presets the period from the block fits. At FCW 18.06 the
       estimate keeps a 1.08 % quantisation bias, a listed miss.
   * - R3
     - The loop gain error was added as a root sum of squares although every
       part is a fixed offset at a corner, which hid a 2.44 MHz bandwidth.
     - serious
     - Worst-case budget of 6 %, with the gain measured over 32 codes each
       side of the predicted lock code.
     - Model bandwidth and peaking rows, pending (gain estimate not built).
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
     - ``benches/bias_startup.spice`` (row ``bias_settle``) at every corner,
       the fast one at -40 C. The model's lock time from power-up is
       pending.
   * - R7
     - The 16-cycle count is good to about 3 MHz, so the band search could
       keep a band whose fine range misses the target.
     - serious
     - The bracketing neighbour is compared with the TDC-refined frequency,
       and the band is stepped once when the lock code falls outside 32 to
       223.
     - Pending with the band search.
   * - R8
     - A large FCW write saturates the fine code and the sequencer had no
       way back to the band search.
     - serious
     - Return to band search on loss of lock, 64 cycles at a fine rail, or a
       large FCW write.
     - Pending with the sequencer.
   * - R9
     - The error flag was decided before the DCO gain was known.
     - serious
     - Decided after the gain estimate from the predicted lock code.
     - Pending with the error flag.
   * - R10
     - A random code-density TDC bench needs hours a run.
     - serious
     - Deterministic ramp of the reference against the DCO.
     - Pending with the full ``tdc_transfer`` code-density run; the present
       bench measures step and span only.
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
     - ``loop`` bench step; the lock detector is pending.
   * - R14
     - A host writing FCW straight into ckr registers captures mixed bits.
     - minor
     - Shadow registers loaded by a strobe synchronised through two ckr
       flops.
     - Register block in ``rtl/``; a directed case at every fref phase is
       pending.

2 Cases from a second reading
-----------------------------

A second reading of the plan against the specification gave five more cases,
each worked by hand and none simulated by the reader. They are kept below with
their outcome. A part that is not built yet carries the case as a rule in its
description here and as a row of ``signoff/pending``.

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
     - The DCO gets a drawn layout with DRC, LVS and capacitance
       extraction in a configuration of kind analog, and the
       ``dco_tuning`` and ``loop`` figures are taken on the extracted
       netlist. Not built yet.
     - Pending row ``dco_layout``. The schematic keeps its ``cw_*`` wire
       estimates until then.
   * - C2
     - A slow drift of supply (1.20 to 1.14 V) or temperature in lock moves
       a lightly starved ring by about 5 %, more than the fine range, so the
       fine code rails and the sequencer restarts a band search while
       ``clk_out`` clocks the chip.
     - serious
     - Rule for the sequencer: the band step is measured in fine codes
       during calibration, and in tracking the band moves by one with the
       fine code shifted by that step in the same update, before the code
       rails, without leaving tracking. Not built yet.
     - Pending row ``drift_band_handover``, with a model case that ramps
       the supply in lock.
   * - C3
     - An FCW write of 5 to 18 MHz, meant to stay in tracking, drives the
       phase error above half a cycle for tens of cycles, so the
       loss-of-lock detector trips after 8 and a band search follows.
     - serious
     - Rule for the lock detector: an FCW write that stays in tracking
       clears lock and holds the loss-of-lock detector off for 128
       reference cycles. Not built yet.
     - Pending row ``fcw_write_holdoff``, with a logic case writing FCW
       18.0 to 18.2 in lock.
   * - C4
     - With a 20 MHz reference the 5-bit count aliases (35.6 counts read as
       3.6), so the band search settles on an interior band, the error flag
       stays clear and the loop locks at the wrong frequency.
     - serious
     - Rule for the band search: a saturating count of counter wraps per
       reference cycle joins the 5-bit count in the search's frequency.
       Not built yet.
     - Pending row ``band_search_wrap_count``, with a logic case at a
       20 MHz reference.
   * - C5
     - When the rising edge lies past the chain, the visible falling edge
       came after it, so the interval between them is the high time. The
       plan's rule added the low time, an error of 0.1 cycle at 55 % duty
       at the fast corner and FCW 14.4.
     - serious
     - Fixed. The decoder takes dt_r = dt_f + T_H.
     - ``tb/decoder_bench.sv``, run by ``tests/test_logic.py`` (26 ps step,
       FCW 14.4, 55 % duty).
