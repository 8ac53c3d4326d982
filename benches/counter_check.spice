Counter check: every sample and the wrap count
* ============================================================================
* counter_check.spice      Counter samples, wrap count and power
* ============================================================================

.param fckv  = 961.3meg
.param tckv  = {1/fckv}
.param tedge = 150p
.param tlead = {10*tckv - 0.25*tckv}

* Reference gaps in DCO periods, none a whole number
.param gap1 = 19.23
.param gap2 = 25.67
.param gap3 = 9.38
.param gap4 = 6.91
.param gap5 = 33.14
.param gap6 = 12.52

* fref high time after each rising edge, in DCO periods
.param high1 = 8
.param high2 = 8
.param high3 = 8
.param high4 = 3
.param high5 = 8
.param high6 = 8
.param high7 = 8

* Rising edges of fref
.param edge1 = {tlead}
.param edge2 = {edge1 + gap1*tckv}
.param edge3 = {edge2 + gap2*tckv}
.param edge4 = {edge3 + gap3*tckv}
.param edge5 = {edge4 + gap4*tckv}
.param edge6 = {edge5 + gap5*tckv}
.param edge7 = {edge6 + gap6*tckv}
.param tstop = {edge7 + (high7 + 4)*tckv}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd_bench   vdd       0 {vdd}
vdd_counter vdd_cnt   0 {vdd}
vdd_retimer vdd_ret   0 {vdd}
vss         vss       0 0

* Constants read back by the control block
vhalf       half      0 {vdd/2}
vlead       lead      0 {tlead}
vperiod     period    0 {tckv}
vstop       stop      0 {tstop}

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

* DCO tap stand-in. The kit inverter gives edges of about 100 ps into the
* counter, the retimer and 30 um of wire.
vckv   ckv_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tckv/2 - tedge} {tckv})
rckv   ckv_src ckv_in 100
xckv   ckv ckv_in vdd vss sg13g2_inv_1
cw_ckv ckv vss 6f                   $ 30 um, DCO tap to counter and retimer

* Reference buffer stand-in, high for high1 to high7 DCO periods
vref   ref_src 0 pwl(0 {vdd}
+ {edge1} {vdd} {edge1 + 200p} 0 {edge1 + high1*tckv} 0 {edge1 + high1*tckv + 200p} {vdd}
+ {edge2} {vdd} {edge2 + 200p} 0 {edge2 + high2*tckv} 0 {edge2 + high2*tckv + 200p} {vdd}
+ {edge3} {vdd} {edge3 + 200p} 0 {edge3 + high3*tckv} 0 {edge3 + high3*tckv + 200p} {vdd}
+ {edge4} {vdd} {edge4 + 200p} 0 {edge4 + high4*tckv} 0 {edge4 + high4*tckv + 200p} {vdd}
+ {edge5} {vdd} {edge5 + 200p} 0 {edge5 + high5*tckv} 0 {edge5 + high5*tckv + 200p} {vdd}
+ {edge6} {vdd} {edge6 + 200p} 0 {edge6 + high6*tckv} 0 {edge6 + high6*tckv + 200p} {vdd}
+ {edge7} {vdd} {edge7 + 200p} 0 {edge7 + high7*tckv} 0 {edge7 + high7*tckv + 200p} {vdd})
rref   ref_src ref_in 100
xref   fref ref_in vdd vss sg13g2_inv_1
cw_ref fref vss 8f                  $ 40 um, buffer to TDC driver and retimer

* ----------------------------------------------------------------------------
* Retimer and counter
* ----------------------------------------------------------------------------

xretimer fref ckv ckr vdd_ret vss retimer
xcounter ckv ckr cnt4 cnt3 cnt2 cnt1 cnt0 wrap1 wrap0 vdd_cnt vss counter

* Logic inputs
cw_ckr   ckr   vss 20f              $ 100 um, retimer to counter and logic
c_ckr    ckr   vss 10f
c_cnt4   cnt4  vss 5f
c_cnt3   cnt3  vss 5f
c_cnt2   cnt2  vss 5f
c_cnt1   cnt1  vss 5f
c_cnt0   cnt0  vss 5f
c_wrap1  wrap1 vss 5f
c_wrap0  wrap0 vss 5f

