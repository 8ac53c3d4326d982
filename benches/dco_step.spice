DCO step: phase kick and settling at fine-code carries
* ============================================================================
* dco_step.spice      DCO fine-code steps across the carries
* ============================================================================

.options method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsup    vsup   0      {vdd}
rsupa   vsup   vdda   1
rsupd   vsup   vdd    1

* ----------------------------------------------------------------------------
* Bias and DCO
* ----------------------------------------------------------------------------

xbias   vdda   vbp    vdda   0      bias
xdco    vbp    band4 band3 band2 band1 band0
+       fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+       ckv_tdc ckv_cnt ckv_out vdda 0 dco

* The ring's supply starts near its running level, which the control section
* measures before the step run. A step of it at the start reaches vbp through
* the head's gate-drain capacitance and drifts the period for microseconds.
.param vring_start={vdd-0.15}
.ic v(xdco.n0)=0 v(xdco.n1)={vdd} v(xdco.vring)={vring_start}

* ----------------------------------------------------------------------------
* Tap loads
* ----------------------------------------------------------------------------

cl_tdc  ckv_tdc 0     10f      $ TDC first inverter
cl_cnt  ckv_cnt 0     40f      $ TSPC counter and retimer clocks
cl_out  ckv_out 0     5f       $ output buffer input
cw_tdc  ckv_tdc 0     4f       $ 20 um, DCO tap to TDC chain
cw_cnt  ckv_cnt 0     6f       $ 30 um, DCO tap to counter and retimer
cw_out  ckv_out 0     4f       $ 20 um, DCO tap to output buffer

* ----------------------------------------------------------------------------
* Bank drivers
* ----------------------------------------------------------------------------

* Band bits are set by the control section. The fine code steps through
* 127, 128, 127, 63, 64 and 63 at 60, 100, 140, 200 and 240 ns, with 50 ps
* edges. Code 63 is held for 60 ns because the period settles slowly after a
* step of 64 codes.
vband4  cb4    0      0
vband3  cb3    0      0
vband2  cb2    0      0
vband1  cb1    0      0
vband0  cb0    0      0
vfine7  cf7    0      pwl(0 0      60n 0      60.05n {vdd}  100n {vdd}  100.05n 0)
vfine6  cf6    0      pwl(0 {vdd}  60n {vdd}  60.05n 0      100n 0      100.05n {vdd}
+                         140n {vdd}  140.05n 0  200n 0  200.05n {vdd}  240n {vdd}  240.05n 0)
vfine5  cf5    0      pwl(0 {vdd}  60n {vdd}  60.05n 0      100n 0      100.05n {vdd}
+                         200n {vdd}  200.05n 0  240n 0  240.05n {vdd})
vfine4  cf4    0      pwl(0 {vdd}  60n {vdd}  60.05n 0      100n 0      100.05n {vdd}
+                         200n {vdd}  200.05n 0  240n 0  240.05n {vdd})
vfine3  cf3    0      pwl(0 {vdd}  60n {vdd}  60.05n 0      100n 0      100.05n {vdd}
+                         200n {vdd}  200.05n 0  240n 0  240.05n {vdd})
vfine2  cf2    0      pwl(0 {vdd}  60n {vdd}  60.05n 0      100n 0      100.05n {vdd}
+                         200n {vdd}  200.05n 0  240n 0  240.05n {vdd})
vfine1  cf1    0      pwl(0 {vdd}  60n {vdd}  60.05n 0      100n 0      100.05n {vdd}
+                         200n {vdd}  200.05n 0  240n 0  240.05n {vdd})
vfine0  cf0    0      pwl(0 {vdd}  60n {vdd}  60.05n 0      100n 0      100.05n {vdd}
+                         200n {vdd}  200.05n 0  240n 0  240.05n {vdd})

* Every pin is driven by sg13g2_inv_1 then sg13g2_inv_2, as from the logic
xib4    db4    cb4    vdd    0      sg13g2_inv_1
xib3    db3    cb3    vdd    0      sg13g2_inv_1
xib2    db2    cb2    vdd    0      sg13g2_inv_1
xib1    db1    cb1    vdd    0      sg13g2_inv_1
xib0    db0    cb0    vdd    0      sg13g2_inv_1
xif7    df7    cf7    vdd    0      sg13g2_inv_1
xif6    df6    cf6    vdd    0      sg13g2_inv_1
xif5    df5    cf5    vdd    0      sg13g2_inv_1
xif4    df4    cf4    vdd    0      sg13g2_inv_1
xif3    df3    cf3    vdd    0      sg13g2_inv_1
xif2    df2    cf2    vdd    0      sg13g2_inv_1
xif1    df1    cf1    vdd    0      sg13g2_inv_1
xif0    df0    cf0    vdd    0      sg13g2_inv_1

