TDC transfer: step, span and bin edges from timing
* ============================================================================
* tdc_transfer.spice      TDC step, span and bin edges from timing
* ============================================================================

.options method=trap

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* One ckv pulse sends a rising and a falling edge down the chains, and the
* first fref edge comes once both have passed tap 40 (4.2 ns at slow). The
* sampler run then converts every tref on a slow differential ramp.
.param tckv0       = 0.2n
.param tpulse      = 0.6n
.param tref0       = 4.6n
.param tref        = 20n
.param conversions = 16
.param vramp       = 0.3

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vsup  vdd  0    {vdd}

* ----------------------------------------------------------------------------
* Clock sources
* ----------------------------------------------------------------------------

* Each clock is squared up by two kit inverters, standing in for the DCO tap
* buffer and the reference buffer.
vckv   ckv_pulse 0 pulse(0 {vdd} {tckv0} 50p 50p {tpulse} 1u)
xpckv  ckv_src ckv_pulse vdd 0 sg13g2_inv_1
xbckv  ckv ckv_src vdd 0 sg13g2_inv_2
cw_ckv ckv 0 4f                    $ 20 um from the DCO tap

vref   ref_pulse 0 pulse(0 {vdd} {tref0} 50p 50p {tref/2 - 50p} {tref})
xpref  ref_src ref_pulse vdd 0 sg13g2_inv_1
xbref  fref ref_src vdd 0 sg13g2_inv_2
cw_ref fref 0 8f                   $ 40 um from the reference buffer

* ----------------------------------------------------------------------------
* TDC and its loads
* ----------------------------------------------------------------------------

xtdc ckv fref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ vdd 0 tdc

* Capture flop input of the logic, with 50 um of route (10 fF) on each bit
xl0  ql0  q0  vdd 0 sg13g2_inv_1
xl1  ql1  q1  vdd 0 sg13g2_inv_1
xl2  ql2  q2  vdd 0 sg13g2_inv_1
xl3  ql3  q3  vdd 0 sg13g2_inv_1
xl4  ql4  q4  vdd 0 sg13g2_inv_1
xl5  ql5  q5  vdd 0 sg13g2_inv_1
xl6  ql6  q6  vdd 0 sg13g2_inv_1
xl7  ql7  q7  vdd 0 sg13g2_inv_1
xl8  ql8  q8  vdd 0 sg13g2_inv_1
xl9  ql9  q9  vdd 0 sg13g2_inv_1
xl10 ql10 q10 vdd 0 sg13g2_inv_1
xl11 ql11 q11 vdd 0 sg13g2_inv_1
xl12 ql12 q12 vdd 0 sg13g2_inv_1
xl13 ql13 q13 vdd 0 sg13g2_inv_1
xl14 ql14 q14 vdd 0 sg13g2_inv_1
xl15 ql15 q15 vdd 0 sg13g2_inv_1
xl16 ql16 q16 vdd 0 sg13g2_inv_1
xl17 ql17 q17 vdd 0 sg13g2_inv_1
xl18 ql18 q18 vdd 0 sg13g2_inv_1
xl19 ql19 q19 vdd 0 sg13g2_inv_1
xl20 ql20 q20 vdd 0 sg13g2_inv_1
xl21 ql21 q21 vdd 0 sg13g2_inv_1
xl22 ql22 q22 vdd 0 sg13g2_inv_1
xl23 ql23 q23 vdd 0 sg13g2_inv_1
xl24 ql24 q24 vdd 0 sg13g2_inv_1
xl25 ql25 q25 vdd 0 sg13g2_inv_1
xl26 ql26 q26 vdd 0 sg13g2_inv_1
xl27 ql27 q27 vdd 0 sg13g2_inv_1
xl28 ql28 q28 vdd 0 sg13g2_inv_1
xl29 ql29 q29 vdd 0 sg13g2_inv_1
xl30 ql30 q30 vdd 0 sg13g2_inv_1
xl31 ql31 q31 vdd 0 sg13g2_inv_1
xl32 ql32 q32 vdd 0 sg13g2_inv_1
xl33 ql33 q33 vdd 0 sg13g2_inv_1
xl34 ql34 q34 vdd 0 sg13g2_inv_1
xl35 ql35 q35 vdd 0 sg13g2_inv_1
xl36 ql36 q36 vdd 0 sg13g2_inv_1
xl37 ql37 q37 vdd 0 sg13g2_inv_1
xl38 ql38 q38 vdd 0 sg13g2_inv_1
xl39 ql39 q39 vdd 0 sg13g2_inv_1

