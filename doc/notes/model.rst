.. ============================================================================
.. model.rst      Behavioural loop model and logic cosimulation
.. ============================================================================

Behavioural loop model
======================

1 Design
--------

The behavioural loop runs the whole PLL in ngspice with the DCO, the TDC,
the counter, the retimer and the reference buffer replaced by models fitted
at the run's corner. The DCO is a Verilog-A model compiled by OpenVAF, the
other blocks are XSPICE gates and flops, and the logic in ``rtl/`` runs
inside the deck through ``d_cosim`` as a Verilator library. The bias is left
out, because the behavioural DCO reads no ``vbp`` and its fits ran with the
bias on. The output buffer is left out with its input capacitance kept on
``ckv``, where the bench reads the output phase. Each behavioural block has
the ports of its transistor cell, so a deck can take any of the DCO, TDC,
counter and retimer from its cell, and a deck with the transistor DCO keeps
the transistor reference buffer, bias and output buffer.

The files are listed below.

===============================  ==============================================
File                             Content
===============================  ==============================================
``model/dco.va``                 Modules ``dco_behavioural`` and ``edge_guard``
``model/behavioural.spice``      Subcircuits ``tdc_behavioural``,
                                 ``counter_behavioural``,
                                 ``retimer_behavioural``,
                                 ``ref_buffer_behavioural``
``model/fit.py``                 Block fits at a corner (Sections 2.1 and 3.1)
``model/pll_cosim.sv``           Cosimulated top ``pll_cosim``, with
                                 ``pll_logic`` and a register host
``model/cosim.py``               Verilator build of ``pll_cosim``
``model/behavioural_loop.py``    Deck writer ``write_deck`` and runner ``run``
``model/spice.py``               Corner from the sign-off environment, ngspice
                                 runs of the fits, the shared process slots
``model/loop.py``                The ``loop`` and ``model`` benches
===============================  ==============================================

The libraries are built by ``make build`` with the commands below. Both
logic libraries come from the same sources, and ``--release`` sets
``RELEASE_CYCLES`` of ``pll_logic``.

====================================================  ====================================
Command                                               Result
====================================================  ====================================
``openvaf model/dco.va -o build/dco.osdi``            DCO and edge guard
``python3 -m model.cosim --release 64 --out build``   ``build/pll_cosim_release64.so``,
                                                      cold start
``python3 -m model.cosim --release 2 --out build``    ``build/pll_cosim_release2.so``,
                                                      runs that start in preset
====================================================  ====================================

2 DCO model
-----------

The band and fine pins are read as bits through a tanh of width 30 mV about
vdd/2, so a pin in transit gives a fractional code. The frequency is

.. math::

   f = \left(f_c + \sum_{k=0}^{7} w_k (d_k - c_k) + k_2 (n - 128)^2\right)
       (1 + r)^{b - b_c}

with band code *b*, fine code *n*, its bits *d_k*, and *c_k* the bits of
code 128. Each fine bit has its own step *w_k*, so a bank whose bits are
out of weight reaches the loop. Without a bit fit, *w_k* is ``k_fine``
times 2^k. The fine terms scale with the band factor, so the steps hold
exactly at ``band_center`` only.

The phase is integrated on an internal node as the drift from ``f_center``
in cycles, which keeps the node small and its tolerance tight. In the
operating point the frequency source is off and the node is tied to ground,
so every run starts at phase ``phase0``. The output is a sine of the phase
shaped by tanh into 0 to V(vdda) through 100 ohm. The threshold of the tanh
is cos(pi duty), which gives the fitted duty cycle, and its slope is set
from the frequency so that the 10 to 90 % edges last ``t_edge``.

An XSPICE bridge sees an analog edge only at an accepted time point. The DCO
therefore bounds the step to ``edge_step`` over the last 1/40 of a period
before each threshold crossing, found from the phase and the duty cycle,
and elsewhere to 1/50 of its present period, which can't jump that window.
The module ``edge_guard`` bounds the step to ``edge_step`` on any node while
it lies between 2 % and 98 % of vdd. It acts only from the first time point
inside that window, so it relies on the edge taking longer than one step to
reach vdd/2. The behavioural deck places one on ``fref`` and ``fref_b``, and
a deck with the transistor DCO and behavioural TDC on ``fref_b``,
``ckv_tdc`` and ``ckv_cnt``. The bridge error is then at most 2.5 ps an
edge, under a tenth of the fastest fitted TDC step.

