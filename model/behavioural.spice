* ============================================================================
* behavioural.spice      XSPICE TDC, counter and retimer models
* ============================================================================

* ----------------------------------------------------------------------------
* TDC
* ----------------------------------------------------------------------------

.subckt tdc_behavioural ckv fref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
+ q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32
+ q33 q34 q35 q36 q37 q38 q39 vdd vss step=45p insertion_rise=90p
+ insertion_fall=90p aperture=1p clk_to_q=500p

* Delays are from and to vdd/2 at the pins, as fitted from the cell: ckv
* rising or falling to tap 0 on the chain's straight line, fref to the
* samplers' decision, and fref to q. The bridges' 1 ps in and the 25 ps to
* half of the ramp out are taken off.

* Bridges in
ain    [ckv fref]  [ckv_d fref_d]  tdc_adc

* Sampling instant
asmp   fref_d  fref_s  tdc_aperture

* Delay line
ainv0  ckv_d  tap0  tdc_first
ainv1  tap0   tap1  tdc_inv
ainv2  tap1   tap2  tdc_inv
ainv3  tap2   tap3  tdc_inv
ainv4  tap3   tap4  tdc_inv
ainv5  tap4   tap5  tdc_inv
ainv6  tap5   tap6  tdc_inv
ainv7  tap6   tap7  tdc_inv
ainv8  tap7   tap8  tdc_inv
ainv9  tap8   tap9  tdc_inv
ainv10 tap9   tap10 tdc_inv
ainv11 tap10  tap11 tdc_inv
ainv12 tap11  tap12 tdc_inv
ainv13 tap12  tap13 tdc_inv
ainv14 tap13  tap14 tdc_inv
ainv15 tap14  tap15 tdc_inv
ainv16 tap15  tap16 tdc_inv
ainv17 tap16  tap17 tdc_inv
ainv18 tap17  tap18 tdc_inv
ainv19 tap18  tap19 tdc_inv
ainv20 tap19  tap20 tdc_inv
ainv21 tap20  tap21 tdc_inv
ainv22 tap21  tap22 tdc_inv
ainv23 tap22  tap23 tdc_inv
ainv24 tap23  tap24 tdc_inv
ainv25 tap24  tap25 tdc_inv
ainv26 tap25  tap26 tdc_inv
ainv27 tap26  tap27 tdc_inv
ainv28 tap27  tap28 tdc_inv
ainv29 tap28  tap29 tdc_inv
ainv30 tap29  tap30 tdc_inv
ainv31 tap30  tap31 tdc_inv
ainv32 tap31  tap32 tdc_inv
ainv33 tap32  tap33 tdc_inv
ainv34 tap33  tap34 tdc_inv
ainv35 tap34  tap35 tdc_inv
ainv36 tap35  tap36 tdc_inv
ainv37 tap36  tap37 tdc_inv
ainv38 tap37  tap38 tdc_inv
ainv39 tap38  tap39 tdc_inv
ainv40 tap39  tap40 tdc_inv