cw_q0  q0  0 10f
cw_q1  q1  0 10f
cw_q2  q2  0 10f
cw_q3  q3  0 10f
cw_q4  q4  0 10f
cw_q5  q5  0 10f
cw_q6  q6  0 10f
cw_q7  q7  0 10f
cw_q8  q8  0 10f
cw_q9  q9  0 10f
cw_q10 q10 0 10f
cw_q11 q11 0 10f
cw_q12 q12 0 10f
cw_q13 q13 0 10f
cw_q14 q14 0 10f
cw_q15 q15 0 10f
cw_q16 q16 0 10f
cw_q17 q17 0 10f
cw_q18 q18 0 10f
cw_q19 q19 0 10f
cw_q20 q20 0 10f
cw_q21 q21 0 10f
cw_q22 q22 0 10f
cw_q23 q23 0 10f
cw_q24 q24 0 10f
cw_q25 q25 0 10f
cw_q26 q26 0 10f
cw_q27 q27 0 10f
cw_q28 q28 0 10f
cw_q29 q29 0 10f
cw_q30 q30 0 10f
cw_q31 q31 0 10f
cw_q32 q32 0 10f
cw_q33 q33 0 10f
cw_q34 q34 0 10f
cw_q35 q35 0 10f
cw_q36 q36 0 10f
cw_q37 q37 0 10f
cw_q38 q38 0 10f
cw_q39 q39 0 10f

* ----------------------------------------------------------------------------
* Sampler inputs
* ----------------------------------------------------------------------------

* In the sampler run every tap k is switched to vp and every tapb k to vn,
* which ramp apart about mid-supply from -vramp/2 to +vramp/2 over the
* conversions. The switches are open in the chain run.
vp     vp 0 pwl(0 {vdd/2 - vramp/4} {tref0} {vdd/2 - vramp/4} {tref0 + (conversions - 1)*tref} {vdd/2 + vramp/4})
vn     vn 0 pwl(0 {vdd/2 + vramp/4} {tref0} {vdd/2 + vramp/4} {tref0 + (conversions - 1)*tref} {vdd/2 - vramp/4})
vforce force 0 0
.model sforce sw vt=0.5 vh=0.05 ron=0.01 roff=1e12