The parameters are listed below. The first seven come from the fits.

================================  ====================  ==========================================
Parameter                         Default               Meaning
================================  ====================  ==========================================
``f_center``                      900 MHz               Frequency at ``band_center``, fine code 128
``band_center``                   16                    Band of the fit
``fine_w0`` to ``fine_w7``        0.28 MHz times 2^k    Frequency step of fine bit k from code 128
``k_fine2``                       0                     Quadratic term, Hz a code squared
``band_ratio``                    0.04                  Relative frequency step a band code
``duty``                          0.5                   High fraction of ckv
``phase0``                        0                     Phase at time 0, cycles
``vdd``                           1.2 V                 Supply for the pin thresholds
``t_edge``                        50 ps                 10 to 90 % edge of ckv
``edge_step``                     2.5 ps                Largest time step while ckv is in transit
``r_out``, ``v_smooth``           100 ohm, 30 mV        Output resistance, width of the pin tanh
================================  ====================  ==========================================

2.1 DCO fit
~~~~~~~~~~~

``model/fit.py`` runs the DCO cell with the bias cell, kit inverter pairs
(``sg13g2_inv_1`` then ``sg13g2_inv_2``) on the bank pins, and its next
stages: the reference buffer on a 50 MHz fref, the retimer, and the output
buffer into 1 pF. Kit inverters with the input capacitance of the counter
and of the TDC chain stand in for those two blocks. The deck holds ``n0`` at
0 V in the operating point, which starts the ring, and starts ``vring`` at
the running level of the run before, from 1.05 V for the first. Each run
lasts 28 ns at steps of at most 20 ps with KLU, and the rising edges of
``ckv_tdc`` from 8 to 28 ns, at least six, give the frequency, the duty
cycle, the supply current and the mean ring supply (the running level).

``fit_corner`` searches the bands at fine code 128 for the one nearest 900
MHz, starting at band 15, and takes the band ratio from the band above (below
for band 31). ``fit_band`` then runs fine codes 96, 128 and 160 from that
band's running level and fits a quadratic, which gives ``f_center``,
``k_fine`` and ``k_fine2``. The code-128 run also gives the duty cycle, the
retimer's delay (mean from a ``ckv_cnt`` fall to the ``ckr`` rise) and the
reference buffer's delay (mean of rising and falling edges at vdd/2) and 20
to 80 % edge. With ``bits``, as in the model bench, each fine bit is also run
alone against code 128 (code 128 plus 2^k, and code 0 for the MSB), and its
step is the change less the quadratic term. The runs of a fit that do not
depend on each other go side by side.

3 XSPICE blocks
---------------

Each block has an ``adc_bridge`` on its inputs (threshold vdd/2) and a
``dac_bridge`` on its outputs (0 to vdd, 50 ps edges). The bridge levels
come from the deck parameter ``vdd``, which every deck must define. Every
gate and bridge has its delays given, 1 ps where the cell has no
counterpart. The subcircuits and their parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 32 44

   * - Subcircuit
     - Parameters (default)
     - Model
   * - ``tdc_behavioural``
     - ``step`` (45 ps), ``insertion_rise`` (90 ps), ``insertion_fall``
       (90 ps), ``aperture`` (1 ps), ``clk_to_q`` (500 ps)
     - 41 ``d_inverter`` from ckv, the first of delay ``insertion_rise``
       after a ckv rise and ``insertion_fall`` after a fall, the others of
       delay ``step``. Flop k (``d_dff``) samples tap k ``aperture`` after
       the rising edge of fref.
   * - ``counter_behavioural``
     - ``clk_to_q`` (60 ps), ``sample_to_q`` (80 ps)
     - 5-bit synchronous count of ``d_tff`` on the ckv rising edge, and a
       2-bit count of carries out of bit 4 that stops at 3 and is cleared
       after each ckr rise. Sample register of ``d_dff`` on the ckr rising
       edge for both.
   * - ``retimer_behavioural``
     - ``clk_to_q`` (80 ps)
     - Three ``d_dff`` on consecutive ckv falling edges, fref into the
       first, ckr out of the third
   * - ``ref_buffer_behavioural``
     - ``delay`` (60 ps), ``edge`` (30 ps)
     - ``d_buffer`` between the bridges, set so that the output crosses
       vdd/2 ``delay`` after the input and rises 20 to 80 % in ``edge``

