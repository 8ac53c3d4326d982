.. ============================================================================
.. model.rst      Behavioural loop model and logic cosimulation
.. ============================================================================

Behavioural loop model
======================

1 Design
--------

The behavioural loop runs the whole PLL in ngspice with the DCO, the TDC, the
counter and the retimer replaced by models fitted at one corner. The DCO is a
Verilog-A model compiled by OpenVAF, the TDC, counter and retimer are XSPICE
gates and flops, and the logic in ``rtl/`` runs inside the deck through
``d_cosim`` as a Verilator library. The reference buffer is an XSPICE
buffer with the delay and edge fitted from the cell. The bias is left out,
because the behavioural DCO reads no ``vbp`` and its fits ran with the bias
on, and the output buffer is left out with its input capacitance kept on
``ckv``, where the bench reads the output phase. Each behavioural block has
the ports of its transistor cell, so the deck can swap the blocks one at a
time, and a deck with the transistor DCO keeps the transistor reference
buffer, bias and output buffer.

The files are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Content
   * - ``model/dco.va``
     - Modules ``dco_behavioural`` and ``edge_guard``
   * - ``model/behavioural.spice``
     - Subcircuits ``tdc_behavioural``, ``counter_behavioural``,
       ``retimer_behavioural``, ``ref_buffer_behavioural``
   * - ``model/pll_cosim.sv``
     - Cosimulated top ``pll_cosim``: ``pll_logic`` and a register host
   * - ``model/cosim.py``
     - ``build(release_cycles, out_dir)``, the Verilator build
   * - ``model/behavioural_loop.py``
     - ``write_deck(...)`` and ``run(folder)``

The build commands are listed below. Both libraries are built from the same
sources, and ``RELEASE`` sets ``RELEASE_CYCLES`` of ``pll_logic``.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Command
     - Result
   * - ``openvaf model/dco.va -o build/dco.osdi``
     - DCO and edge guard
   * - ``python3 -m model.cosim --release 64 --out build``
     - ``build/pll_cosim_release64.so``, cold start
   * - ``python3 -m model.cosim --release 2 --out build``
     - ``build/pll_cosim_release2.so``, runs that start in preset

2 DCO model
-----------

The band and fine pins are read as bits through a tanh of width 30 mV about
vdd/2, so a pin in transit gives a fractional code. The frequency is

.. math::

   f = \left(f_c + \sum_{k=0}^{7} w_k (d_k - c_k) + k_2 (n - 128)^2\right)
       (1 + r)^{b - b_c}

with band code *b*, fine code *n*, its bits *d_k*, and *c_k* the bits of
code 128. Each fine bit has its own step *w_k*, so that a bank whose bits
are out of weight reaches the loop. Without a bit fit, *w_k* is
``k_fine`` times 2^k and the law is the quadratic in *n*. The fine terms
scale with the band factor, so the steps hold exactly at ``band_center``
only.

The phase is integrated on an internal node as the drift from ``f_center``
(the node holds the phase minus ``f_center`` times time, in cycles), which
keeps the node small and its tolerance tight. In the operating point the
frequency source is off and the node is tied to ground, so every run starts
at zero phase. The output is a sine of the phase shaped by tanh into 0 to
V(vdda) through 100 ohm. The threshold of the tanh is cos(pi duty), which
gives the fitted duty cycle, and its slope is set from the frequency so
that the 10 to 90 % edges last ``t_edge``.

The parameters are listed below. The first six come from the fits.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Parameter
     - Default
     - Meaning
   * - ``f_center``
     - 900 MHz
     - Frequency at ``band_center`` and fine code 128
   * - ``band_center``
     - 16
     - Band of the fit
   * - ``fine_w0`` to ``fine_w7``
     - 0.28 MHz times 2^k
     - Frequency step of fine bit k from code 128
   * - ``k_fine2``
     - 0
     - Quadratic term, Hz per code squared
   * - ``band_ratio``
     - 0.04
     - Relative frequency step per band code
   * - ``duty``
     - 0.5
     - High fraction of ckv
   * - ``vdd``
     - 1.2 V
     - Supply for the pin thresholds
   * - ``t_edge``
     - 50 ps
     - 10 to 90 % edge of ckv
   * - ``edge_step``
     - 2.5 ps
     - Largest time step while ckv is in transit

An XSPICE bridge sees an analog edge only at an accepted time point, so it
can place an edge up to one time step late. The DCO therefore bounds the step
to ``edge_step`` (``$bound_step``) over the last 1/40 of a period before each
threshold crossing, found from the phase and the duty cycle, and elsewhere
to 1/50 of its present period, which cannot jump that window at any code.
The crossing is then seen within 2.5 ps, at about 9 time points per edge.
The module ``edge_guard`` bounds the step to 2.5 ps on any node while it
lies between 2 % and 98 % of vdd. It can act only from the first time point
inside that window, so it relies on the edge taking longer than one step to
reach vdd/2. The behavioural deck places one on ``fref`` and ``fref_b``,
and a deck with the transistor DCO on ``fref_b``, ``ckv_tdc`` and
``ckv_cnt``. The bridge error is at most 2.5 ps per edge, a tenth of the
fastest TDC step (26 ps).

3 XSPICE blocks
---------------

Each block has an ``adc_bridge`` on its inputs (threshold vdd/2) and a
``dac_bridge`` on its outputs (0 to vdd, 50 ps edges). The bridge levels
come from the deck parameter ``vdd``, which every deck must define. Every gate and bridge
has its delays given, 1 ps where the cell has no counterpart. The
subcircuits and their parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 32 44

   * - Subcircuit
     - Parameters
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
       2-bit count of carries out of bit 4 (falls of bit 4) that stops at 3
       and is cleared 1 ps after each ckr rise. Sample register of
       ``d_dff`` on the ckr rising edge for both.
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
delay of any gate.