sf0   xtdc.tap0   vp force 0 sforce
sf1   xtdc.tap1   vp force 0 sforce
sf2   xtdc.tap2   vp force 0 sforce
sf3   xtdc.tap3   vp force 0 sforce
sf4   xtdc.tap4   vp force 0 sforce
sf5   xtdc.tap5   vp force 0 sforce
sf6   xtdc.tap6   vp force 0 sforce
sf7   xtdc.tap7   vp force 0 sforce
sf8   xtdc.tap8   vp force 0 sforce
sf9   xtdc.tap9   vp force 0 sforce
sf10  xtdc.tap10  vp force 0 sforce
sf11  xtdc.tap11  vp force 0 sforce
sf12  xtdc.tap12  vp force 0 sforce
sf13  xtdc.tap13  vp force 0 sforce
sf14  xtdc.tap14  vp force 0 sforce
sf15  xtdc.tap15  vp force 0 sforce
sf16  xtdc.tap16  vp force 0 sforce
sf17  xtdc.tap17  vp force 0 sforce
sf18  xtdc.tap18  vp force 0 sforce
sf19  xtdc.tap19  vp force 0 sforce
sf20  xtdc.tap20  vp force 0 sforce
sf21  xtdc.tap21  vp force 0 sforce
sf22  xtdc.tap22  vp force 0 sforce
sf23  xtdc.tap23  vp force 0 sforce
sf24  xtdc.tap24  vp force 0 sforce
sf25  xtdc.tap25  vp force 0 sforce
sf26  xtdc.tap26  vp force 0 sforce
sf27  xtdc.tap27  vp force 0 sforce
sf28  xtdc.tap28  vp force 0 sforce
sf29  xtdc.tap29  vp force 0 sforce
sf30  xtdc.tap30  vp force 0 sforce
sf31  xtdc.tap31  vp force 0 sforce
sf32  xtdc.tap32  vp force 0 sforce
sf33  xtdc.tap33  vp force 0 sforce
sf34  xtdc.tap34  vp force 0 sforce
sf35  xtdc.tap35  vp force 0 sforce
sf36  xtdc.tap36  vp force 0 sforce
sf37  xtdc.tap37  vp force 0 sforce
sf38  xtdc.tap38  vp force 0 sforce
sf39  xtdc.tap39  vp force 0 sforce
sfb0   xtdc.tapb0   vn force 0 sforce
sfb1   xtdc.tapb1   vn force 0 sforce
sfb2   xtdc.tapb2   vn force 0 sforce
sfb3   xtdc.tapb3   vn force 0 sforce
sfb4   xtdc.tapb4   vn force 0 sforce
sfb5   xtdc.tapb5   vn force 0 sforce
sfb6   xtdc.tapb6   vn force 0 sforce
sfb7   xtdc.tapb7   vn force 0 sforce
sfb8   xtdc.tapb8   vn force 0 sforce
sfb9   xtdc.tapb9   vn force 0 sforce
sfb10  xtdc.tapb10  vn force 0 sforce
sfb11  xtdc.tapb11  vn force 0 sforce
sfb12  xtdc.tapb12  vn force 0 sforce
sfb13  xtdc.tapb13  vn force 0 sforce
sfb14  xtdc.tapb14  vn force 0 sforce
sfb15  xtdc.tapb15  vn force 0 sforce
sfb16  xtdc.tapb16  vn force 0 sforce
sfb17  xtdc.tapb17  vn force 0 sforce
sfb18  xtdc.tapb18  vn force 0 sforce
sfb19  xtdc.tapb19  vn force 0 sforce
sfb20  xtdc.tapb20  vn force 0 sforce
sfb21  xtdc.tapb21  vn force 0 sforce
sfb22  xtdc.tapb22  vn force 0 sforce
sfb23  xtdc.tapb23  vn force 0 sforce
sfb24  xtdc.tapb24  vn force 0 sforce
sfb25  xtdc.tapb25  vn force 0 sforce
sfb26  xtdc.tapb26  vn force 0 sforce
sfb27  xtdc.tapb27  vn force 0 sforce
sfb28  xtdc.tapb28  vn force 0 sforce
sfb29  xtdc.tapb29  vn force 0 sforce
sfb30  xtdc.tapb30  vn force 0 sforce
sfb31  xtdc.tapb31  vn force 0 sforce
sfb32  xtdc.tapb32  vn force 0 sforce
sfb33  xtdc.tapb33  vn force 0 sforce
sfb34  xtdc.tapb34  vn force 0 sforce
sfb35  xtdc.tapb35  vn force 0 sforce
sfb36  xtdc.tapb36  vn force 0 sforce
sfb37  xtdc.tapb37  vn force 0 sforce
sfb38  xtdc.tapb38  vn force 0 sforce
sfb39  xtdc.tapb39  vn force 0 sforce

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
option klu
set numdgt=14
set wr_singlescale
set wr_vecnames