Every delay parameter runs from vdd/2 at an input pin to vdd/2 at the
output or tap, as the fits measure it. The subcircuits take off the 1 ps of
the input bridge, the 1 ps rise or fall delay of the flop and the 25 ps
that the output bridge's ramp takes to reach vdd/2, with 1 ps as the least
delay of any gate. In the transistor TDC, sense amplifier k compares tap k
of the chain with tap k of the complement chain, so flop k samples tap k
alone and its q follows the polarity of the cell. The values in brackets
are the subcircuits' own defaults, which the deck writer always overrides
with fitted values.

3.1 Fitted delays
~~~~~~~~~~~~~~~~~

The TDC and counter delays are fitted at the run's corner in two short
transistor runs at the period of the fitted DCO at fine code 128. Both runs
clock the cell through two ``sg13g2_inv_4`` from a pulse with 80 ps edges,
feed fref through 50 ohm and the reference buffer cell, and load each output
(q, cnt and wrap) with an ``sg13g2_inv_1`` and 10 fF, the capture flop of
the logic and 50 um of route. The wire loads are those of
``cells/pll_analog.spice``.

The TDC run lasts 14 ns at steps of at most 10 ps, with two reference edges
from 3 ns, (n + 1/2) clock periods apart, n being the nearest whole number
to 5 ns. The second edge finds the chain half a period on, so nearly every q
bit changes. The ckv edges from 4 ns to 4.5 ns before the end of the run
give the chain's straight line, and the code of each reference edge is read
0.1 ns before the next. The fit keys are listed below.

==============================================  ==============================================
Fit key                                         Measurement
==============================================  ==============================================
``step``                                        Delay from tap 0 to tap 40 at vdd/2 over 40,
                                                mean over the ckv edges
``tdc_insertion_rise``, ``tdc_insertion_fall``  Mean over the rising (falling) ckv edges of
                                                the time from ckv at the TDC's pin to the
                                                chain's straight line at tap 0
``tdc_aperture``                                Middle of the window of sampling instants
                                                after fref_b at which the straight line gives
                                                the q codes of both reference edges
``tdc_clk_to_q``                                Median delay from the second fref_b rise to
                                                the crossings of the q bits that change at it
==============================================  ==============================================

The sampling instant is found on the straight line of the behavioural TDC,
not on the cell's taps, so it takes in the line's error at the taps where the
edges stand and the samplers' kickback on the chain. At each candidate
instant from -0.3 to 0.8 ns after each reference edge, bit k of the line is
tap k high, with tap 0 the inverse of ckv and each tap at its starting level
until the first edge reaches it. A bit whose tap crosses within a quarter
step of the instant may read either way. A bit whose tap crosses within half
a step may read wrong, since the cell's DNL moves a few code boundaries that
far, and the window is where the fewest of those are wrong, at most two. A
bit wrong further out excludes the instant. The fit stops when no instant is
left, when the window spreads over more than two steps, when it reaches an
end of the span, or when the bits that change at the second edge cross vdd/2
fewer than 10 times. The clock-to-output comes from the second edge alone,
because the samplers start from an operating point in which a latch can sit
at mid-supply.

The counter run takes ckr from the retimer cell on fref_b, with the first
fref edge at 1.5 ns and a period of (n + 1/2) clock periods near 3 ns, and
lasts until four ckr edges have passed, at steps of at most 20 ps. Every
sample after the first must pass ``measure.counter.counter_samples``, or
the fit stops. The internal count is read at ``xcnt.q0`` to ``xcnt.q4``, the
buffered outputs of the count flops. The fit keys are listed below.

==============================  ==============================================
Fit key                         Measurement
==============================  ==============================================
``counter_clk_to_q``            Median delay from each ckv rise to the
                                crossings of ``q0`` to ``q4`` that follow it,
                                after the first ckr edge
``counter_sample_to_q``         Median delay from each ckr rise after the
                                first to the crossings of ``cnt0`` to ``cnt4``
==============================  ==============================================

The fitted values of the model bench runs of commit 7d58f9e are listed
below. The window is the spread of sampling instants that fit the codes.
They predate the coupled TDC chains of commit 44f6467, which lengthened the
step to 51.9 ps at tt and 73.2 ps at slow (TDC note, Section 7.2), and the
other keys have not been recorded since.