* Sampling flops
* Away from an edge tap k+1 is the complement of tap k, so flop k samples tap k
* alone and stands for sense amplifier k. The flops take the taps at the
* instant at which the cell's samplers decide, aperture after fref.
aff0   tap0   fref_s  null null  qd0   null  tdc_dff
aff1   tap1   fref_s  null null  qd1   null  tdc_dff
aff2   tap2   fref_s  null null  qd2   null  tdc_dff
aff3   tap3   fref_s  null null  qd3   null  tdc_dff
aff4   tap4   fref_s  null null  qd4   null  tdc_dff
aff5   tap5   fref_s  null null  qd5   null  tdc_dff
aff6   tap6   fref_s  null null  qd6   null  tdc_dff
aff7   tap7   fref_s  null null  qd7   null  tdc_dff
aff8   tap8   fref_s  null null  qd8   null  tdc_dff
aff9   tap9   fref_s  null null  qd9   null  tdc_dff
aff10  tap10  fref_s  null null  qd10  null  tdc_dff
aff11  tap11  fref_s  null null  qd11  null  tdc_dff
aff12  tap12  fref_s  null null  qd12  null  tdc_dff
aff13  tap13  fref_s  null null  qd13  null  tdc_dff
aff14  tap14  fref_s  null null  qd14  null  tdc_dff
aff15  tap15  fref_s  null null  qd15  null  tdc_dff
aff16  tap16  fref_s  null null  qd16  null  tdc_dff
aff17  tap17  fref_s  null null  qd17  null  tdc_dff
aff18  tap18  fref_s  null null  qd18  null  tdc_dff
aff19  tap19  fref_s  null null  qd19  null  tdc_dff
aff20  tap20  fref_s  null null  qd20  null  tdc_dff
aff21  tap21  fref_s  null null  qd21  null  tdc_dff
aff22  tap22  fref_s  null null  qd22  null  tdc_dff
aff23  tap23  fref_s  null null  qd23  null  tdc_dff
aff24  tap24  fref_s  null null  qd24  null  tdc_dff
aff25  tap25  fref_s  null null  qd25  null  tdc_dff
aff26  tap26  fref_s  null null  qd26  null  tdc_dff
aff27  tap27  fref_s  null null  qd27  null  tdc_dff
aff28  tap28  fref_s  null null  qd28  null  tdc_dff
aff29  tap29  fref_s  null null  qd29  null  tdc_dff
aff30  tap30  fref_s  null null  qd30  null  tdc_dff
aff31  tap31  fref_s  null null  qd31  null  tdc_dff
aff32  tap32  fref_s  null null  qd32  null  tdc_dff
aff33  tap33  fref_s  null null  qd33  null  tdc_dff
aff34  tap34  fref_s  null null  qd34  null  tdc_dff
aff35  tap35  fref_s  null null  qd35  null  tdc_dff
aff36  tap36  fref_s  null null  qd36  null  tdc_dff
aff37  tap37  fref_s  null null  qd37  null  tdc_dff
aff38  tap38  fref_s  null null  qd38  null  tdc_dff
aff39  tap39  fref_s  null null  qd39  null  tdc_dff

* Bridges out
aout [ qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15
+ qd16 qd17 qd18 qd19 qd20 qd21 qd22 qd23 qd24 qd25 qd26 qd27 qd28 qd29 qd30
+ qd31 qd32 qd33 qd34 qd35 qd36 qd37 qd38 qd39 ]
+ [ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20
+ q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 ]
+ tdc_dac