* Chain run at a 1 ps step, fref low while the edges travel
save v(ckv) v(fref) v(xtdc.clk0) v(xtdc.clk1) v(xtdc.clk2) v(xtdc.clk3) v(xtdc.tap0) v(xtdc.tap1) v(xtdc.tap2)
+ v(xtdc.tap3) v(xtdc.tap4) v(xtdc.tap5) v(xtdc.tap6) v(xtdc.tap7) v(xtdc.tap8) v(xtdc.tap9) v(xtdc.tap10)
+ v(xtdc.tap11) v(xtdc.tap12) v(xtdc.tap13) v(xtdc.tap14) v(xtdc.tap15) v(xtdc.tap16) v(xtdc.tap17)
+ v(xtdc.tap18) v(xtdc.tap19) v(xtdc.tap20) v(xtdc.tap21) v(xtdc.tap22) v(xtdc.tap23) v(xtdc.tap24)
+ v(xtdc.tap25) v(xtdc.tap26) v(xtdc.tap27) v(xtdc.tap28) v(xtdc.tap29) v(xtdc.tap30) v(xtdc.tap31)
+ v(xtdc.tap32) v(xtdc.tap33) v(xtdc.tap34) v(xtdc.tap35) v(xtdc.tap36) v(xtdc.tap37) v(xtdc.tap38)
+ v(xtdc.tap39) v(xtdc.tap40) v(xtdc.tapb0) v(xtdc.tapb1) v(xtdc.tapb2) v(xtdc.tapb3) v(xtdc.tapb4)
+ v(xtdc.tapb5) v(xtdc.tapb6) v(xtdc.tapb7) v(xtdc.tapb8) v(xtdc.tapb9) v(xtdc.tapb10) v(xtdc.tapb11)
+ v(xtdc.tapb12) v(xtdc.tapb13) v(xtdc.tapb14) v(xtdc.tapb15) v(xtdc.tapb16) v(xtdc.tapb17) v(xtdc.tapb18)
+ v(xtdc.tapb19) v(xtdc.tapb20) v(xtdc.tapb21) v(xtdc.tapb22) v(xtdc.tapb23) v(xtdc.tapb24) v(xtdc.tapb25)
+ v(xtdc.tapb26) v(xtdc.tapb27) v(xtdc.tapb28) v(xtdc.tapb29) v(xtdc.tapb30) v(xtdc.tapb31) v(xtdc.tapb32)
+ v(xtdc.tapb33) v(xtdc.tapb34) v(xtdc.tapb35) v(xtdc.tapb36) v(xtdc.tapb37) v(xtdc.tapb38) v(xtdc.tapb39)
+ v(xtdc.tapb40)
tran 1p 5.4n 0 1p
wrdata tdc_chain.txt v(ckv) v(fref) v(xtdc.clk0) v(xtdc.clk1) v(xtdc.clk2) v(xtdc.clk3) v(xtdc.tap0)
+ v(xtdc.tap1) v(xtdc.tap2) v(xtdc.tap3) v(xtdc.tap4) v(xtdc.tap5) v(xtdc.tap6) v(xtdc.tap7) v(xtdc.tap8)
+ v(xtdc.tap9) v(xtdc.tap10) v(xtdc.tap11) v(xtdc.tap12) v(xtdc.tap13) v(xtdc.tap14) v(xtdc.tap15)
+ v(xtdc.tap16) v(xtdc.tap17) v(xtdc.tap18) v(xtdc.tap19) v(xtdc.tap20) v(xtdc.tap21) v(xtdc.tap22)
+ v(xtdc.tap23) v(xtdc.tap24) v(xtdc.tap25) v(xtdc.tap26) v(xtdc.tap27) v(xtdc.tap28) v(xtdc.tap29)
+ v(xtdc.tap30) v(xtdc.tap31) v(xtdc.tap32) v(xtdc.tap33) v(xtdc.tap34) v(xtdc.tap35) v(xtdc.tap36)
+ v(xtdc.tap37) v(xtdc.tap38) v(xtdc.tap39) v(xtdc.tap40) v(xtdc.tapb0) v(xtdc.tapb1) v(xtdc.tapb2)
+ v(xtdc.tapb3) v(xtdc.tapb4) v(xtdc.tapb5) v(xtdc.tapb6) v(xtdc.tapb7) v(xtdc.tapb8) v(xtdc.tapb9)
+ v(xtdc.tapb10) v(xtdc.tapb11) v(xtdc.tapb12) v(xtdc.tapb13) v(xtdc.tapb14) v(xtdc.tapb15) v(xtdc.tapb16)
+ v(xtdc.tapb17) v(xtdc.tapb18) v(xtdc.tapb19) v(xtdc.tapb20) v(xtdc.tapb21) v(xtdc.tapb22) v(xtdc.tapb23)
+ v(xtdc.tapb24) v(xtdc.tapb25) v(xtdc.tapb26) v(xtdc.tapb27) v(xtdc.tapb28) v(xtdc.tapb29) v(xtdc.tapb30)
+ v(xtdc.tapb31) v(xtdc.tapb32) v(xtdc.tapb33) v(xtdc.tapb34) v(xtdc.tapb35) v(xtdc.tapb36) v(xtdc.tapb37)
+ v(xtdc.tapb38) v(xtdc.tapb39) v(xtdc.tapb40)
rusage time traniter tranpoints accept rejected

* Sampler run. alter keeps the circuit and starts its operating point from
* the last solution.
alter @vforce[dc] = 1
save v(fref) v(vp) v(vn) v(xtdc.clk0) v(xtdc.clk1) v(xtdc.clk2) v(xtdc.clk3) v(q0) v(q1) v(q2) v(q3) v(q4)
+ v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20)
+ v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35)
+ v(q36) v(q37) v(q38) v(q39)
tran 10p 324.5n 0 100p
wrdata tdc_samplers.txt v(fref) v(vp) v(vn) v(xtdc.clk0) v(xtdc.clk1) v(xtdc.clk2) v(xtdc.clk3) v(q0) v(q1)
+ v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17)
+ v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32)
+ v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39)
rusage time traniter tranpoints accept rejected

* CPU time of the simulator process
shell python3 $ROOT/measure/process_cpu.py
.endc

.end