xob4    band4  db4    vdd    0      sg13g2_inv_2
xob3    band3  db3    vdd    0      sg13g2_inv_2
xob2    band2  db2    vdd    0      sg13g2_inv_2
xob1    band1  db1    vdd    0      sg13g2_inv_2
xob0    band0  db0    vdd    0      sg13g2_inv_2
xof7    fine7  df7    vdd    0      sg13g2_inv_2
xof6    fine6  df6    vdd    0      sg13g2_inv_2
xof5    fine5  df5    vdd    0      sg13g2_inv_2
xof4    fine4  df4    vdd    0      sg13g2_inv_2
xof3    fine3  df3    vdd    0      sg13g2_inv_2
xof2    fine2  df2    vdd    0      sg13g2_inv_2
xof1    fine1  df1    vdd    0      sg13g2_inv_2
xof0    fine0  df0    vdd    0      sg13g2_inv_2

* ----------------------------------------------------------------------------
* Band search and step run
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Results live in the const plot, which every destroy leaves in place
setplot const
let vsupply = vector(2)
let freq    = vector(32)
let period  = vector(2)
let vstart  = vector(2)

op
rusage time
let vsupply[0] = v(vsup)
destroy all
let vmid = 0.5*vsupply[0]

* Band nearest 900 MHz at code 127, by bisection. The search transients end
* before the first code step. A 10 ps step holds 50 points a period up to
* 2 GHz, well above the bands that the bisection probes at any corner.
let low  = 0
let high = 31
let probe = 15
while high - low > 1
  let rest = probe
  let j = 0
  while j < 5
    let level = vsupply[0]*(rest - 2*floor(rest/2))
    alter vband$&j dc = $&level
    let rest = floor(rest/2)
    let j = j + 1
  end
  tran 10p 24n 0 10p
  rusage time
  meas tran t_first when v(ckv_out)=$&vmid rise=4
  meas tran t_last  when v(ckv_out)=$&vmid rise=10
  let freq[probe] = 6e-6/(t_last - t_first)
  destroy all
  if freq[probe] > 900
    let high = probe
  else
    let low = probe
  end
  let probe = floor((low + high)/2)
end

let band = low
if abs(freq[high] - 900) < abs(freq[low] - 900)
  let band = high
end
let rest = band
let j = 0
while j < 5
  let level = vsupply[0]*(rest - 2*floor(rest/2))
  alter vband$&j dc = $&level
  let rest = floor(rest/2)
  let j = j + 1
end
let band_900 = band
let f_start = freq[band]
echo "band_900 = $&band_900"
echo "f_start_mhz = $&f_start"

* Running level of the ring's supply at the band, then the circuit is
* reloaded to start from it, and the band is set again
tran 10p 30n 0 10p
rusage time
meas tran vring_run avg v(xdco.vring) from=10n to=30n
let vstart[0] = vring_run
destroy all
let vring_start = vstart[0]
alterparam vring_start = $&vring_start
reset
let rest = band
let j = 0
while j < 5
  let level = vsupply[0]*(rest - 2*floor(rest/2))
  alter vband$&j dc = $&level
  let rest = floor(rest/2)
  let j = j + 1
end
echo "vring_start = $&vring_start"

* Step run at 1/200 of the period. At 1/100 the settled periods scatter
* 0.34 LSB rms, which reads as settling several nanoseconds late.
let period[0] = 1e-6/freq[band]
let tmax = period[0]/200
tran $&tmax 280n 0 $&tmax
rusage time

set wr_singlescale
set wr_vecnames
wrdata dco_step.txt v(ckv_out) v(cf7) v(cf6) v(cf5) v(cf4) v(cf3) v(cf2) v(cf1) v(cf0)

* CPU time of the simulator process
shell python3 $ROOT/measure/process_cpu.py
.endc

.end