.model tdc_adc      adc_bridge  (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tdc_aperture d_buffer    (rise_delay={max(aperture - 1p, 1p)} fall_delay={max(aperture - 1p, 1p)})
.model tdc_first    d_inverter  (rise_delay={max(insertion_fall - 1p, 1p)}
+                                fall_delay={max(insertion_rise - 1p, 1p)})
.model tdc_inv      d_inverter  (rise_delay={step} fall_delay={step})
.model tdc_dff      d_dff       (clk_delay={max(clk_to_q - aperture - 26p, 1p)} set_delay=1p
+                                reset_delay=1p rise_delay=1p fall_delay=1p)
.model tdc_dac      dac_bridge  (out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.ends tdc_behavioural

* ----------------------------------------------------------------------------
* Counter
* ----------------------------------------------------------------------------

.subckt counter_behavioural ckv ckr cnt4 cnt3 cnt2 cnt1 cnt0 wrap1 wrap0 vdd vss
+ clk_to_q=60p sample_to_q=80p

* clk_to_q runs from ckv to the internal count, sample_to_q from ckr to cnt,
* both at vdd/2, less the bridges' delays.

* Bridges in
ain    [ckv ckr]  [ckv_d ckr_d]  cnt_adc

* Count on ckv rising
aone   one             cnt_one
aand2  [c0 c1]         t2      cnt_and
aand3  [c0 c1 c2]      t3      cnt_and
aand4  [c0 c1 c2 c3]   t4      cnt_and
atff0  one  ckv_d  null null  c0  null  cnt_tff
atff1  c0   ckv_d  null null  c1  null  cnt_tff
atff2  t2   ckv_d  null null  c2  null  cnt_tff
atff3  t3   ckv_d  null null  c3  null  cnt_tff
atff4  t4   ckv_d  null null  c4  null  cnt_tff

* Carries out of bit 4, counted up to 3 and cleared just after each ckr rise
asat   [w1 w0]         w_hold  cnt_nand
aw1en  [w_hold w0]     w1_en   cnt_and
atffw0 w_hold  ~c4  null w_clear  w0  null  cnt_wtff
atffw1 w1_en   ~c4  null w_clear  w1  null  cnt_wtff
alate  ckr_d           ckr_late  cnt_late
aclear [ckr_d ~ckr_late]  w_clear  cnt_and

* Sample on ckr rising
areg0  c0   ckr_d  null null  s0  null  cnt_reg
areg1  c1   ckr_d  null null  s1  null  cnt_reg
areg2  c2   ckr_d  null null  s2  null  cnt_reg
areg3  c3   ckr_d  null null  s3  null  cnt_reg
areg4  c4   ckr_d  null null  s4  null  cnt_reg
aregw0 w0   ckr_d  null null  s5  null  cnt_reg
aregw1 w1   ckr_d  null null  s6  null  cnt_reg

* Bridges out
aout   [s4 s3 s2 s1 s0 s6 s5]  [cnt4 cnt3 cnt2 cnt1 cnt0 wrap1 wrap0]  cnt_dac

.model cnt_adc  adc_bridge  (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model cnt_one  d_pullup    (load=0)
.model cnt_and  d_and       (rise_delay=1p fall_delay=1p)
.model cnt_nand d_nand      (rise_delay=1p fall_delay=1p)
.model cnt_late d_buffer    (rise_delay=20p fall_delay=20p)
.model cnt_wtff d_tff       (clk_delay=1p set_delay=1p reset_delay=1p
+                            rise_delay=1p fall_delay=1p)
.model cnt_tff  d_tff       (clk_delay={max(clk_to_q - 2p, 1p)} set_delay=1p reset_delay=1p
+                            rise_delay=1p fall_delay=1p)
.model cnt_reg  d_dff       (clk_delay={max(sample_to_q - 27p, 1p)} set_delay=1p reset_delay=1p
+                            rise_delay=1p fall_delay=1p)
.model cnt_dac  dac_bridge  (out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.ends counter_behavioural

* ----------------------------------------------------------------------------
* Retimer
* ----------------------------------------------------------------------------

.subckt retimer_behavioural fref ckv ckr vdd vss clk_to_q=80p

* clk_to_q runs from the ckv fall to ckr at vdd/2, less the bridges' delays

* Bridges in
ain    [fref ckv]  [fref_d ckv_d]  ret_adc

* Three flops on ckv falling
aff1   fref_d  ~ckv_d  null null  first   null  ret_dff
aff2   first   ~ckv_d  null null  second  null  ret_dff
aff3   second  ~ckv_d  null null  ckr_d   null  ret_dff

* Bridge out
aout   [ckr_d]  [ckr]  ret_dac

.model ret_adc  adc_bridge  (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model ret_dff  d_dff       (clk_delay={max(clk_to_q - 27p, 1p)} set_delay=1p reset_delay=1p
+                            rise_delay=1p fall_delay=1p)
.model ret_dac  dac_bridge  (out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.ends retimer_behavioural

* ----------------------------------------------------------------------------
* Reference buffer
* ----------------------------------------------------------------------------

.subckt ref_buffer_behavioural in out vdd vss delay=60p edge=30p

* The ramp of the bridge out crosses half supply half an edge after its event
ain    [in]      [in_d]    ref_adc
abuf   in_d      out_d     ref_delay
aout   [out_d]   [out]     ref_dac

.model ref_adc    adc_bridge  (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model ref_delay  d_buffer    (rise_delay={max(delay - edge / 1.2 - 1p, 1p)}
+                              fall_delay={max(delay - edge / 1.2 - 1p, 1p)})
.model ref_dac    dac_bridge  (out_low=0 out_high={vdd} t_rise={edge / 0.6} t_fall={edge / 0.6})

.ends ref_buffer_behavioural

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------

* The decap cell's plates and damping branch as linear elements. Its twelve
* wide MOS plates tripled the CPU of a behavioural run, while the behavioural
* blocks draw no current that would bias them away from inversion.
.subckt decap_behavioural vdd vss
c_mim     vdd    vss    50p      $ four MIM plates of 91.3 um, 1.5 fF/um2
r_damp    vdd    damp   3.1      $ rsil film with its contacts
c_damp    damp   vss    204p     $ four NMOS of 2000 um by 2 um in inversion
.ends decap_behavioural
