Output buffer edges, duty cycle and power at 960 MHz from the DCO
* ============================================================================
* out_buffer.spice      Edges, duty cycle and power of out_buffer
* ============================================================================

.option method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsup     vsup     0      {vdd}
rsupa    vsup     vdda   1
rsupd    vsup     vdd    1
vsupply  vddo_src 0      {vdd}
rsupply  vddo_src vddo   1
vss      vss      0      0

* Supply read back by the control block
vlevel   level    0      {vdd}

* ----------------------------------------------------------------------------
* Bias and DCO
* ----------------------------------------------------------------------------

xbias    vdda vbp vdda vss bias
xdco     vbp  band4 band3 band2 band1 band0
+        fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+        ckv_tdc ckv_cnt in vdda vss dco

* Start the ring from a defined state, its supply near the running level
.ic v(xdco.n0)=0 v(xdco.n1)={vdd} v(xdco.vring)={vdd-0.15}

* Other taps, loaded as in pll_analog
cl_tdc   ckv_tdc  vss    10f    $ TDC first inverter
cl_cnt   ckv_cnt  vss    40f    $ TSPC counter and retimer clocks
cw_tdc   ckv_tdc  vss    4f     $ 20 um, DCO tap to TDC chain
cw_cnt   ckv_cnt  vss    6f     $ 30 um, DCO tap to counter and retimer
cw_in    in       vss    4f     $ 20 um, DCO tap to buffer

* Band bits from the control block, fine code 128, through the logic's
* driver inverters
vband4   cb4      0      0
vband3   cb3      0      0
vband2   cb2      0      0
vband1   cb1      0      0
vband0   cb0      0      0
xib4     db4      cb4    vdd vss sg13g2_inv_1
xib3     db3      cb3    vdd vss sg13g2_inv_1
xib2     db2      cb2    vdd vss sg13g2_inv_1
xib1     db1      cb1    vdd vss sg13g2_inv_1
xib0     db0      cb0    vdd vss sg13g2_inv_1
xob4     band4    db4    vdd vss sg13g2_inv_2
xob3     band3    db3    vdd vss sg13g2_inv_2
xob2     band2    db2    vdd vss sg13g2_inv_2
xob1     band1    db1    vdd vss sg13g2_inv_2
xob0     band0    db0    vdd vss sg13g2_inv_2
rfine7   vdd      fine7  1k
rfine6   fine6    vss    1k
rfine5   fine5    vss    1k
rfine4   fine4    vss    1k
rfine3   fine3    vss    1k
rfine2   fine2    vss    1k
rfine1   fine1    vss    1k
rfine0   fine0    vss    1k

* ----------------------------------------------------------------------------
* Cell and its load
* ----------------------------------------------------------------------------

xout     in out vddo vss out_buffer

cload    out      vss    1p     $ clock-tree root
cw_out   out      vss    10f    $ 50 um, buffer to the tree root

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* The band is the lowest whose frequency at fine code 128 reaches 960 MHz,
* found by bisection over short runs. Every band's frequency rises with its
* code.
.control
set num_threads=1
setplot const
let low  = 0
let high = 31
let found = vector(2)
let supply = vector(2)
op
rusage time
let supply[0] = v(level)
destroy all
let vdd_level = supply[0]
let vmid = vdd_level/2

while low < high
  let band = floor((low + high)/2)
  let rest = band
  let j = 0
  while j < 5
    let level = vdd_level*(rest - 2*floor(rest/2))
    alter vband$&j dc = $&level
    let rest = floor(rest/2)
    let j = j + 1
  end
  tran 20p 20n 0 20p
  rusage time
  meas tran t_first when v(in)=$&vmid rise=3
  meas tran t_last  when v(in)=$&vmid rise=6
  let found[0] = 3e-6/(t_last - t_first)
  destroy all
  if found[0] < 960
    let low = band + 1
  else
    let high = band
  end
end

let rest = low
let j = 0
while j < 5
  let level = vdd_level*(rest - 2*floor(rest/2))
  alter vband$&j dc = $&level
  let rest = floor(rest/2)
  let j = j + 1
end
let band_960 = low
set band_960 = "$&band_960"

tran 5p 20n 0 5p
rusage time
let vmid  = v(level)[0]/2
let vlow  = 0.2*v(level)[0]
let vhigh = 0.8*v(level)[0]

* Output cycles 10 to 14, after the ring and the chain have settled. The
* ring may start on either edge, so each fall is the first after its rise.
meas tran t_r10    when v(out)=vmid rise=10
meas tran t_r14    when v(out)=vmid rise=14
meas tran t_f14    when v(out)=vmid fall=1 td=$&t_r14
meas tran t_rise   trig v(out) val=vlow  rise=11 targ v(out) val=vhigh rise=11
meas tran t_fall   trig v(out) val=vhigh fall=1 td=$&t_r10 targ v(out) val=vlow fall=1 td=$&t_r10
meas tran t_in10   when v(in)=vmid rise=10
meas tran t_in14   when v(in)=vmid rise=14
meas tran t_inf14  when v(in)=vmid fall=1 td=$&t_in14
meas tran i_supply avg i(vsupply) from=t_r10 to=t_r14

let t_span       = t_r14 - t_r10
let edge_ps     = (t_rise + t_fall + abs(t_rise - t_fall))/2*1e12
let duty_pct    = (t_f14 - t_r14)/(t_span/4)*100
let tap_duty_pct = (t_inf14 - t_in14)/((t_in14 - t_in10)/4)*100
let freq_mhz    = 4e-6/t_span
let power_mw    = -i_supply*v(level)[0]*1e3
echo "edge_ps = $&edge_ps"
echo "duty_pct = $&duty_pct"
echo "tap_duty_pct = $&tap_duty_pct"
echo "freq_mhz = $&freq_mhz"
echo "band_960 = $band_960"
echo "power_mw = $&power_mw"

* CPU time of the simulator process
shell python3 $ROOT/measure/process_cpu.py
.endc

.end