In the transistor TDC, sense amplifier k compares tap k of the chain with
tap k of the complement chain, so the behavioural flop k samples tap k
alone and its q follows the polarity of the cell. A scratch
run drove the three blocks from the DCO model at 903.3 MHz with a 45 ps
step. Over 10 reference edges the ckv level recovered as q[k] XOR (k even)
matched the delayed ckv at all 400 taps, ckr rose 108 ps after the second
ckv falling edge after fref, and ``cnt`` equalled the number of ckv rising
edges before the ckr edge, modulo 32, every time. That run predates the
third retimer flop and was not repeated. The ``model`` and ``loop`` benches
at tt on commit 314fa5a ran the three-flop retimer, with no count error in
the transistor run.

3.1 Fitted delays
~~~~~~~~~~~~~~~~~

Every delay of the TDC and counter models is fitted at the run's corner by
``model/fit.py``, in two short transistor runs at the period of the fitted
DCO at fine code 128. Both runs clock the cell through two ``sg13g2_inv_4``
from a pulse with 80 ps edges, feed fref through 50 ohm and the reference
buffer cell, and load each output (q, cnt and wrap) with an ``sg13g2_inv_1``
and 10 fF, the capture flop of the logic and 50 um of route as in
``tdc_transfer``. The wire loads are those of ``cells/pll_analog.spice``.

The TDC run is the run that gives the step. It lasts 12 ns at steps of at
most 10 ps, with two reference edges (n + 1/2) clock periods apart, n being
the nearest whole number to 5 ns, so the second edge finds the chain half a
period on and nearly every q bit changes. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Fit key
     - Measurement
   * - ``step``
     - Delay from tap 0 to tap 40 at vdd/2 over 40, mean over the ckv
       edges between 4 ns and 3 ns before the end of the run
   * - ``tdc_insertion_rise``, ``tdc_insertion_fall``
     - Mean over the rising (falling) ckv edges of the time from ckv at
       the TDC's pin to the chain's straight line at tap 0, the line being
       each edge's tap crossings less k times its own step
   * - ``tdc_aperture``
     - Middle of the window of sampling instants after fref_b at which the
       straight line gives the q codes of both reference edges
   * - ``tdc_clk_to_q``
     - Median delay from the second fref_b rise to the crossings of vdd/2
       of the q bits that change at it

The sampling instant is found on the straight line of the behavioural TDC,
not on the cell's taps, so it takes in the line's error at the taps where
the edges stand and the samplers' kickback on the chain (up to 11 ps near a
reference edge at tt). At each candidate instant from -0.3 to 0.8 ns after
each reference edge, bit k of the line is tap k high, with tap 0 the
inverse of ckv, and a bit whose tap crosses within a quarter step of the
instant is let go either way. The instants that leave no other bit wrong
at either edge must form one window inside the span, else the fit stops.
The first edge is used for the codes only, because the samplers start
from an operating point in which a latch can sit at mid-supply (q39 at
0.57 V at tt). The fit stops when fewer than 10 bits change at the second
edge.

The counter run has ckr from the retimer cell on fref_b, with fref at
(n + 1/2) clock periods near 3 ns, and lasts until four ckr edges have
passed, at steps of at most 20 ps. Every sample after the first must pass
``measure.counter.counter_samples``, or the fit stops. The internal count
is read at the buffered outputs ``q0`` to ``q4`` of the count flops
(``xcnt.q0`` and so on), the nearest nodes to the flops' state. The
figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Fit key
     - Measurement
   * - ``counter_clk_to_q``
     - Median delay from each ckv rise to the crossings of ``q0`` to
       ``q4`` that follow it, after the first ckr edge
   * - ``counter_sample_to_q``
     - Median delay from each ckr rise after the first to the crossings of
       ``cnt0`` to ``cnt4`` that follow it

The fitted values of the model bench runs of commit 7d58f9e are listed
below with the ngspice CPU time of each run. The window is the spread of
sampling instants that fit the codes.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - TDC step
     - 43.46 ps
     - 61.44 ps
     - 30.90 ps
   * - Insertion, ckv rising, falling
     - 122.3, 133.5 ps
     - 175.0, 187.2 ps
     - 88.2, 95.0 ps
   * - Sampling instant (window)
     - 241.5 ps (24.0)
     - 330.7 ps (70.5)
     - 178.7 ps (3.5)
   * - TDC clock-to-output (bits)
     - 414.6 ps (37)
     - 593.5 ps (40)
     - 306.5 ps (40)
   * - Counter, ckv to count
     - 246.2 ps
     - 348.3 ps
     - 181.1 ps
   * - Counter, ckr to cnt
     - 232.1 ps
     - 334.3 ps
     - 191.6 ps
   * - TDC run CPU
     - 37.3 s
     - 58.3 s
     - 56.7 s
   * - Counter run CPU
     - 13.5 s
     - 29.7 s
     - 19.8 s

The TDC run took 51.5 s of CPU at tt in a scratch run on a loaded machine,
against 57.0 s for the deck before (one reference edge, no q loads), so the
second edge and the loads cost no more than the spread between runs. The
model bench runs both decks at the corner, and once more at 95 % supply at
tt.
At slow the two edges sampled the chain at nearly the same fraction of a
step, so the window is wider than a step. A scratch fit at fast with a
897 MHz clock and the bench's fit at 905 MHz read sampling instants 17.5 ps
apart, so the instant is good to about half a step.

As a check of the mapping, the behavioural TDC was run in a scratch deck
on the tt TDC run's own ckv and fref_b waveforms (PWL, 0.5 ps steps) with
the fitted values. It gave the cell's q codes at both reference edges, 80
bits of 80, and a median clock-to-output of 415.1 ps against the cell's
414.6 ps. With one insertion for both edges and the sampling instant
fitted on the cell's taps, it missed one bit at each edge.
``tests/test_model_fit.py`` runs the same check on ideal waveforms.

The loop bench's reruns were also run again, in a scratch script calling
``rerun_agreement`` of ``model/loop.py``, on the transistor run of a tt
loop bench run of commit 3370390, with that run's fits and the TDC and
counter delays of Section 3.1. The figures are listed below. The shift is
the phase by which the rerun's DCO must start later than the transistor
DCO for the two first tracking errors to agree, so it is the model's
offset against the cell in the loop. The first row repeats the bench's own
figures, which it read with the TDC sampling at fref.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Behavioural TDC and counter
     - ``rerun_start_shift_cycles``
     - ``agreement_dco_phase_pct``
     - ``agreement_pct``
   * - Sampling at fref, typed delays
     - 0.158
     - 16.2
     - 2.66
   * - Fitted
     - 0.000
     - 1.94
     - 1.94

