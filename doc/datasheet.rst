.. ============================================================================
.. datasheet.rst      kitdcsynth datasheet
.. ============================================================================

kitdcsynth datasheet
====================

1 Design
--------

kitdcsynth is a fractional-N all-digital PLL on IHP SG13G2. It makes 720 to
960 MHz from a 50 MHz reference (FCW 14.4 to 19.2, unsigned 5.16) at 1.2 V
+-5 %, from -40 to 125 C. A three-stage inverter ring DCO, fed through a
lightly starved PMOS head source from a beta-multiplier bias, is tuned by a
5-bit MIM band bank and an 8-bit MOS fine bank. A pseudo-differential
inverter-chain TDC of 41 stages, sampled by 40 StrongARM flip-flops on the
reference edge, gives the positions of the DCO's rising and falling edges. A
5-bit TSPC counter counts DCO cycles, and a three-flop retimer makes the
logic's clock ckr. The logic forms the phase error in DCO cycles, normalised
to the DCO period that it measures from the spacing of the rising and falling
edges, and a proportional-integral filter sets the fine code.

The loop parameters are listed below.

=============================  ==============================================
Parameter                      Value
=============================  ==============================================
Reference                      50 MHz
Output                         720 to 960 MHz
Loop latency                   1.5 reference cycles
Proportional gain alpha        0.149, times fR / K_DCO
Integral gain rho              0.00245, times fR / K_DCO
Lock point                     phase error of a quarter cycle
Error at a still FCW fraction  readings next to the lock point count as
                               plus or minus half a TDC step
Fine code                      filter output with its fraction carried by
                               a first-order sigma-delta
Pull-in after a preset         16 updates on the proportional path alone
=============================  ==============================================

2 Changes from the 40 nm design
-------------------------------

The TDC carries the design of "Time-to-Digital Converter (TDC) for WiMAX
ADPLL in State-of-The-Art 40-nm CMOS" to 130 nm. Three things changed, and
the thesis figures in this section are context only. The inverter step is
coarser than the thesis's measured 10.8 to 12.6 ps (its Abstract), because a
130 nm inverter is slower, so 40 stages are needed to span half a DCO period
and TDC quantisation sets more of the in-band noise. The step at the slow
corner is given in the results table. A three-stage ring DCO replaces the LC oscillator, because
an on-chip clock needs no RF phase noise and a ring costs no inductor, at the
price of flicker noise that the loop must suppress. The rate is lower, 720 to
960 MHz from 50 MHz against the thesis's 4.25 GHz from 33.9 MHz, which suits
a clock generator and leaves the 130 nm logic a 20 ns cycle.

3 Analog blocks
---------------

Every block is one SPICE subcircuit in ``cells/``, sized from
the tables that ``sizing/tables.py`` builds from ngspice sweeps. The blocks
are listed below.

==============  ====================================================  ===========================
Block           Ports                                                 Function
==============  ====================================================  ===========================
ref_buffer      in out vdd vss                                        Inverter pair with hysteresis
bias            en vbp vdda vss                                       Beta multiplier on rppd
dco             vbp band[4:0] fine[7:0] ckv_tdc ckv_cnt ckv_out       Ring, band and fine banks,
                vdda vss                                              three buffered taps
tdc             ckv fref q[39:0] vdd vss                              41 inverters, 40 SAFFs
counter         ckv ckr cnt[4:0] wrap[1:0] vdd vss                    5-bit TSPC counter, register,
                                                                      saturating wrap count
retimer         fref ckv ckr vdd vss                                  Three flops on ckv falls
out_buffer      in out vddo vss                                       Tapered chain into 1 pF
decap           vdd vss                                               50 pF of MIM, damped by
                                                                      3.1 ohm and 204 pF of MOS
==============  ====================================================  ===========================

``cells/pll_analog.spice`` joins the blocks with one ``decap`` cell on each
supply pair. A higher band or fine code gives a higher frequency, and the
bank pins are driven by kit inverters (``sg13g2_inv_1`` into
``sg13g2_inv_2``) from the logic.

The IP has three supply pairs, listed below. Every loop deck feeds each pin
through a bond wire and pad of 0.1 ohm, 1 nH and 0.2 pF, and the damped
decoupling holds the peak of each supply's impedance below 720 MHz (rows
``supply_resonance`` and ``supply_damping``).

