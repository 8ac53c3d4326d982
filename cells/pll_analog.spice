* ============================================================================
* pll_analog.spice      Analog blocks of the PLL joined, with decoupling
* ============================================================================

.subckt pll_analog fref en band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36
+ q37 q38 q39
+ cnt4 cnt3 cnt2 cnt1 cnt0 wrap1 wrap0 ckr clk_out vdda vssa vdd vss vddo vsso

* Reference path
xref   fref fref_b vdd vss ref_buffer
xret   fref_b ckv_cnt ckr vdd vss retimer

* Oscillator
xbias  en vbp vdda vssa bias
xdco   vbp band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ckv_tdc ckv_cnt ckv_out vdda vssa dco

* Phase measurement
xtdc   ckv_tdc fref_b
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36
+ q37 q38 q39
+ vdd vss tdc
xcnt   ckv_cnt ckr cnt4 cnt3 cnt2 cnt1 cnt0 wrap1 wrap0 vdd vss counter

* Output
xout   ckv_out clk_out vddo vsso out_buffer

* Wires between blocks, 0.2 fF/um
cw_fref_b   fref_b   vss 8f     $ 40 um, buffer to TDC driver and retimer
cw_ckv_cnt  ckv_cnt  vss 6f     $ 30 um, DCO tap to counter and retimer
cw_ckv_tdc  ckv_tdc  vss 4f     $ 20 um, DCO tap to TDC chain
cw_ckv_out  ckv_out  vss 4f     $ 20 um, DCO tap to output buffer
cw_ckr      ckr      vss 20f    $ 100 um, retimer to counter register and logic

* Decoupling
* Each supply has its own ground pin, so the output buffer's and the TDC's
* return currents do not flow in the DCO's ground.
xdec_vdda  vdda vssa decap
xdec_vdd   vdd  vss  decap
xdec_vddo  vddo vsso decap

.ends pll_analog