.option method=trap

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* Cases, each written for benches/counter_check.py:
*   960    961.3 MHz at the corner's temperature
*   low    345 MHz, the lowest band at the slow corner, with gaps near the
*          real reference period of 6.9 DCO periods
*   cold   961.3 MHz at -40 C, with gaps up to 98 periods for wrap counts of
*          0 to 3 and saturation
*   top    the extracted DCO's band 31 and fine code 255 at the corner's
*          supply, which a band search can reach (1660 MHz at fast), with
*          the gaps of the 960 case
* Edges of ckr before the first fref edge come from the retimer's power-up
* state, and the script skips them. The operating point of the TSPC flops'
* floating nodes does not always converge, so every run starts from zero
* with its supplies up.
*
* The step is capped at 1/20 of a DCO period at 961.3 MHz (52 ps) and at
* 1/40 at 345 MHz (72 ps). Every bit is read about half a period from its
* change, so the cap need not give the 50 steps a cycle of a frequency
* measurement. At 345 MHz a cap of 1/20 stopped with a time step too small.
* A reset drops the solver option, so KLU is set again after each one.
.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option numdgt=10

let step = @vperiod[dc]/20
let stop = @vstop[dc]
set stop = "$&stop"
tran $&step $&stop uic
rusage time
wrdata counter_960.txt v(ckv) v(ckr) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0) v(wrap1) v(wrap0) v(lead)

* Supply power over the whole run at 961.3 MHz
meas tran i_counter avg i(vdd_counter) from=5n to=$stop
meas tran i_retimer avg i(vdd_retimer) from=5n to=$stop
let half = v(half)[0]
let power_mw = -1000*i_counter*2*half
let retimer_power_mw = -1000*i_retimer*2*half
set power_mw = "$&power_mw"
set retimer_power_mw = "$&retimer_power_mw"
destroy all

alterparam fckv = 345meg
alterparam gap1 = 7.23
alterparam gap2 = 7.67
alterparam gap3 = 6.38
alterparam gap4 = 6.91
alterparam gap5 = 6.14
alterparam gap6 = 6.52
alterparam high1 = 3
alterparam high2 = 3
alterparam high3 = 3
alterparam high5 = 3
alterparam high6 = 3
alterparam high7 = 3
reset
option klu
let step = @vperiod[dc]/40
let stop = @vstop[dc]
tran $&step $&stop uic
rusage time
wrdata counter_low.txt v(ckv) v(ckr) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0) v(wrap1) v(wrap0) v(lead)
destroy all

* The temperature is set after the reset, which would restore the corner's.
alterparam fckv = 961.3meg
alterparam gap1 = 19.23
alterparam gap2 = 32.61
alterparam gap3 = 97.86
alterparam gap4 = 6.91
alterparam gap5 = 63.52
alterparam gap6 = 12.52
alterparam high1 = 8
alterparam high2 = 8
alterparam high3 = 8
alterparam high5 = 8
alterparam high6 = 8
alterparam high7 = 3
reset
option klu
option temp=-40
let step = @vperiod[dc]/20
let stop = @vstop[dc]
tran $&step $&stop uic
rusage time
wrdata counter_cold.txt v(ckv) v(ckr) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0) v(wrap1) v(wrap0) v(lead)
destroy all

* The top case follows f_max_mhz of dco_tuning at each corner (commit
* 715e66a), picked by the supply: 1019.6 MHz at 1.14 V (slow), 1355.8 MHz at
* 1.20 V (tt) and 1660.1 MHz at 1.26 V (fast). The counter need not count
* faster than the DCO of its corner runs, and it misses carries at 1.66 GHz
* at the slow corner.
let supply = @vdd_bench[dc]
let ftop = 1355.8e6
if supply < 1.17
  let ftop = 1019.6e6
end
if supply > 1.23
  let ftop = 1660.1e6
end
let top_mhz = ftop/1e6
set top_mhz = "$&top_mhz"
alterparam fckv = $&ftop
alterparam gap2 = 25.67
alterparam gap3 = 9.38
alterparam gap5 = 33.14
alterparam high7 = 8
reset
option klu
let step = @vperiod[dc]/20
let stop = @vstop[dc]
tran $&step $&stop uic
rusage time
wrdata counter_top.txt v(ckv) v(ckr) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0) v(wrap1) v(wrap0) v(lead)

echo "power_mw = $power_mw"
echo "retimer_power_mw = $retimer_power_mw"
echo "top_mhz = $top_mhz"

* CPU time of the simulator process
shell python3 $ROOT/measure/process_cpu.py
.endc

.end