==============  ==============================================================
Supply pair     Blocks
==============  ==============================================================
vdda, vssa      Bias and DCO
vdd, vss        Reference buffer, TDC, counter, retimer and logic
vddo, vsso      Output buffer
==============  ==============================================================

4 Logic
-------

The logic (``rtl/``, top ``pll_logic``) is clocked by the falling edge of
ckr. Its registers are written through shadow registers and loaded by a
toggle of ``reg_load`` that two ckr flops synchronise. The registers are
listed below.

=======  ==============  =======================================================
Address  Register        Format
=======  ==============  =======================================================
0        fcw             unsigned 5.16, reset 18.0
1        mode            bit 0 preset mode
2        preset_band     5 bits
3        preset_fine     8 bits
4        preset_high     T_H in TDC steps, unsigned 6.8
5        preset_low      T_L in TDC steps, unsigned 6.8
6        kdco            K_DCO / fR times 2^20, 16 bits
7        phase_offset    signed 1.12 cycle, reset 0.25
8        preset_phase    signed 1.12 cycle, phase error at the first update
9        kdco_override   bit 0 uses ``kdco`` in place of the gain estimate
10       status          read only: bit 5 lock, bit 4 loss of lock, bit 3
                         error, bits 2 to 0 sequencer state
11       status_codes    read only: band in bits 12 to 8, fine code in bits 7
                         to 0
12       status_kdco     read only: the K_DCO / fR in use, 16 bits
=======  ==============  =======================================================

The status registers cross into the host clock through two flops, and a
multi-bit field is read twice because it can change while it is read. The
sequencer states are listed below.

=====  =======  ==============================================================
State  Name     Action
=====  =======  ==============================================================
0      START    Waits for calibration after reset
1      SEARCH   Binary band search at fine code 128, wrap count included
2      GAIN     Fine code stepped about the centre code for the gain estimate
3      PREDICT  Lock code predicted from the gain, then the band stepped once
                (back to GAIN), the error flag set, or SETTLE
4      SETTLE   Filter started from the predicted or preset code, waiting for
                phase alignment
5      TRACK    Tracking, with a band hand-over near a fine rail
6      FAILED   Error flag set and codes held
=====  =======  ==============================================================

The logic leaves reset 64 ckr cycles after ckr starts. A preset (mode bit 0)
skips calibration and starts the filter in SETTLE from the preset codes.

In TRACK in normal mode the band hand-over follows slow drift after lock
without a return to the search. In the logic bench (row ``logic_drift``,
model of the DCO fitted at each corner) lock held with no return to the
search while the DCO drifted from either end of -40 to 125 C to the other
over 200 us at tt, slow and fast, and from -40 C and 1.26 V to 125 C and
1.14 V at tt, with the phase error at most 0.447 cycle from the lock point
(PLL logic note, Section 4.1). The TDC step's own drift with temperature
and faster drift were not run.

5 Results
---------

.. results begin: make results replaces this block from a report.json

The figures below come from the clean-clone CI run of commit 12d70a2, each
the worst over the corners that its row names, with that corner in brackets.

===============  ================  =================  =====================================  =======
Row              Limit             Figure             Source                                 Status
===============  ================  =================  =====================================  =======
dco_low          at most 720 MHz   699.6 MHz (fast)   extracted dco, other blocks schematic  met
dco_high         at least 960 MHz  1020 MHz (slow)    extracted dco, other blocks schematic  met
dco_overlap      at least 25 %     32.97 % (slow)     extracted dco, other blocks schematic  met
tdc_step         at most 100 ps    72.15 ps (slow)    schematic                              met
tdc_span         at least 835 ps   1454 ps (fast)     schematic                              met
tdc_dnl          at most 0.5 LSB   0.0991 LSB (tt)    schematic                              met
tdc_inl          at most 1 LSB     0.1954 LSB (tt)    schematic                              met
tdc_dnl_corners  at most 0.5 LSB   0.0503 LSB (slow)  schematic                              met
tdc_inl_corners  at most 1 LSB     0.0503 LSB (slow)  schematic                              met
lock_time        at most 20 us     9.555 us (tt)      model                                  met
bandwidth_low    at least 1.6 MHz  1.696 MHz (tt)     model                                  met
bandwidth_high   at most 2.4 MHz   1.943 MHz (slow)   model                                  met
peaking          at most 1.5 dB    0.8963 dB (slow)   model                                  met
jitter           at most 15 ps     not measured                                              pending
loop_lock_tt     at most 100 ppm   7.608 ppm (tt)     model                                  met
loop_lock        at most 100 ppm   9.4 ppm (fast)     model                                  met
spur             at most -35 dBc   -55.26 dBc (tt)    extracted dco, other blocks schematic  met
power            at most 25 mW     5.468 mW (tt)      extracted dco, other blocks schematic  met
agreement        at most 20 %      4.968 % (slow)     model against transistors              met
logic_bench      at most 0         0 (tt)             RTL                                    met
logic_reset      at most 0         0 (tt)             RTL                                    met
logic_setup      at least 0 ns     not measured                                              pending
logic_hold       at least 0 ns     not measured                                              pending
logic_route      at most 0         not measured                                              pending
===============  ================  =================  =====================================  =======

