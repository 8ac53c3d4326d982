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
5-bit TSPC counter counts DCO cycles, and a two-flop retimer makes the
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
coarser, about 45 ps at the typical corner against the thesis's measured
10.8 to 12.6 ps (its Abstract), because a 130 nm inverter is slower, so 40
stages are needed to span half a DCO period and TDC quantisation sets more of
the in-band noise. A three-stage ring DCO replaces the LC oscillator, because
an on-chip clock needs no RF phase noise and a ring costs no inductor, at the
price of flicker noise that the loop must suppress. The rate is lower, 720 to
960 MHz from 50 MHz against the thesis's 4.25 GHz from 33.9 MHz, which suits
a clock generator and leaves the 130 nm logic a 20 ns cycle.

3 Analog blocks
---------------

Every block is one hand-written SPICE subcircuit in ``cells/``, sized from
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
counter         ckv ckr cnt[4:0] vdd vss                              5-bit TSPC counter, register
retimer         fref ckv ckr vdd vss                                  Two flops on ckv falls
out_buffer      in out vddo vss                                       Tapered chain into 1 pF
==============  ====================================================  ===========================

``cells/pll_analog.spice`` joins the blocks with 50 pF of MIM decoupling on
each supply. A higher band or fine code gives a higher frequency, and the
bank pins are driven by kit inverters (``sg13g2_inv_1`` into
``sg13g2_inv_2``) from the logic.

4 Logic
-------

The logic (``rtl/``, top ``pll_logic``) is clocked by the falling edge of
ckr. Its registers are written through shadow registers and loaded by a
toggle of ``reg_load`` that two ckr flops synchronise. The registers are
listed below.

=======  ============  =========================================================
Address  Register      Format
=======  ============  =========================================================
0        fcw           unsigned 5.16, reset 18.0
1        mode          bit 0 preset mode
2        preset_band   5 bits
3        preset_fine   8 bits
4        preset_high   T_H in TDC steps, unsigned 6.8
5        preset_low    T_L in TDC steps, unsigned 6.8
6        kdco          K_DCO / fR times 2^20, 16 bits
7        phase_offset  signed 1.12 cycle, reset 0.25
8        preset_phase  signed 1.12 cycle, phase error at the first update
=======  ============  =========================================================

Band search, the gain estimate, the lock detector, the sequencer and the
error flag are not built yet, so ``lock`` and ``error`` stay low and the
loop is started in preset mode.

5 Results
---------

The figures below come from ``signoff run signoff/kitdcsynth.toml`` in
``.ci/run`` on a clean clone of commit 3a2607e (2026-12-21, 00:43), the worst
case over the tt, slow and fast corners unless a corner is named. Every
block is a schematic with estimated wire loads. The loop figures come from
the two shorter runs of the loop bench (``doc/notes/loop.rst``).

==============================  ==================  ==========================  ========
Row                             Limit               Figure                      Status
==============================  ==================  ==========================  ========
DCO lowest frequency            at most 720 MHz     692.1 MHz (fast)            met
DCO highest frequency           at least 960 MHz    1355.3 MHz (slow)           met
Band overlap                    at least 25 %       37.4 % (slow)               met
TDC step                        at most 100 ps      64.1 ps (slow)              met
TDC span                        at least 835 ps     1283.9 ps (fast)            met
Locked frequency, tt            at most 100 ppm     1.3 ppm                     met
Locked frequency                at most 100 ppm     15.3 ppm (slow)             met
Power, tt                       at most 25 mW       4.76 mW                     met
Model against transistors       at most 20 %        39.7 % (slow), 24.2 % (tt)  not met
Logic reset, unknown outputs    0                   0                           met
Carry kick (own row)            at most 0.1 cycle   0.029 cycle (slow)          met
Code settling (own row)         at most 5 ns        2.25 ns (tt)                met
==============================  ==================  ==========================  ========

TDC linearity, lock time, loop bandwidth and peaking, jitter, the spur, the
logic's flow rows and the logic bench's period-estimate checks are not met
or not measured yet. Each stands in ``signoff/pending`` with its reason.

6 Open items
------------

Every figure not yet met and every part not yet built stands in
``signoff/pending``, which CI prints.
