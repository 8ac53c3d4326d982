TDC transfer: step, span, power and sampler decisions
* ============================================================================
* tdc_transfer.spice      TDC step, span, power and decision check
* ============================================================================

.options method=trap

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* ckv at 900 MHz. fref at 2.2 ckv periods, so that five conversions step the
* reference edge through the ckv period in fifths.
.param tckv   = {1/900e6}
.param tref   = {2.2*tckv}
.param edge   = 100p
.param tckv0  = 0.2n
.param tref0  = 6.2n

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vsup  vsup 0    {vdd}
rsup  vsup vdd  1

* ----------------------------------------------------------------------------
* Clock sources
* ----------------------------------------------------------------------------

* Both clocks pass through a kit inverter, standing in for the DCO tap buffer
* and the reference buffer. The fref source starts high so that the pin rises
* at tref0.
vckv   ckv_src 0 pulse(0 {vdd} {tckv0} {edge} {edge} {tckv/2-edge} {tckv})
xbckv  ckv ckv_src vdd 0 sg13g2_inv_2
cw_ckv ckv 0 4f                    $ 20 um from the DCO tap

vref   ref_src 0 pulse({vdd} 0 {tref0} {edge} {edge} {tref/2-edge} {tref})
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

* Start from zero without an operating point, because the forty bistable
* latches and their loads defeat gmin and source stepping at ss and -40 C.
tran 10p 18.2n uic

let tckv  = 1/900e6
let tref  = 2.2*tckv
let tref0 = 6.2e-9
let twave = 0.2e-9 + 2*tckv
let vsupply = mean(v(vsup))
let vmid  = 0.5*vsupply

* A failed meas keeps its previous value, so each result is preset to a
* sentinel and the figures are withheld if any one is missed.
let missing = 0

* Step from one rising and one falling ckv wave, each tap found after the
* previous one because two or three waves travel the chain at once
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
let step_ps = 1e12*mean(steps)
let span_ps = 40*step_ps

* Power with fref idle and with fref running, scaled to a 50 MHz reference
let tidle = twave + 0.6e-9
let tidle_end = tidle + 2*tckv
let i_idle = 1
meas tran i_idle avg i(vsup) from=$&tidle to=$&tidle_end
let missing = missing + (i_idle gt 0)
let tbusy = tref0 - 0.3e-9
let tbusy_end = tbusy + 5*tref
let i_busy = 1
meas tran i_busy avg i(vsup) from=$&tbusy to=$&tbusy_end
let missing = missing + (i_busy gt 0)
let p_idle = -vsupply*i_idle
let e_conv = -vsupply*(i_busy - i_idle)*tref
let power_mw = 1e3*(p_idle + e_conv*50e6)

* Decisions: every bit whose two taps hold their order from one step before
* to three steps after the sampler clock edge must match q, read 1 ns after
* the fref edge. Bits that the ckv edge crosses within that window are not
* judged, since the sampling aperture lies inside it.
let q_errors = 0
let q_checked = 0
let conv = 0
while conv < 5
  let tfrom = tref0 - 0.2e-9 + conv*tref
  let ref_edge = -1
  let clk_edge = -1
  meas tran ref_edge when v(fref)=$&vmid rise=1 td=$&tfrom
  meas tran clk_edge when v(xtdc.clk0)=$&vmid rise=1 td=$&tfrom
  let missing = missing + (ref_edge lt 0) + (clk_edge lt 0)
  let tearly = clk_edge - step_ps*1e-12
  let tlate  = clk_edge + 3*step_ps*1e-12
  let tread  = ref_edge + 1e-9
  let k = 0
  while k < 40
    let kn = k + 1
    let va = -9
    let vb = -9
    meas tran va find v(xtdc.tap$&k) at=$&tearly
    meas tran vb find v(xtdc.tap$&kn) at=$&tearly
    let missing = missing + (va lt -1) + (vb lt -1)
    let early = va gt vb
    let va = -9
    let vb = -9
    meas tran va find v(xtdc.tap$&k) at=$&tlate
    meas tran vb find v(xtdc.tap$&kn) at=$&tlate
    let missing = missing + (va lt -1) + (vb lt -1)
    let late = va gt vb
    let vq = -9
    meas tran vq find v(q$&k) at=$&tread
    let missing = missing + (vq lt -1)
    let bit = vq gt vmid
    if early eq late
      let q_checked = q_checked + 1
      if bit ne early
        let q_errors = q_errors + 1
      end
    end
    let k = k + 1
  end
  let conv = conv + 1
end

if missing eq 0
  echo "step_ps = $&step_ps"
  echo "span_ps = $&span_ps"
  echo "power_mw = $&power_mw"
  echo "q_errors = $&q_errors"
  echo "q_checked = $&q_checked"
else
  echo "tdc_transfer: $&missing measurements missed, no figures printed"
end
.endc

.end