The design's own block rows, from the same run, are listed below.

====================  =================  ======================  =====================================  =======
Row                   Limit              Figure                  Source                                 Status
====================  =================  ======================  =====================================  =======
supply_resonance      at most 600 MHz    330.4 MHz (slow)        schematic                              met
supply_damping        at most 10 ohm     5.574 ohm (fast)        schematic                              met
bias_settle           at most 1 us       0.28 us (slow)          extracted dco, other blocks schematic  met
ref_hysteresis        at least 100 mV    255.5 mV (slow)         schematic                              met
ref_edge              at most 100 ps     50.96 ps (slow)         schematic                              met
out_edge              at most 100 ps     84.84 ps (slow)         extracted dco, other blocks schematic  met
out_duty_low          at least 45 %      50.49 % (fast)          extracted dco, other blocks schematic  met
out_duty_high         at most 55 %       53.77 % (slow)          extracted dco, other blocks schematic  met
retimer_errors        at most 0          0 (tt)                  schematic                              met
retimer_resolve       at most 900 ps     735 ps (slow)           schematic                              met
retimer_mtbf          at least 10 years  7.823e-10 years (slow)  schematic                              not met
counter_errors        at most 0          0 (tt)                  schematic                              met
counter_wrap_errors   at most 0          0 (tt)                  schematic                              met
dco_range_margin      at least 960 MHz   972.3 MHz (slow)        extracted dco, other blocks schematic  met
dco_head_margin       at least 50 mV     -280.3 mV (slow)        extracted dco, other blocks schematic  not met
dco_head_margin_cold  at least 50 mV     -86.8 mV (slow)         extracted dco, other blocks schematic  not met
logic_drift           at most 0          0 (tt)                  RTL                                    met
model_fit             at most 0.05       0.0245 (slow)           model                                  met
loop_tone             at most -40 dBc    -44.56 dBc (slow)       model                                  met
dco_carry_kick        at most 0.1        0.0146 (slow)           extracted dco, other blocks schematic  met
dco_code_settle       at most 5 ns       2.327 ns (tt)           extracted dco, other blocks schematic  met
====================  =================  ======================  =====================================  =======

.. results end

A figure from the model comes from the behavioural loop, whose blocks are
fitted to their own benches at the corner. A schematic figure comes from the
SPICE netlists of the blocks with estimated wire loads. The DCO is drawn,
and every bench simulates its extracted netlist, so the DCO and spur rows
name the extracted DCO as their source, with the other blocks as schematics.
The loop figures come from the shorter runs of the loop bench, which the
closed-loop bench note describes (Section 1). Every row marked pending
stands in ``signoff/pending`` with its reason, and a row marked not in this
run was added after the run that the table names.

5.1 Lock transient
~~~~~~~~~~~~~~~~~~

.. image:: lock_transient.png
   :alt: Output frequency error, fine code and integral path of the whole
         transistor loop from four codes off at slow and tt

The plot shows the whole transistor loop, every block on transistors with
the extracted DCO and the package, from four codes above the preset code
with the integral path on, at slow and tt (``make loop-long-settle`` on
commit 906351d, made by ``doc/lock_plot.py``). The figures of this run and
of the ripple run are in the closed-loop bench note, Section 3.3. There the
spur with 50 MHz ripple on ``vdda`` is set by the DCO's supply pushing, so
``vdda`` must carry less than about 1.5 mV of 50 MHz ripple at slow for the
spur row's -35 dBc.

6 Open items
------------

Every figure not yet met and every part not yet built stands in
``signoff/pending``, which CI prints.
