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
     - ``tests/test_logic.py`` case ``decoder_past_chain`` (26 ps step, FCW
       14.4, 55 % duty). Fast-corner loop and model rows are pending.
   * - R2
     - At integer FCW every sample reads the same taps, so a period averaged
       in lock is biased by quantisation and duty cycle, and a preset start
       had no period at all.
     - serious
     - High and low times are averaged apart, only while the reference edge
       sweeps the DCO phase, and can be preset.
     - ``tests/test_logic.py`` case ``period_hold`` (2000 cycles at FCW
       18.0). The loop bench presets the period from the block fits.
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
     - ``benches/retimer_resolution.spice`` at the slow corner, and
       ``tests/test_logic.py`` case ``count_error``.
   * - R6
     - The bias wait was clocked by ckr, which needs the DCO, which needs the
       bias, so the logic could hold itself off for ever.
     - serious
     - ``en`` comes from a pin, and the logic leaves reset 64 ckr cycles
       after ckr starts.
     - ``benches/bias_startup.spice`` at the slow corner and at -40 C. The
       model's lock time from power-up is pending.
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