The fit's shift of 0.146 cycle at tt against the model before accounts for
the 0.158 cycle found in the loop, and the behavioural loop started at the
transistor DCO's own phase now follows the transistor loop within 2 %. The
three reruns took 8.3 s of CPU.

4 Cosimulation
--------------

``d_cosim`` maps the ports of the Verilated header in header order, which
is not the source order, so ``pll_cosim`` has one input vector and one output
vector. Bit 0 of each ``d_cosim`` port list is the most significant bit of
its vector. The vectors are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Vector
     - Width
     - Fields, most significant first
   * - ``inputs``
     - 50
     - ``host_clk``, ``rst_n``, ``ckr``, ``wrap[1:0]``, ``cnt[4:0]``,
       ``q[39:0]``
   * - ``outputs``
     - 55
     - ``band[4:0]``, ``fine[7:0]``, ``lock``, ``error``,
       ``phase_error[16:0]``, ``inverse_period[19:0]``, ``state_code[2:0]``

The register host in ``pll_cosim`` is bench logic. It counts ckr cycles and
writes on ``host_clk``, the PLL's own output clock, so that the nine
register writes take about 10 ns. It reads thirteen words from ``host.mem``
in the run folder at time 0, so one library serves every corner and run.
The word order is given in the module. Word 12, when not zero, delays the
FCW step to that many ckr cycles after lock first rises, which the cold
start of the model bench uses.

The Verilated model starts with every flop at zero and sees no edge of
``rst_n`` at time 0, so the decks hold ``rst_n`` high through the operating
point and pulse it low from 0.2 to 0.4 ns. The asynchronous reset then
fires. In a preset run (mode word 1) the wrapper holds ``band`` and
``fine`` at the preset words from the reset until the sequencer first
reaches its settle or track state. The DCO then runs at its preset codes
from the start, and its free-running frequency there can be read before
tracking begins.

