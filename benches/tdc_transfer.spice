TDC transfer: step, span, power and code density
* ============================================================================
* tdc_transfer.spice      TDC step, span, power and code-density ramp
* ============================================================================

.options method=trap

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* ckv runs free at 900 MHz. fref runs at one ckv period plus ramp, so that
* each conversion samples ckv ramp later than the one before. The control
* block sets ramp to 1/8 of the step measured at the corner.
.param tckv   = {1/900e6}
.param ramp   = 5p
.param tref   = {tckv + ramp}
.param tckv0  = 0.25n
.param tref0  = 8.25n

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vsup  vsup 0    {vdd}
rsup  vsup vdd  1

* The first inverter of each clock sees a sine and draws crowbar current,
* so it has its own supply, outside the measured power.
vpre  vpre 0    {vdd}

* ----------------------------------------------------------------------------
* Clock sources
* ----------------------------------------------------------------------------

* Each clock is a sine squared up by two kit inverters, standing in for the
* DCO tap buffer and the reference buffer. A pulse source would set four
* breakpoints a period, after each of which ngspice restarts from a tenth of
* the step, and that cost a fifth of the ramp's time points. Behavioural
* sources were tried as well and fail at the first step with KLU.
vckv   ckv_sine 0 sin({vdd/2} {vdd/2} {1/tckv} 0 0 {180 - 360*tckv0/tckv})
xpckv  ckv_src ckv_sine vpre 0 sg13g2_inv_1
xbckv  ckv ckv_src vdd 0 sg13g2_inv_2
cw_ckv ckv 0 4f                    $ 20 um from the DCO tap

* ref_sine holds at 0 up to the sine's delay, so the fref pin is low until
* it first rises at tref0.
vref   ref_sine 0 sin({vdd/2} {vdd/2} {1/tref} {tref0 - tref/4} 0 -90)
xpref  ref_src ref_sine vpre 0 sg13g2_inv_1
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
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
option klu
let missing = 0

* Step and idle power, fref held low. The run lasts 8 ns so that the second
* wave reaches tap 40 at steps up to 115 ps.
save v(xtdc.tap0) v(xtdc.tap1) v(xtdc.tap2) v(xtdc.tap3) v(xtdc.tap4) v(xtdc.tap5) v(xtdc.tap6) v(xtdc.tap7) v(xtdc.tap8) v(xtdc.tap9) v(xtdc.tap10) v(xtdc.tap11) v(xtdc.tap12) v(xtdc.tap13) v(xtdc.tap14) v(xtdc.tap15) v(xtdc.tap16) v(xtdc.tap17) v(xtdc.tap18) v(xtdc.tap19) v(xtdc.tap20) v(xtdc.tap21) v(xtdc.tap22) v(xtdc.tap23) v(xtdc.tap24) v(xtdc.tap25) v(xtdc.tap26) v(xtdc.tap27) v(xtdc.tap28) v(xtdc.tap29) v(xtdc.tap30) v(xtdc.tap31) v(xtdc.tap32) v(xtdc.tap33) v(xtdc.tap34) v(xtdc.tap35) v(xtdc.tap36) v(xtdc.tap37) v(xtdc.tap38) v(xtdc.tap39) v(xtdc.tap40) i(vsup) v(vsup)
tran 10p 8n

let tckv  = 1/900e6
let twave = 0.2e-9 + 2*tckv
let vsupply = mean(v(vsup))
let vmid  = 0.5*vsupply

* A failed meas keeps its previous value, so each result is preset to a
* sentinel and the figures are withheld if any one is missed.
* Two or three waves travel the chain at once, so each tap is found after
* the previous one.
let steps = vector(2)
let wave = 0
while wave < 2
  let tfrom = twave + wave*tckv/2
  let tap_first = -1
  meas tran tap_first when v(xtdc.tap0)=$&vmid cross=1 td=$&tfrom
  let missing = missing + (tap_first lt 0)
  let tprev = tap_first
  let k = 1
  while k < 41
    let tap_cross = -1
    meas tran tap_cross when v(xtdc.tap$&k)=$&vmid cross=1 td=$&tprev
    let missing = missing + (tap_cross lt 0)
    let tprev = tap_cross
    let k = k + 1
  end
  let steps[wave] = (tprev - tap_first)/40
  let wave = wave + 1
end
let step = mean(steps)
let step_ps = 1e12*step
let span_ps = 40*step_ps

let tidle = 8e-9 - 2*tckv
let i_idle = 1
meas tran i_idle avg i(vsup) from=$&tidle to=8e-9
let missing = missing + (i_idle gt 0)

* Ramp over one ckv period and two steps, after a warm-up in which the
* samplers settle from their operating point to the conversion rate. The
* first fref edge is placed so that the first counted conversion samples,
* at tt, the ckv phase of the deck with pulse sources. The results of the
* first run are kept as variables, since its vectors are out of reach once
* the second run is the current plot.
set warmup_ns = 20
set tmax = 10p
let ramp = step/8
let tref = tckv + ramp
let warmup = ceil($warmup_ns*1e-9/tref)
let tstart = 2.9232e-9 + (18 - warmup)*ramp
let conversions = warmup + ceil((tckv + 2*step)/ramp)
let tstop = tstart + conversions*tref + 0.5e-9
set ramp = $&ramp
set tref = $&tref
set tstart = $&tstart
set tstop = $&tstop
set conversions = $&conversions
set warmup = $&warmup
set vsupply = $&vsupply
set i_idle = $&i_idle
set step_ps = $&step_ps
set span_ps = $&span_ps
set missing = $&missing

* alter keeps the circuit and its last solution, where alterparam and reset
* would start the operating point again, which fails at ss and -40 C.
let fref_hz = 1/tref
let tdelay = tstart - tref/4
let vhalf = vsupply/2
alter @vref[sin] = [ $&vhalf $&vhalf $&fref_hz $&tdelay 0 -90 ]
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(fref) i(vsup)
tran $tmax $tstop

* Power at a 50 MHz reference, from the energy of a conversion
let missing = $missing
let tbusy = $tstart - 0.3e-9
let i_busy = 1
meas tran i_busy avg i(vsup) from=$&tbusy to=$tstop
let missing = missing + (i_busy gt 0)
let p_idle = -$vsupply*$i_idle
let e_conv = -$vsupply*(i_busy - $i_idle)*$tref
let power_mw = 1e3*(p_idle + e_conv*50e6)

set numdgt=14
set wr_singlescale
set wr_vecnames
wrdata tdc_ramp.txt v(fref) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39)

let ramp_ps = 1e12*$ramp
let tckv_ps = 1e12/900e6
let tref_ps = 1e12*$tref
if missing eq 0
  echo "step_ps = $step_ps"
  echo "span_ps = $span_ps"
  echo "power_mw = $&power_mw"
  echo "ramp_ps = $&ramp_ps"
  echo "tckv_ps = $&tckv_ps"
  echo "conversions = $conversions"
  echo "warmup = $warmup"
  echo "tref_ps = $&tref_ps"
else
  echo "tdc_transfer: $&missing measurements missed, no figures printed"
end

* Analysis time and time points
rusage time traniter tranpoints accept rejected

* CPU time of the simulator process
shell python3 $ROOT/measure/process_cpu.py
.endc

.end
