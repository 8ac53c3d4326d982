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
     - ``step`` (45 ps), ``clk_to_q`` (500 ps)
     - 41 ``d_inverter`` of delay ``step`` from ckv. Flop k (``d_dff``)
       samples tap k on the rising edge of fref.
   * - ``counter_behavioural``
     - ``clk_to_q`` (60 ps), ``sample_to_q`` (80 ps)
     - 5-bit synchronous count of ``d_tff`` on the ckv rising edge, and a
       2-bit count of carries out of bit 4 (falls of bit 4) that stops at 3
       and is cleared 1 ps after each ckr rise. Sample register of
       ``d_dff`` on the ckr rising edge for both.
   * - ``retimer_behavioural``
     - ``clk_to_q`` (80 ps)
     - Two ``d_dff`` on consecutive ckv falling edges, fref into the first,
       ckr out of the second
   * - ``ref_buffer_behavioural``
     - ``delay`` (60 ps), ``edge`` (30 ps)
     - ``d_buffer`` between the bridges, set so that the output crosses
       vdd/2 ``delay`` after the input and rises 20 to 80 % in ``edge``

In the transistor TDC, sense amplifier k compares tap k with tap k+1. Away
from an edge the two taps are complementary, so the behavioural flop k
samples tap k alone and its q follows the polarity of the cell. A scratch
run drove the three blocks from the DCO model at 903.3 MHz with a 45 ps
step. Over 10 reference edges the ckv level recovered as q[k] XOR (k even)
matched the delayed ckv at all 400 taps, ckr rose 108 ps after the second
ckv falling edge after fref, and ``cnt`` equalled the number of ckv rising
edges before the ckr edge, modulo 32, every time.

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
``tdc_step``, ``reference_delay``, ``reference_edge``, and optionally
``tdc_clk_to_q``, ``counter_clk_to_q``, ``counter_sample_to_q`` and
``retimer_clk_to_q``, all in SI units. ``preset`` holds ``band``, ``fine``,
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
less the curve's quadratic term. It fits the band's fine curve, TDC step,
retimer and reference buffer again at 95 % of the corner's supply, and then
runs two behavioural loops side by side.

1. Cold start. The logic is built with ``RELEASE_CYCLES`` = 64, mode 0 is
   written before the release ends, and ``rst_n`` is pulsed at the start
   with the bias taken as on. The sequencer runs band search, gain estimate
   and tracking on its own. ``lock_us`` is the first rise of ``lock`` less
   the middle of the ``rst_n`` rise (0.45 ns). The host writes FCW 18.06
   20 ckr cycles after lock, and the run ends at 17 us.
2. Drifted supply. The blocks are those fitted at 95 % supply, and the
   logic starts in preset mode with the period and K_DCO calibrated at the
   corner's own supply. The sag slows the DCO by about 7.7 % at tt, so the
   preset band is the one that the band step predicts, with its own lock
   code, as the logic's band hand-over would leave it. The FCW steps to
   18.06 after 293 cycles.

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
     - Reset release to lock, band search included (row ``lock_time``)
   * - ``bandwidth_mhz``, ``peaking_db``
     - -3 dB frequency and peaking of the fitted closed-loop transfer
       after the cold start's own gain calibration (rows
       ``bandwidth_low``, ``bandwidth_high``, ``peaking``)
   * - ``fitted_alpha``, ``fitted_rho``, ``fit_residual``
     - Fitted gains, and rms residual over the largest phase error
   * - ``sag_bandwidth_mhz``, ``sag_peaking_db``
     - The same at 95 % supply with the nominal calibration, a printed
       case that no row judges
   * - ``sag_tdc_step_ps``
     - TDC step fitted at 95 % supply
   * - ``model_cpu_s_per_us``, ``bench_cpu_s``
     - CPU time of the cold start a simulated microsecond, and of the
       whole bench

The figures of ``signoff sim signoff/kitdcsynth.toml model`` are listed
below. The tt column is commit 4287c8f and the slow column commit 578c2d8,
whose model files are the same, with the logic and TDC of ``main`` merged.
The fast column ran the model source of commit bab61f1 with the logic and
TDC before that merge, in a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - ``lock_us``
     - 8.85
     - 8.73
     - 8.69
   * - ``bandwidth_mhz``
     - 1.82
     - 1.83
     - 1.77
   * - ``peaking_db``
     - 0.71
     - 0.79
     - 0.73
   * - ``fit_residual``
     - 0.020
     - 0.025
     - 0.021
   * - ``sag_bandwidth_mhz``
     - 2.41
     - 2.37
     - 2.30
   * - ``sag_tdc_step_ps``
     - 48.9
     - 69.4
     - 38.0
   * - ``model_cpu_s_per_us``
     - 7.1
     - 7.3
     - 6.9
   * - ``bench_cpu_s``
     - 473
     - 601
     - 539

The drifted case reads 2.30 to 2.41 MHz. A 5 % supply sag at an integer FCW,
where the period trim can't run, was estimated to take the bandwidth near
2.5 MHz, since the TDC step grows about 12 % while T_V stays as calibrated. It is a printed case that no
row judges.

8.1 Planted fault
~~~~~~~~~~~~~~~~~

The fault ``model_fine_bit3_width`` of ``signoff/kitdcsynth.toml`` applies
``tests/faults/model_fine_bit3_width.patch`` to a copy. The fine varactor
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