``cosim.build`` runs Verilator directly (``--no-timing``, ``-O1``, no
``-march``) on ``rtl/*.sv`` and ``model/pll_cosim.sv``. It uses a private copy
of the ngspice shim ``verilator_shim.cpp`` with the fixes of Section 10, and
stops with ``CosimError`` when Verilator, g++, the RTL or the shim is
missing or when the ports of the header differ from the two vectors.

5 Loop deck
-----------

``write_deck(folder, fit, preset, fcw_start, fcw_step, step_cycle, stop_ns,
transistor=set())`` writes ``loop.cir`` and ``host.mem``. ``fit`` holds the
DCO parameters of Section 2 (``f_center``, ``band_center``, ``k_fine``,
``k_fine2``, ``band_ratio``, ``duty``, and optionally ``fine_weights``),
``tdc_step``, ``tdc_insertion_rise``, ``tdc_insertion_fall``,
``tdc_aperture``, ``tdc_clk_to_q``, ``counter_clk_to_q``,
``counter_sample_to_q``, ``reference_delay``, ``reference_edge``, and
optionally ``retimer_clk_to_q``, all in SI units. A missing key stops the
deck writer, since no typed value stands in for a fitted delay. ``preset`` holds ``band``, ``fine``,
``high`` and ``low`` (TDC steps), ``kdco`` (Hz per fine code) and optionally
``phase_offset`` (0.25) and ``preset_phase`` (0.3), in cycles.
``transistor`` names the blocks taken from their cells (``dco``, ``tdc``,
``counter``, ``retimer``). The keyword arguments are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Argument
     - Default
     - Use
   * - ``release_cycles``
     - 2
     - Library ``build/pll_cosim_release<N>.so`` and host start cycle
   * - ``header``
     - kit, typical corner
     - File with models, ``.temp``, ``.param vdd`` and the kit standard
       cells (``$SIGNOFF_HEADER``)
   * - ``cells``
     - ``cells/<name>.spice``
     - Files holding the transistor blocks (``$SIGNOFF_NETLIST``)
   * - ``cosim_library``, ``osdi``
     - ``build/``
     - Paths of the built libraries
   * - ``edge_step``
     - 2.5 ps
     - Step bound of the DCO and the edge guards
   * - ``bank_drivers``
     - True
     - False joins the bridges to the bank pins through 1 ohm (behavioural
       DCO only)
   * - ``host_start``
     - ``release_cycles`` + 4
     - ckr cycle of the first register write. A transistor DCO needs the
       bias settled before the preset load.
   * - ``mode``
     - 1
     - Mode register: 1 preset, 0 the logic's own start-up
   * - ``step_after_lock``
     - 0
     - If not 0, the FCW step this many ckr cycles after lock

The deck follows the joins of ``cells/pll_analog.spice``: the same wire
loads, 50 pF of MIM on each supply, and each supply fed from ``{vdd}``
through 1 ohm and 1 nH. fref is a 50 MHz pulse with 100 ps edges through
50 ohm with its first edge at 2 ns. The enable pin rises at t = 0 through
50 ohm and drives both ``en`` of the bias and ``rst_n`` of the logic. Each
bank pin is driven by ``sg13g2_inv_1`` then ``sg13g2_inv_2`` from vdd, and
``clk_out`` is loaded with 1 pF. The time step is at most 1/50 of the
period at the highest frequency the run can reach (reset code, preset code,
start and step FCW), with trap integration and one thread.

``run(folder)`` copies the kit's ``.spiceinit`` beside the deck, runs
``ngspice -b`` in the folder and raises ``LoopError`` on a non-zero exit, on
any error line in the log, or on a missing result. It returns the paths
below with the CPU time (``cpu_s``) and wall time (``wall_s``) of the run.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - File
     - Content
   * - ``waves.txt``
     - ``v(clk_out)`` (``v(ckv)`` in the behavioural deck), ``v(fref_b)``,
       ``wrdata`` with one time column
   * - ``supplies.txt``
     - ``i(v_vdda)``, ``i(v_vdd)``, ``i(v_vddo)`` (negative when the
       supply delivers current)
   * - ``logic.vcd``
     - Every output bit of the logic (``d_band*``, ``d_fine*``, ``d_lock``,
       ``d_error``, ``d_pe16`` to ``d_pe0``), VCD in fs
   * - ``ngspice.log``
     - Log of the run

6 Results
---------

Every run below is at the typical corner (``mos_tt``, ``res_typ``,
``cap_typ``, 1.2 V, 25 C) on one ngspice thread, with ``rtl/`` built with
``RELEASE_CYCLES`` = 2 unless noted. The behavioural DCO is fitted as
``f_center`` 897 MHz at band 16, ``k_fine`` 0.28 MHz, ``band_ratio`` 0.04,
duty 0.5, with a 45 ps TDC step, which puts 900 MHz between fine codes 138
and 139. The preset is band 16, fine 139, high and low 12.35 steps each,
``kdco`` 0.28 MHz, ``phase_offset`` 0.25 and ``preset_phase`` 0.3, at FCW
18.0. The step to 18.06 is written at ckr cycle 50 (40 in the swap runs).
Where a cell of ``cells/`` did not yet exist, a kit inverter chain stood in
for it (``sg13g2_inv_1`` and ``inv_2`` for the reference buffer, one
``inv_1`` for the bias, ``inv_2`` and ``inv_16`` for the output buffer).

The runs are listed below with their length in simulated time and their CPU
time.

.. list-table::
   :header-rows: 1
   :widths: 10 42 12 12 12 12

   * - Run
     - Blocks
     - Logic
     - Bank drivers
     - Simulated
     - CPU
   * - B1
     - Behavioural, stand-in buffers and bias
     - Stand-in
     - Yes
     - 1.7 us
     - 383 s
   * - R1
     - Behavioural, stand-in buffers and bias
     - ``rtl/``
     - Yes
     - 1.7 us
     - 419 s
   * - R2
     - Behavioural, stand-in buffers and bias
     - ``rtl/``
     - No
     - 1.7 us
     - 97 s
   * - R3
     - Behavioural, cells of the buffers and bias
     - ``rtl/``
     - No
     - 3.2 us
     - 757 s
   * - S0
     - Behavioural, cells of the buffers and bias
     - ``rtl/``
     - No
     - 1.3 us
     - 254 s
   * - S1
     - Transistor retimer, stand-in output buffer
     - ``rtl/``
     - No
     - 1.3 us
     - 408 s
   * - S2
     - Transistor counter, stand-in output buffer
     - ``rtl/``
     - No
     - 1.3 us
     - 1637 s
   * - F1
     - Behavioural, cells of the buffers and bias
     - ``rtl/``
     - Yes
     - 1.3 us
     - 629 s
   * - S3
     - Transistor DCO, cells of the buffers and bias
     - ``rtl/``
     - Yes
     - 1.3 us
     - 1311 s
   * - S4
     - Transistor DCO, cells of the buffers and bias
     - ``rtl/``
     - Yes
     - 1.6 us
     - 1415 s
   * - S5
     - Transistor DCO, cells of the buffers and bias
     - ``rtl/``
     - Yes
     - 1.6 us
     - 1305 s

B1 ran a scratch stand-in of ``pll_logic`` written to the same interface
before ``rtl/`` existed. F1 repeats S0 with the bank drivers, built from the
final state of the model files. The cells of ``cells/`` changed while these
runs were made, so runs of different times did not use identical cells. The 26 kit inverters of the bank drivers take about
three quarters of the CPU time of a behavioural run (R1 against R2), since
every PSP device is evaluated at every time point.

The loop figures are listed below. The phase error is the ``phase_error``
output of the logic, and the frequency comes from a straight-line fit of
the rising edges of ``clk_out`` over the window.

.. list-table::
   :header-rows: 1
   :widths: 10 20 30 40

   * - Run
     - Window
     - Phase error (cycle)
     - Frequency
   * - R1
     - 0.72 to 1.10 us
     - 0.226, constant
     - 900.080 MHz (+89 ppm), fine 139
   * - R1
     - 1.50 to 1.70 us
     - 0.513 to 0.588
     - 903.248 MHz, fine 150 and 151
   * - R3
     - 0.72 to 1.10 us
     - 0.186 to 0.226, mean 0.222
     - 900.069 MHz (+77 ppm), fine 138 and 139
   * - R3
     - 2.60 to 3.20 us
     - 0.374 falling to 0.305
     - 903.090 MHz (+99 ppm against 903.0), fine 149 and 150

The preset load gives the first tracking update at 0.55 cycle (0.25 plus
0.3), and the loop pulls it to within one TDC step (0.041 cycle) of 0.25 in
about 0.24 us. After the step to FCW 18.06 the phase error peaks at 0.59
cycle 0.25 us later and then decays with a time constant of about 1.2 us,
which matches the integral path of the filter (alpha/rho = 61 reference
cycles), so it is still 0.057 cycle above 0.25 at 3.1 us.

At integer FCW every sample reads the same TDC code while the phase moves
less than one step. In R1 the fine code stays at 139 (900.08 MHz) for the
whole window and the phase error holds at 0.226, so a window shorter than
the dither period of the fine code reads up to one fine step in error (311
ppm at 0.28 MHz). This is a property of the loop, not of the model, and
must be allowed for by any lock figure taken over a short window.

R2 and R1 differ only by the bank drivers. Their phase errors differ in 10
of 63 cycles, by one TDC step each time. F1 locks at 0.226 cycle with fine
code 139 like S0 and follows the step, and its phase error differs from S0
in 10 of 43 cycles, by one TDC step each time.

7 Transistor swaps
------------------

Each swap replaces one behavioural block by its cell and is compared with
S0 cycle by cycle from 0.45 us, where tracking has started. The outcomes are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Outcome
   * - Retimer (S1)
     - Locks and follows the step. Over 43 cycles the phase error differs
       from S0 in 6, by at most one TDC step (0.041 cycle, rms 0.012).
   * - Counter (S2)
     - Locks and follows the step. Over 43 cycles the phase error differs
       from S0 in 5, by at most one TDC step (rms 0.014). The run is four
       times slower than S1 because the TSPC counter switches at the DCO
       rate.
   * - DCO (S3 to S5)
     - Fails in S3, S4 and S5. Each preset came from a separate run of the
       cell with its bias, and in the loop the DCO ran away from it by more
       than the fine bank can reach, so the filter railed at code 0 or 255
       and the phase error slipped. The table below gives the numbers. The
       DCO and bias cells were changed during this work, and band 16 with
       fine code 128 ran at 764.4 MHz in S3 and S4 but at 719.4 MHz in S5.
       S3 also took its preset from a 40 ns run, before the bias had
       settled. The fix is to fit the DCO in the loop's own netlist, after
       the bias and each band change have settled, and to load the preset
       only after the bias has settled (``host_start``). The DCO swap is
       open.
   * - TDC
     - Not run. The cell holds about 780 transistors in its delay stages
       and 40 sense amplifiers, 15 times the 52 of the bank drivers, so a
       run of 1 us would take well over an hour of CPU.

The presets of the DCO swaps and the frequencies the DCO gave in the loop
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 22 24

   * - Run
     - Preset (band, fine)
     - Expected
     - In the loop
     - At the rail
   * - S3
     - 22, 207
     - 900 MHz
     - 984.5 MHz
     - 944.2 MHz at fine 0
   * - S4
     - 21, 114
     - 900 MHz
     - 930.5 MHz
     - 905.1 MHz at fine 0
   * - S5
     - 20, 153
     - 900 MHz
     - 831.6 MHz
     - 856 MHz at fine 255

8 Model bench
-------------

The ``model`` bench of ``signoff/kitdcsynth.toml`` runs
``python3 -m model.loop model`` once for each corner. It fits the blocks as
the loop bench does (``doc/notes/loop.rst``), and also runs each fine bit
alone from code 128 (code 0 for the MSB), which gives the eight bit steps
less the curve's quadratic term. At tt it also fits the blocks at 95 % of
the supply for the drifted case below. The runs of a fit that do not depend
on each other go side by side, at most three ngspice processes at once
(Section 9.1).

1. Cold start. The logic is built with ``RELEASE_CYCLES`` = 64, mode 0 is
   written before the release ends, and ``rst_n`` is pulsed at the start
   with the bias taken as on. The sequencer runs band search, gain estimate
   and tracking on its own. ``lock_us`` is the first rise of ``lock`` less
   the middle of the ``rst_n`` rise (0.45 ns). The host writes FCW 18.06
   20 ckr cycles after lock, and the run ends at 17 us. ``lock_us`` is
   printed only when lock then holds to the end of the run, which must lie
   at least 5 us past the first rise (``measure/lock_hold.py``). The only
   fall allowed is the one that the FCW write causes by design, within 10
   reference cycles of the write, and lock must rise again within 200
   cycles, sooner than a return through band search and gain estimate
   could. A loop with a wrong-sign integral asserts lock as early as a
   healthy one and then loses it, so a lock time alone does not tell them
   apart. At commit 6a6f900 the tt run printed ``lock_us`` 8.794, and a
   copy with that slip printed none (PLL logic, Section 5.5).
2. Drifted supply, at tt only. The blocks are those fitted at 95 % supply,
   and the logic starts in preset mode with the period and K_DCO
   calibrated at the corner's own supply. The sag slows the DCO by about
   7.7 % at tt, so the preset band is the one that the band step predicts,
   with its own lock code, as the logic's band hand-over would leave it.
   The prediction comes from one run of the fitted band at fine code 128
   and the sagged supply, and the fine curve, TDC and counter are then
   fitted once, at the predicted band. The FCW steps to 18.06 after 293
   cycles. The run starts beside the cold start, as soon as the nominal
   fit is done. At slow and fast the bench says in its log that the case
   runs at tt alone and prints no ``sag_`` figure.

In both runs the output phase less 18.0 times the reference phase is read
at each reference edge from 40 cycles before the host's step cycle to 200
after it, and ``measure.bandwidth.step_fit_search`` fits a type-II loop with
the logic's 1.5-cycle latency to it (``doc/notes/measure.rst``). The
figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``lock_us``
     - Reset release to lock, band search included, where lock then holds
       (row ``lock_time``)
   * - ``bandwidth_mhz``, ``peaking_db``
     - -3 dB frequency and peaking of the fitted closed-loop transfer
       after the cold start's own gain calibration (rows
       ``bandwidth_low``, ``bandwidth_high``, ``peaking``)
   * - ``fitted_alpha``, ``fitted_rho``, ``fit_residual``
     - Fitted gains, and rms residual over the largest phase error
   * - ``sag_bandwidth_mhz``, ``sag_peaking_db``
     - The same at 95 % supply with the nominal calibration, a printed
       case that no row judges (tt only)
   * - ``sag_tdc_step_ps``
     - TDC step fitted at 95 % supply (tt only)
   * - ``model_cpu_s_per_us``, ``bench_cpu_s``
     - CPU time of the cold start a simulated microsecond, and of the
       whole bench with every ngspice process in it
   * - ``bench_wall_s``
     - Wall time of the bench from the start of the script

The figures of ``signoff sim signoff/kitdcsynth.toml model`` with the
fitted delays of Section 3.1 are listed below, for commit 7d58f9e at each
corner.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - ``lock_us``
     - 8.65
     - 8.92
     - 8.91
   * - ``bandwidth_mhz``
     - 1.49 (missed)
     - 1.91
     - 2.68 (missed)
   * - ``peaking_db``
     - 0.98
     - 0.82
     - 0.79
   * - ``fit_residual``
     - 0.026
     - 0.023
     - 0.029
   * - ``sag_bandwidth_mhz``
     - 2.49
     - 2.33
     - 2.28
   * - ``sag_tdc_step_ps``
     - 48.5
     - 69.0
     - 34.2
   * - ``model_cpu_s_per_us``
     - 4.7
     - 7.7
     - 7.6
   * - ``bench_cpu_s``
     - 436
     - 741
     - 779

Before the delays were fitted, with the TDC sampling at the bridged fref
edge and the typed delays, the bench read 8.85 us, 1.82 MHz, 0.71 dB and a
residual of 0.020 at tt (commit 4287c8f), 1.83 MHz at slow (commit 578c2d8)
and 1.77 MHz at fast (scratch copy of commit bab61f1). The drifted case
reads 2.28 to 2.49 MHz. A 5 % supply sag at an integer FCW, where the
period trim can't run, was estimated to take the bandwidth near 2.5 MHz,
since the TDC step grows about 12 % while T_V stays as calibrated. It is a
printed case that no row judges.

8.2 Bandwidth with the fitted sampling instant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the fitted sampling instant the cold start's bandwidth moved from
1.82 to 1.49 MHz at tt and to 2.68 MHz at fast, so ``bandwidth_low`` misses
at tt and ``bandwidth_high`` at fast, while slow moved from 1.83 to
1.91 MHz. The drifted case, which starts from the preset K_DCO, moved by
3 % or less at each corner. Scratch reruns of the tt cold start alone, on
the fits of the tt bench run, are listed below. Each rerun took 104
to 160 s of ngspice CPU.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - TDC of the rerun
     - Bandwidth
     - Peaking
     - Residual
   * - Fitted (the bench run)
     - 1.487 MHz
     - 0.98 dB
     - 0.026
   * - Sampling at fref, insertion of one step, fitted clock-to-output
       and counter delays
     - 1.815 MHz
     - 0.80 dB
     - 0.033
   * - Fitted, one insertion of 127.9 ps for both ckv edges
     - 1.486 MHz
     - 0.99 dB
     - 0.028
   * - Fitted, ``phase_offset`` 0.396 in place of 0.25
     - 1.467 MHz
     - 0.87 dB
     - 0.027

The same reruns at fast, on the fits of the fast bench run, are listed
below. The typed delays of the third row are those the model had before
(TDC clock-to-output 500 ps, counter 60 and 80 ps, the retimer's delay
taken from vdd/2 to the bridge's event), with sampling at fref.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - TDC and counter of the rerun
     - Bandwidth
     - Peaking
     - Residual
   * - Fitted (the bench run)
     - 2.682 MHz
     - 0.79 dB
     - 0.029
   * - Sampling at fref, insertion of one step, fitted clock-to-output
       and counter delays
     - 1.430 MHz
     - 0.93 dB
     - 0.020
   * - Sampling at fref, typed delays
     - 1.758 MHz
     - 0.68 dB
     - 0.025

At fast the fitted delays alone, with sampling at fref, move the bandwidth
from 1.76 to 1.43 MHz, and the sampling instant then takes it to 2.68 MHz.
At tt the shift of the sampling instant alone moves it, and a lock point
moved by the same shift does not bring it back. The output delays that
changed at fast (up to 200 ps on q and cnt, 27 ps on ckr) lie well inside
the half reference period before the logic reads them, so the cold start's
gain estimate, which the preset runs skip, is the likely seat of the
change. Preset runs at the corner's own supply with the fitted delays,
K_DCO from the fits and the FCW step after 293 cycles, as in the drifted
case, fitted alpha at 0.155 (tt) and 0.148 (fast) against 0.149 in
``loop_filter.sv``, with bandwidths of 2.12 and 1.97 MHz and residuals
under 0.008. The cold starts fitted 0.119 and 0.180, which puts their
K_DCO estimates about 25 % high at tt and 17 % low at fast. The cause
within the estimate is not traced, and the estimate was not read out.

One path was found in the RTL for the sampling instant. The logic takes
the edge order at fref (``falling_newer``) from the TDC code, and the
count from the retimer, which decides on the ckv fall after fref_b. The
cell samples the chain 0.146 cycle (tt) later, in ckv phase, than the
model did before, so for fref within that fraction before a ckv fall the
two disagree by one ckv edge. ``phase_detector.sv`` repairs such a count,
but ``frequency_meter.sv`` sums its increments as they come, and a window
of the gain estimate that starts or ends inside the disagreement reads
one cycle more or less. Over the 16 or 32 samples of a window, with the
two codes 64 apart, one cycle is 9 to 18 % of K_DCO. The retimer's own
decision instant, which sets the width of the disagreement, is not
fitted. The transistor TDC has the fitted offset, so the model's figures
stood for the design until the logic accounted for it.

The frequency meter now sums, in the windows of the gain estimate, the
advance that the phase detector's repaired step gives (FCW less the step),
in place of its own count increments. Near the target the step stays well
within half a cycle, so the repair is unambiguous, and a repaired count
moves the phase by a whole cycle for every later sample alike, which leaves
the window's sum unchanged. The band search keeps the count increments,
since it meets steps of many cycles and needs the wrap count. With that
change, scratch cold starts on the fits of the tt and fast bench runs
listed above gave the figures below (160 and 158 s of ngspice CPU, logic of
commit 52f9eb7). The logic bench gave the same three listed misses with the
change (``tb/run_benches.py``, 67 s).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - Corner
     - Bandwidth
     - Peaking
     - Residual
     - Alpha
   * - tt
     - 1.841 MHz
     - 0.72 dB
     - 0.019
     - 0.142
   * - fast
     - 1.753 MHz
     - 0.69 dB
     - 0.024
     - 0.138

8.1 Planted fault
~~~~~~~~~~~~~~~~~

The fault ``model_fine_ruler_typo`` of ``signoff/kitdcsynth.toml`` takes
the place of the one below since the DCO is drawn. Its patch swaps the
finger counts of fine bits 3 and 4 in the layout script and in the
schematic, and at the fast corner it moved ``bandwidth_mhz`` from 1.755 to
3.77 MHz, over the 2.4 MHz limit (scratch copy of commit 8106a3a; planted
faults note, Section 1). The retired fault ``model_fine_bit3_width``
applied ``tests/faults/model_fine_bit3_width.patch`` (since removed) to a
copy of the schematic alone. The fine varactor
of bit 3 is drawn with the width and fingers of bit 4, as a copied line
that was not resized, so bit 3 steps the DCO by about 16 LSB in place of 8.
The bit fit reads the step (4.23 MHz against 2.17 MHz at tt), and the
model's bank then steps by -7 LSB at every carry into bit 4 and by +5 LSB
at every carry into bit 3. The gain estimate's codes 32 either side of the
lock code share bit 3, so the calibration does not see the slip, and the
loop's gain after the FCW step depends on the codes it crosses. The figures
of ``signoff sim`` in a patched copy of the source of commit bab61f1 and of
the clean source are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt clean
     - tt fault
     - slow clean
     - slow fault
   * - ``bandwidth_mhz``
     - 1.90
     - 1.61
     - 1.89
     - 2.20
   * - ``peaking_db``
     - 0.76
     - 0.20
     - 0.86
     - 0.50
   * - ``fitted_rho``
     - 0.00232
     - 0.00050
     - 0.00258
     - 0.00181
   * - ``fit_residual``
     - 0.014
     - 0.077
     - 0.032
     - 0.068
   * - ``lock_us``
     - 8.83
     - 9.03
     - 8.63
     - 9.33

The bandwidth and peaking rows stay met with the fault, since the large FCW
step averages the gain over a dozen codes. The residual of the type-II fit
rises about fivefold at tt and twofold at slow, and the ``model_fit`` row
(at most 0.05) fails at both. The TDC's quantisation alone leaves 1.4 to
3.2 % in the clean runs. On commit 4287c8f, with the logic merged since,
the patched copy read 1.51 MHz, 0.20 dB and a residual of 0.070 at tt,
against 1.82 MHz, 0.71 dB and 0.020 clean, and missed both ``model_fit``
and ``bandwidth_low``. The fault's entry in ``signoff/kitdcsynth.toml``
names ``bandwidth_low``, a row of the specification, so that sign-off
reruns the model bench for it at every corner.

9 Run time
----------

The settling run of the loop bench took 884 s of CPU at tt in the CI run
of commit 3a2607e, about 188 s a simulated microsecond. The time was found
by running the first microsecond of the tt settling deck (fits of commit
5df3577, preset start) with one change at a time, with ngspice's
``rusage`` and ``perf``. The runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 48 12 16 16

   * - Run
     - Deck
     - CPU (s)
     - Time points
     - Iterations
   * - P0
     - As in commit 5df3577
     - 118
     - 130910
     - 366306
   * - P1
     - P0, event history kept for the logic outputs only (``esave``)
     - 94.5
     - 130910
     - 366306
   * - P2
     - P1 without the bias and the output buffer
     - 24.2
     - 127094
     - 272996
   * - P3
     - P1, DCO step bound only just before each crossing
     - 64.3
     - 78460
     - 245042
   * - P4
     - P3 without the bias
     - 31.6
     - 78477
     - 245048
   * - P5
     - P4 without the output buffer
     - 17.5
     - 75817
     - 173404
   * - P6
     - P5 with the fitted reference buffer, logic with start-up
     - 7.0
     - not read
     - not read

A ``perf`` profile of P0 put 58 % of the CPU time in the PSP model's
evaluation and 15 % more in the maths library under it, 18 % in ngspice
itself, 2.4 % in the OpenMP runtime, 0.5 % in the XSPICE digital models,
0.2 % in the DCO model and 0.1 % in the Verilated logic. With the TDC
chain's input tied low over 0.5 us the run took the same time points
(64516 against 64557), so the XSPICE events add no analog time points. The
written vectors are two voltages and three currents. The time went into the
36 transistors of the bias and the reference buffer and the 8 of the output
buffer, evaluated at every time point, and into the DCO's step bound of
2.5 ps over 114 ps around each crossing, about 140 time points a period.

The behavioural deck now bounds the step only over the last 1/40 of a
period before each crossing (about 85 time points a period), keeps event
history for the logic outputs alone, leaves the bias out, reads the output
at ``ckv`` in place of the output buffer, and models the reference buffer
by its fitted delay and edge. The runs after the change are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 22 16 16 16

   * - Run
     - Commit
     - Simulated
     - CPU
     - CPU a us
   * - Settling run, tt (transistor reference buffer)
     - 5289b40
     - 7.4 us
     - 149 s
     - 20.1 s
   * - Cold start of the model bench, tt
     - d0f6fec source
     - 17 us
     - 115 s
     - 6.7 s
   * - Drifted run of the model bench, tt
     - d0f6fec source
     - 6.5 us
     - 44 s
     - 6.8 s
   * - Settling run of the loop bench, tt
     - bab61f1
     - 11.0 us
     - 85 s
     - 7.7 s

9.1 Bench CPU and wall time
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone CI run of commit bac95ba the model bench took 769, 699
and 819 s of CPU at tt, slow and fast, and 11 to 13 minutes of wall time
each. Its fits ran one after the other. The sagged fine curve, TDC and
counter ran at the fitted band, and then again at the band that the band
step predicted from them (two bands over at tt and fast, one at slow). The
drifted case ran at every corner. The bench now differs in four ways.

1. One run at fine code 128 of the fitted band, at the sagged supply and
   from the sagged running level, predicts the sagged band, so that the
   sagged fine curve, TDC and counter run once. Where the prediction is the
   fitted band, that run is the curve's own run at code 128.
2. The runs of a fit that do not depend on each other go side by side.
   The three fine codes start together, the TDC and counter runs follow as
   soon as the period at code 128 is known, and the bit runs take the
   slots that are left. The drifted case's fits and run go beside the cold
   start. A semaphore in ``model/spice.py`` holds every bench to three
   ngspice processes at once, and each process runs one thread. The band
   search stays in sequence, since each run starts the ring's supply at the
   running level of the run before it. ``bench_cpu_s`` still sums the CPU of
   the script and of every ngspice process that it waited for, and the log
   gives both parts.
3. The drifted case, a printed case of finding B8 that no row judges, runs
   at tt alone.
4. A behavioural run's supply file, 120 MB for the cold start at tt, is no
   longer parsed, which took 13.6 s of CPU. Only the loop bench's
   transistor run reads its supplies, for the power.

No deck was changed, so the same decks give the same figures. The 27 decks
that the tt runs of commits 1765bc9 and 9db124e share are equal, less the
paths of the folders. The two other decks of commit 1765bc9 were the
sagged codes 96 and 160 at the fitted band. The runs of ``signoff sim
signoff/kitdcsynth.toml model`` are listed below, on the same machine,
which carried 7 to 11 simulations on 8 cores, so the CPU of one deck varied
by up to 20 % between runs (the TDC run took 54.6 to 76.0 s at tt).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Figure
     - tt, 1765bc9
     - tt, b586afa
     - tt, 9db124e
     - slow, 4143e90
     - fast, 4143e90
   * - ``lock_us``
     - 8.654
     - 8.654
     - 8.654
     - 8.955
     - 8.954
   * - ``bandwidth_mhz``
     - 1.841
     - 1.841
     - 1.841
     - 1.916
     - 1.766
   * - ``peaking_db``
     - 0.7244
     - 0.7244
     - 0.7244
     - 0.8486
     - 0.6735
   * - ``fit_residual``
     - 0.01894
     - 0.01894
     - 0.01894
     - 0.0183
     - 0.02555
   * - ``sag_bandwidth_mhz``
     - 2.493
     - 2.493
     - 2.493
     - not run
     - not run
   * - ``sag_tdc_step_ps``
     - 48.51
     - 48.51
     - 48.51
     - not run
     - not run
   * - Cold start CPU (s)
     - 141
     - 137
     - 125
     - 126
     - 127
   * - Script CPU (s)
     - not logged
     - not logged
     - 24
     - 13
     - 17
   * - ``bench_cpu_s``
     - 805
     - 678
     - 562
     - 376
     - 417
   * - Wall time (s)
     - 800
     - 356
     - 280
     - 263
     - 291

At tt the bench stays above its aim of about 450 s, because the drifted
case keeps about 185 s there in the run of commit 9db124e (four DCO runs of
about 10 s, TDC 48 s, counter 22 s and the drifted run 71 s). A shorter deck
for any fit would move a fitted value. The cold start was not shortened
either, since its 17 us leave about 3 us over the response window at the
slowest lock seen (9.55 us, the planted fault at tt).

The planted fault of Section 8.1 was run the same way at tt in a patched
copy of commit 9db124e. It read ``lock_us`` 9.554, ``bandwidth_mhz``
1.571, ``peaking_db`` 0.1955 and ``fit_residual`` 0.07643, so
``bandwidth_low`` and ``model_fit`` missed, in 612 s of CPU and 308 s of
wall time. Slow and fast were not run with the fault.

10 Failures and fixes
---------------------

The failures met while building the model are listed below with their
cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - What broke
     - Cause
     - Fix
   * - OpenVAF rejected the DCO
     - The parameter ``vdd`` and a port ``vdd`` share one name space
     - The supply port is named ``vdda``, the net it connects to
   * - Phase node floated in the operating point
     - ``ddt`` gives no DC path
     - The frequency source is off and the node tied to ground while
       ``$abstime`` is 0
   * - 2 of 400 TDC taps wrong in the block check
     - The bridge saw the fref edge at the next time point, 20 ps late
     - ``edge_guard`` on fref bounds the step to 2.5 ps, after which all
       400 taps matched
   * - Input bits above 31 lost in ``d_cosim``
     - The ngspice shim shifts a 32-bit int (``1 << n``) for the 47-bit
       input vector
     - Private copy of the shim with 64-bit shifts
   * - Verilator context freed after setup
     - The shim holds the context in a ``unique_ptr`` local to
       ``Cosim_setup``
     - The private shim keeps the context for the life of the library
   * - Shadow registers not reset in the model
     - No falling edge of ``rst_n`` reaches the model at time 0
     - The host writes all nine registers before the first load
   * - Verilator stopped on a comment
     - A comment starting with the word Verilator is read as a pragma
     - Comment reworded
   * - ngspice loaded the wrong kit
     - ``PDK`` was set to another kit in the environment
     - ``run`` sets ``PDK=ihp-sg13g2`` for ngspice, and stops when
       ``PDK_ROOT`` is not set
   * - A DCO bound that aimed each step just past the next crossing stalled
       the run at 2.53 ns, with steps near 1e-22 s
     - ngspice applies ``$bound_step`` to the step that reached the point,
       so a bound that shrinks towards the crossing rejects steps without
       end
     - A fixed bound of 2.5 ps over the last 1/40 of a period before each
       crossing
   * - The drifted case stopped at its preset
     - At 95 % supply the tt DCO ran 7.7 % slow, so the lock code at the
       nominal band was 255
     - The preset band is moved by the band step's prediction (two bands
       at tt) and its fine curve fitted there
   * - The sampling instant fitted on the cell's taps left one q bit wrong
       at tt at every instant
     - Sampler 0 resolved slowly (q0 still at 0.17 V 0.7 ns after the
       edge), since the edge passed tap 0 as the samplers decided
     - A bit whose tap crosses within a quarter step of the instant is let
       go either way
   * - With that instant and one insertion delay, the behavioural TDC on
       the cell's own clocks missed one bit at each reference edge
     - Near a reference edge the taps lie up to 11 ps off the chain's
       straight line (sampler kickback), and rising and falling ckv reach
       tap 0 11 ps apart
     - The instant is fitted on the straight line, with an insertion delay
       for each ckv edge, after which all 80 bits matched
   * - The slow TDC fit stopped: a reference edge came before the first
       ckv edge reached the chain
     - At slow the first clock edge has not reached the far taps by the
       first reference edge at 3.3 ns
     - The line holds each tap at its starting level until the first edge
       reaches it
   * - The counter run took 38 s of CPU at tt
     - 28 ns at steps of at most 10 ps, six ckr edges
     - Four ckr edges, the first fref edge at 1.5 ns and steps of at most
       20 ps, 21.6 s; the delays moved by 1.5 and 0.8 ps
   * - The model bench took 699 to 819 s of CPU and 11 to 13 minutes of
       wall time a corner (clean-clone CI run of commit bac95ba)
     - The sagged fine curve, TDC and counter ran at two bands, every fit
       ran after the one before, and the drifted case ran at every corner
     - One run at fine 128 predicts the sagged band, independent runs go
       side by side, at most three at once, and the drifted case runs at
       tt alone (Section 9.1)