==============================  =================  =================  =================
Figure                          tt                 slow               fast
==============================  =================  =================  =================
TDC step                        43.46 ps           61.44 ps           30.90 ps
Insertion, ckv rising, falling  122.3, 133.5 ps    175.0, 187.2 ps    88.2, 95.0 ps
Sampling instant (window)       241.5 ps (24.0)    330.7 ps (70.5)    178.7 ps (3.5)
TDC clock-to-output (bits)      414.6 ps (37)      593.5 ps (40)      306.5 ps (40)
Counter, ckv to count           246.2 ps           348.3 ps           181.1 ps
Counter, ckr to cnt             232.1 ps           334.3 ps           191.6 ps
TDC run CPU                     37.3 s             58.3 s             56.7 s
Counter run CPU                 13.5 s             29.7 s             19.8 s
==============================  =================  =================  =================

At slow the two edges sampled the chain at nearly the same fraction of a
step, so the window is wider than a step. A scratch fit at fast with an
897 MHz clock and the bench's fit at 905 MHz read sampling instants 17.5 ps
apart, so the instant is good to about half a step. As a check of the
mapping, the behavioural TDC was run in a scratch deck on the tt TDC run's
own ckv and fref_b waveforms with the tt values of the table (scratch deck,
not kept). It gave the cell's q codes at both reference edges, 80 bits of
80, and a median clock-to-output of 415.1 ps against the cell's 414.6 ps.
``tests/test_model_fit.py`` runs the same check on ideal waveforms.

4 Cosimulation
--------------

``d_cosim`` maps the ports of the Verilated header in header order, which
is not the source order, so ``pll_cosim`` has one input vector and one
output vector. Bit 0 of each ``d_cosim`` port list is the most significant
bit of its vector. The vectors are listed below.

============  =====  ==============================================================
Vector        Width  Fields, most significant first
============  =====  ==============================================================
``inputs``    50     ``host_clk``, ``rst_n``, ``ckr``, ``wrap[1:0]``, ``cnt[4:0]``,
                     ``q[39:0]``
``outputs``   55     ``band[4:0]``, ``fine[7:0]``, ``lock``, ``error``,
                     ``phase_error[16:0]``, ``inverse_period[19:0]``,
                     ``state_code[2:0]``
============  =====  ==============================================================

The register host in ``pll_cosim`` is bench logic. It writes on
``host_clk``, the PLL's own output clock, so the nine register writes take
about 10 ns, and counts its start and step cycles on ckr. It reads fourteen
words from ``host.mem`` in the run folder at time 0, so one library serves
every corner and run. The word order is given in the module. Word 12, when
not zero, places the FCW step that many ckr cycles after lock first rises,
which the model bench's cold start uses. Word 13, when not zero, pre-rolls
the logic on ``host_clk`` and hands it over to ckr at that cycle (closed-loop
bench note, Section 1.6).

The Verilated model starts with every flop at zero and sees no edge of
``rst_n`` at time 0, so the decks hold ``rst_n`` high through the operating
point and pulse it low from 0.2 to 0.4 ns, and the host writes all nine
registers before the first load. In a preset run (mode word 1) the wrapper
holds ``band`` and ``fine`` at the preset words from the reset until the
sequencer first reaches its settle or track state, so the DCO runs at its
preset codes from the start.

