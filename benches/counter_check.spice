Counter check at 1.2 GHz
* ============================================================================
* counter_check.spice      Count errors and power of the counter
* ============================================================================

.param fckv  = 1.2g
.param fref  = 50meg
.param tckv  = {1/fckv}
.param tref  = {1/fref}
.param tedge = 150p
.param tlead = {10*tckv - 0.25*tckv}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd_bench   vdd       0 {vdd}
vdd_counter vdd_cnt   0 {vdd}
vdd_retimer vdd_ret   0 {vdd}
vss         vss       0 0

* Constants read back by the control block
vhalf       half      0 {vdd/2}
vratio      ratio     0 {fckv/fref}
vlead       lead      0 {tlead}

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

* DCO tap stand-in. The kit inverter gives edges of about 100 ps into the
* counter, the retimer and 30 um of wire.
vckv   ckv_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tckv/2 - tedge} {tckv})
rckv   ckv_src ckv_in 100
xckv   ckv ckv_in vdd vss sg13g2_inv_1
cw_ckv ckv vss 6f                   $ 30 um, DCO tap to counter and retimer

* Reference buffer stand-in, rising a quarter period ahead of a ckv fall
vref   ref_src 0 pulse({vdd} 0 {tlead} 200p 200p {tref/2 - 200p} {tref})
rref   ref_src ref_in 100
xref   fref ref_in vdd vss sg13g2_inv_1
cw_ref fref vss 8f                  $ 40 um, buffer to TDC driver and retimer

* ----------------------------------------------------------------------------
* Retimer and counter
* ----------------------------------------------------------------------------

xretimer fref ckv ckr vdd_ret vss retimer
xcounter ckv ckr cnt4 cnt3 cnt2 cnt1 cnt0 wrap1 wrap0 vdd_cnt vss counter

* Logic inputs
cw_ckr   ckr  vss 20f               $ 100 um, retimer to counter and logic
c_ckr    ckr  vss 10f
c_cnt4   cnt4 vss 5f
c_cnt3   cnt3 vss 5f
c_cnt2   cnt2 vss 5f
c_cnt1   cnt1 vss 5f
c_cnt0   cnt0 vss 5f
c_wrap1  wrap1 vss 5f
c_wrap0  wrap0 vss 5f

.option method=trap

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Ten samples at 1.2 GHz. Edges of ckr before the first fref edge come from
* the retimer's power-up state and are skipped.
tran 16p 202n
let half  = v(half)[0]
let ratio = v(ratio)[0]
let start = v(lead)[0]
let offsets = vector(10)
let k = 0
while k < 10
  let n = k + 1
  meas tran t_sample when v(ckr)=$&half fall=$&n td=$&start
  let t_read = t_sample - 50e-12
  meas tran b4 find v(cnt4) at=$&t_read
  meas tran b3 find v(cnt3) at=$&t_read
  meas tran b2 find v(cnt2) at=$&t_read
  meas tran b1 find v(cnt1) at=$&t_read
  meas tran b0 find v(cnt0) at=$&t_read
  let code = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
  let offset = code - ratio*n
  let offsets[k] = offset - 32*floor(offset/32)
  echo "sample $&n code $&code"
  let k = k + 1
end

* The offset that most samples share comes from the counter's start state.
let votes = vector(32)*0
let k = 0
while k < 10
  let j = offsets[k]
  let votes[j] = votes[j] + 1
  let k = k + 1
end
let best = 0
let j = 0
while j < 32
  if votes[j] gt votes[best]
    let best = j
  end
  let j = j + 1
end
let count_errors = 10 - votes[best]
set count_errors = "$&count_errors"

meas tran i_fast avg i(vdd_counter) from=20n to=200n
let power_fast = -1000*i_fast*2*half
set power_fast = "$&power_fast"

* Power at 900 MHz, two reference periods after settling
alterparam fckv = 900meg
reset
tran 20p 62n
let half = v(half)[0]
meas tran i_counter avg i(vdd_counter) from=20n to=60n
meas tran i_retimer avg i(vdd_retimer) from=20n to=60n
let power_mw = -1000*i_counter*2*half
let retimer_power_mw = -1000*i_retimer*2*half

echo "count_errors = $count_errors"
echo "power_mw = $&power_mw"
echo "power_1g2_mw = $power_fast"
echo "retimer_power_mw = $&retimer_power_mw"
.endc

.end