``cosim.build`` runs Verilator directly (``--no-timing``, ``-O1``, no
``-march``) on ``rtl/*.sv`` and ``model/pll_cosim.sv``. It uses a private
copy of the ngspice shim ``verilator_shim.cpp`` with 64-bit shifts and a
context kept for the life of the library (Section 9), and stops with
``CosimError`` when Verilator, g++, the RTL or the shim is missing, when the
shim has changed, or when the ports of the header differ from the two
vectors.

5 Loop deck
-----------

``write_deck(folder, fit, preset, fcw_start, fcw_step, step_cycle, stop_ns,
transistor=set(), ...)`` writes ``loop.cir`` and ``host.mem``. ``fit`` holds
the DCO parameters of Section 2 (``f_center``, ``band_center``,
``k_fine``, ``k_fine2``, ``band_ratio``, ``duty``, optionally
``fine_weights`` and ``phase0``), the TDC and counter keys of Section 3.1,
``reference_delay``, ``reference_edge`` and optionally
``retimer_clk_to_q``, all in SI units. A missing key stops the deck writer,
except ``band_center``, ``k_fine2``, ``duty``, ``retimer_clk_to_q`` and
``phase0``, which have defaults. ``preset`` holds ``band``, ``fine``,
``high`` and ``low`` (TDC steps), ``kdco`` (Hz a fine code) and optionally
``phase_offset`` (0.25) and ``preset_phase`` (0.3), in cycles.
``transistor`` names the blocks taken from their cells (``dco``, ``tdc``,
``counter``, ``retimer``). With all four, the deck instantiates
``cells/pll_analog.spice``. The keyword arguments are listed below.

============================  ======================  ==================================================
Argument                      Default                 Use
============================  ======================  ==================================================
``release_cycles``            2                       Library ``build/pll_cosim_release<N>.so``
``header``                    Kit, typical corner     Models, ``.temp``, ``.param vdd`` and the kit
                                                      standard cells (``$SIGNOFF_HEADER``)
``cells``                     ``cells/<name>.spice``  Files holding the transistor blocks
                                                      (``$SIGNOFF_NETLIST``)
``cosim_library``, ``osdi``   ``build/``              Paths of the built libraries
``edge_step``                 2.5 ps                  Step bound of the DCO and the edge guards
``bank_drivers``              True                    False joins the bridges to the bank pins
                                                      through 1 ohm (behavioural DCO only)
``host_start``                ``release_cycles`` + 4  ckr cycle of the first register write
``bias_on``                   False                   Bias enabled from the operating point, and
                                                      ``rst_n`` of the logic on a pin of its own
``kick``, ``ring_supply``     None                    Ring node held at 0 V in the operating point,
                                                      and (node, volts) of the ring supply's start
``probes``                    None                    More vectors for ``waves.txt``
``mode``                      1                       Mode register: 1 preset, 0 the logic's own
                                                      start-up
``step_after_lock``           0                       If not 0, the FCW step this many ckr cycles
                                                      after lock
``handover``                  0                       If not 0, the pre-roll, with the handover to
                                                      ckr at that cycle
``grounded``, ``guessed``     None                    Nodes held at 0 V (``.ic``), or started from
                                                      0 V (``.nodeset``), in the operating point
``start``                     None                    Node voltages that the operating point starts
                                                      from (``.nodeset``)
``reference_shift``           0                       Delay of the reference source and of the end
                                                      of the run, within one period
``operating_point``           False                   A deck that finds the operating point alone
                                                      with Sparse and prints every node to
                                                      ``op.txt``
============================  ======================  ==================================================

The loop benches call it with ``host_start`` 0 and ``bias_on``, and with
the bank drivers only in decks with transistor blocks. The supplies are fed
as in ``write_deck``. fref is a 50 MHz pulse with 100 ps edges
through 50 ohm with its first edge at 2 ns. Each bank pin is driven by
``sg13g2_inv_1`` then ``sg13g2_inv_2`` from the logic's bridges, and
``clk_out`` is loaded with 1 pF. The wire loads are those of
``cells/pll_analog.spice``. The time step is at most 1/50 of the period at
1.02 times the fastest of the preset code and the two FCW targets, with
trapezoidal integration, KLU, trtol 7, fourteen digits of time in the
output, one thread and a fixed seed. Event history is kept for the logic's
outputs alone.

``run(folder)`` runs ``ngspice -b`` in the folder with ``PDK`` set to
``ihp-sg13g2``, stops when ``PDK_ROOT`` is not set, and copies the kit's
``.spiceinit`` beside the deck unless told not to, as the benches do. It
takes one of the three process slots of ``model/spice.py``, and returns the
CPU time (``cpu_s``) and wall time (``wall_s``) of its own process. It
raises ``OperatingPointError`` and kills the run as soon as ngspice starts
its transient operating point, and ``LoopError`` on a non-zero exit, an
error line in the log or a missing result. ``operating_point(folder)`` runs
the operating-point deck and returns its node voltages. The results are
listed below.

===================  =====================================================
File                 Content
===================  =====================================================
``waves.txt``        ``v(clk_out)`` (``v(ckv)`` in the behavioural deck),
                     ``v(fref_b)`` and the probes, one time column
``supplies.txt``     Currents of the supply sources
``logic.vcd``        Every output bit of the logic (``d_band*``,
                     ``d_fine*``, ``d_lock``, ``d_error``, ``d_pe*``,
                     ``d_ip*``, ``d_st*``), VCD in fs
``ngspice.log``      Log of the run
===================  =====================================================

6 Model bench
-------------

The ``model`` bench of ``signoff/kitdcsynth.toml`` runs
``python3 -m model.loop model`` once for each corner. It fits the blocks as
the loop bench does, with the fine bits (Section 2.1), and makes the runs
below.

1. Cold start. The logic is built with ``RELEASE_CYCLES`` = 64, mode 0 is
   written before the release ends, and ``rst_n`` is pulsed at the start
   with the bias on. The sequencer runs band search, gain estimate and
   tracking on its own. The host writes FCW 18.06 20 ckr cycles after lock,
   and the run ends at 17 us.
2. Drifted supply, at tt only. The blocks are fitted at 95 % of the supply,
   and the logic starts in preset mode with the period and K_DCO calibrated
   at the corner's own supply. The sag slows the DCO by several percent, so
   the preset band is the one that the band step predicts from one run at
   fine code 128 of the fitted band and the sagged supply, with its own lock
   code, as the logic's band hand-over would leave it. The FCW steps to
   18.06 after 293 cycles. The case runs beside the cold start. At slow and
   fast the bench says in its log that the case runs at tt alone.

``lock_us`` is the first rise of ``lock`` less the middle of the ``rst_n``
rise (0.45 ns). It is printed only when lock then holds to the end of the
run, which must lie at least 5 us past the first rise
(``measure/lock_hold.py``). The only fall allowed is the one that the FCW
write causes by design, within 10 reference cycles of the write, and lock
must rise again within 200 cycles, sooner than a return through band search
and gain estimate could. A loop with a wrong-sign integral asserts lock as
early as a healthy one and then loses it, so a lock time alone does not
tell them apart (PLL logic note, Section 5.5).

In both runs the output phase less 18.0 times the reference phase is read
at each reference edge from 40 cycles before the host's step cycle to 200
after it. ``measure.bandwidth.step_fit_search`` fits a type-II loop with the
logic's 1.5-cycle latency to it, at the step edge of least residual among
the 14 cycles from 2 before the host's cycle (measurement package note,
Section 2.7). The fit's residual is not judged there but by the row
``model_fit``. The figures are listed below.

=====================================  ==============================================
Figure                                 Meaning
=====================================  ==============================================
``lock_us``                            Reset release to lock, band search included,
                                       where lock then holds (row ``lock_time``)
``bandwidth_mhz``, ``peaking_db``      -3 dB frequency and peaking of the fitted
                                       closed-loop transfer after the cold start's own
                                       gain calibration (rows ``bandwidth_low``,
                                       ``bandwidth_high``, ``peaking``)
``fitted_alpha``, ``fitted_rho``       Fitted gains
``fit_residual``                       RMS residual over the largest phase error (row
                                       ``model_fit``)
``sag_bandwidth_mhz``,                 The same at 95 % supply with the nominal
``sag_peaking_db``                     calibration, a printed case that no row judges
                                       (tt only)
``sag_tdc_step_ps``                    TDC step fitted at 95 % supply (tt only)
``model_cpu_s``, ``drift_cpu_s``,      ngspice CPU time of the cold start, of the
``model_cpu_s_per_us``                 drifted run, and of the cold start a simulated
                                       microsecond
``bench_cpu_s``, ``bench_wall_s``      CPU time of the script and of every ngspice
                                       process it waited for, and wall time
=====================================  ==============================================

The planted fault ``model_fine_ruler_typo`` reruns this bench and must fail
``bandwidth_high`` (planted faults note, Section 1).

7 Results
---------

The rows of the bench (``lock_time``, ``bandwidth_low``,
``bandwidth_high``, ``peaking`` and ``model_fit``) are given in the results
table of the README (Section 1), from the clean-clone CI run that it names.
The results below are not in that table.

7.1 Reruns with the fitted TDC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench's reruns were run again in a scratch script calling
``rerun_agreement`` of ``model/loop.py`` (not kept), on the transistor run
of a tt loop bench of commit 3370390, with that run's fits and the TDC and
counter delays of Section 3.1. The shift is the phase by which the rerun's
DCO must start later than the transistor DCO for the two first tracking
errors to agree, so it is the model's offset against the cells in the loop.
The figures are listed below. The three reruns took 8.3 s of CPU.

==================================  ============================  ===========================  =================
Behavioural TDC and counter         ``rerun_start_shift_cycles``  ``agreement_dco_phase_pct``  ``agreement_pct``
==================================  ============================  ===========================  =================
Sampling at fref, typed delays      0.158                         16.2                         2.66
(the bench's own figures)
Fitted                              0.000                         1.94                         1.94
==================================  ============================  ===========================  =================

7.2 Drifted supply
~~~~~~~~~~~~~~~~~~

A 5 % supply sag at an integer FCW, where the period trim can't run, was
estimated to take the bandwidth near 2.5 MHz, since the TDC step grows about
12 % while T_V stays as calibrated. At tt on commit 9db124e, before the TDC's
chains were coupled, the case read ``sag_bandwidth_mhz`` 2.493 with a sagged
TDC step of 48.51 ps. It has not been recorded since.

7.3 Run time
~~~~~~~~~~~~

The behavioural deck bounds the step only just before each DCO crossing,
keeps event history for the logic's outputs alone, leaves the bias and the
output buffer out and models the reference buffer by its fitted delay and
edge. On the first microsecond of the tt settling deck (fits of commit
5df3577) these changes took the CPU from 118 s to 7.0 s (scratch runs, not
kept). The 26 kit inverters of the bank drivers took about three quarters of
a behavioural run's CPU (runs of the first cut, commit 2a194bd, logs not
kept), so the behavioural decks run without them.

The bench runs its independent fits side by side, at most three ngspice
processes at once, predicts the sagged band from one run and runs the
drifted case at tt alone. On commit 44f6467 it took 397, 277 and 286 s of
CPU at tt, slow and fast (TDC note, Section 7.2). With the package and the
linear decoupling elements of the behavioural decks (closed-loop bench note,
Section 1.8) it took 509, 324 and 347 s in the clean-clone CI run of commit
5275ffd, while two long transistor runs shared the machine. A shorter deck
for any fit would move a fitted value. The cold start's 17 us leave about 3 us over the response
window after the slowest lock seen, that of the row ``lock_time`` and of the
retired fine bit 3 fault at tt (9.554 us, commit 9db124e).

8 Open items
------------

The items of ``signoff/pending`` that concern the model are listed below
with what is known.

- ``tdc_model_offset``. The behavioural TDC samples at the fitted instant,
  good to about half a step (Section 3.1), and the reruns of Section 7.1
  read no offset against the cells. The retimer's own decision instant is
  not fitted, and the fitted values of Section 3.1 predate the coupled TDC
  chains.
- ``swap_dco_tdc``. The loop was not run with the transistor DCO alone. Three
  tries with the first-cut cells (commits 2a194bd and b887e3c, logs not
  kept) failed, because each preset came from a separate run of the DCO,
  and in the loop the DCO ran 30 to 85 MHz away from it, beyond the fine
  bank's reach, so the filter railed. The loop with the transistor TDC
  alone was not run, since its 780 transistors would take over an hour of
  CPU for 1 us. The transistor run of the loop bench has every block at
  once.

9 Failures and fixes
--------------------

The failures met while building the model are listed below with their
cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Failure
     - Cause and fix
   * - OpenVAF rejected the DCO
     - The parameter ``vdd`` and a port ``vdd`` share one name space. The
       supply port is named ``vdda``, the net it connects to.
   * - The phase node floated in the operating point
     - ``ddt`` gives no DC path. The frequency source is off and the node
       tied to ground while ``$abstime`` is 0.
   * - 2 of 400 TDC taps were wrong in the first block check
     - The bridge saw the fref edge at the next time point, 20 ps late.
       ``edge_guard`` bounds the step on fref.
   * - Input bits above 31 were lost in ``d_cosim``, and the Verilator
       context was freed after setup
     - The ngspice shim shifts a 32-bit int and holds the context in a
       ``unique_ptr`` local to ``Cosim_setup``. A private copy of the shim
       fixes both.
   * - Shadow registers were not reset in the model
     - No falling edge of ``rst_n`` reaches the model at time 0. The decks
       pulse ``rst_n`` after the operating point, and the host writes all
       nine registers before the first load.
   * - Verilator stopped on a comment
     - A comment starting with the word Verilator is read as a pragma. The
       comment was reworded.
   * - ngspice loaded the wrong kit
     - ``PDK`` was set to another kit in the environment. ``run`` sets
       ``PDK=ihp-sg13g2`` and stops when ``PDK_ROOT`` is not set.
   * - A DCO bound that aimed each step just past the next crossing stalled
       the run at 2.53 ns, with steps near 1e-22 s
     - ngspice applies ``$bound_step`` to the step that reached the point,
       so a bound that shrinks towards the crossing rejects steps without
       end. A fixed bound over the last 1/40 of a period (commit 5289b40).
   * - The settling run took 884 s of CPU at tt, about 188 s a simulated
       microsecond (clean-clone CI run of commit 3a2607e)
     - A profile put 73 % of the CPU in the PSP model of the 44 transistors
       of the bias and the two buffers, evaluated at every time point, and
       the DCO's 2.5 ps bound held over 114 ps about each crossing. The
       deck changes of Section 7.3 (commits 5289b40 and d0f6fec).
   * - The fit of one DCO point took 49 s
     - The counter's 200 devices switched at the DCO rate as a tap load.
       Kit inverters with the input capacitance of the counter and TDC stand
       in for them, which moved the frequency by 0.16 %.
   * - The drifted case stopped at its preset
     - At 95 % supply the tt DCO ran 7.7 % slow, so the lock code at the
       nominal band was 255. The preset band is moved by the band step's
       prediction and its fine curve fitted there.
   * - The sampling instant fitted on the cell's taps left one q bit wrong
       at tt at every instant, and with one insertion delay the behavioural
       TDC missed one bit at each reference edge
     - Sampler 0 resolved slowly as the edge passed tap 0, the taps lie up
       to 11 ps off the chain's straight line near a reference edge, and
       rising and falling ckv reach tap 0 11 ps apart. The instant is fitted
       on the straight line with a quarter-step guard and an insertion for
       each ckv edge (commit 4f60b6f).
   * - The slow TDC fit stopped, since a reference edge came before the
       first ckv edge reached the far taps
     - The line holds each tap at its starting level until the first edge
       reaches it.
   * - The fit stopped on the faulted DCO's period, and on the coupled chain
       at the slow corner's sagged supply
     - The cell's DNL moves a few code boundaries up to half a step off the
       line, and the coupled chain and its insertion take about 3.5 ns at
       slow. Up to two bits near a boundary may read wrong (commits c7e0cc0
       and 87e3d00), and the run lasts 14 ns with a window of up to two
       steps (commit bac95ba).
   * - The counter run took 38 s of CPU at tt
     - 28 ns at steps of at most 10 ps, six ckr edges. Four ckr edges from
       1.5 ns at steps of at most 20 ps took 21.6 s, and the delays moved by
       1.5 and 0.8 ps.
   * - The fitted sampling instant moved ``bandwidth_mhz`` to 1.49 MHz at
       tt and 2.68 MHz at fast, both misses (model bench, commit 7d58f9e)
     - The logic took the edge order from the TDC and the count from the
       retimer, which disagree by one ckv edge for fref within 0.146 cycle
       (tt) before a ckv fall, and the frequency meter summed the raw count,
       so the gain estimate read 9 to 18 % of K_DCO off. The meter sums the
       phase detector's repaired step (commit 52f9eb7), and scratch cold
       starts read 1.841 and 1.753 MHz.
   * - The model bench took 699 to 819 s of CPU and 11 to 13 minutes a
       corner (clean-clone CI run of commit bac95ba)
     - The sagged fits ran at two bands, every fit ran after the one before,
       and the drifted case ran at every corner. One run predicts the sagged
       band, independent runs go side by side, and the drifted case runs at
       tt alone (commit b586afa).
   * - The loop bench stopped on its first band search run at slow
     - The search needed 11 rising edges in 20 ns, and the drawn DCO's band
       15 runs near 470 MHz at slow. It needs six (commit 1f89c00).
   * - The behavioural retimer had two flops after the cell gained a third
     - Three flops on consecutive ckv falls (commit 6496ede). The model and
       loop benches at tt on commit 314fa5a ran with no count error in the
       transistor run.
