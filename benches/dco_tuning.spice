DCO tuning: band coverage, overlap, fine step and power
* ============================================================================
* dco_tuning.spice      DCO band and fine tuning sweep
* ============================================================================

.options method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsup    vsup   0      {vdd}
rsupa   vsup   vdda   1
rsupd   vsup   vdd    1

* Current probe for the DCO alone, so that the bias is left out of power_mw
vprobe  vdda   vdda_dco 0

* ----------------------------------------------------------------------------
* Bias and DCO
* ----------------------------------------------------------------------------

xbias   vdda   vbp    vdda   0      bias
xdco    vbp    band4 band3 band2 band1 band0
+       fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+       ckv_tdc ckv_cnt ckv_out vdda_dco 0 dco

* Start the ring from a defined state instead of its metastable point, with
* its supply near the running level because the decoupling settles slowly
.ic v(xdco.n0)=0 v(xdco.n1)={vdd} v(xdco.vring)={vdd-0.15}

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

* Code bits are set by the control loop below. Each pin is driven by
* sg13g2_inv_1 then sg13g2_inv_2, as from the logic.
vband4  cb4    0      0
vband3  cb3    0      0
vband2  cb2    0      0
vband1  cb1    0      0
vband0  cb0    0      0
vfine7  cf7    0      0
vfine6  cf6    0      0
vfine5  cf5    0      0
vfine4  cf4    0      0
vfine3  cf3    0      0
vfine2  cf2    0      0
vfine1  cf1    0      0
vfine0  cf0    0      0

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
* Sweep
* ----------------------------------------------------------------------------

* Bands are swept from 31 down, so that the previous band's period bounds
* the time step of the next one. A band step is under 10 %, so 16 periods of
* the previous band hold the 14 rising edges that are needed.
.control
set num_threads=1

* Results live in the const plot, which every destroy leaves in place
setplot const
let vsupply = vector(2)
let last    = vector(2)
let top     = vector(2)
let freq0   = vector(32)
let freq128 = vector(32)
let freq255 = vector(32)
let pwr128  = vector(32)
let codes   = vector(3)
let codes[1] = 128
let codes[2] = 255

op
let vsupply[0] = v(vsup)
destroy all
let vmid = 0.5*vsupply[0]

let run = 0
while run < 3

  * Fine code
  let rest = codes[run]
  let j = 0
  while j < 8
    let level = vsupply[0]*(rest - 2*floor(rest/2))
    alter vfine$&j dc = $&level
    let rest = floor(rest/2)
    let j = j + 1
  end

  * First band of a pass, from the last pass's band 31 and a higher code
  if run eq 0
    let tstep = 9e-12
    let tstop = 18e-9
  else
    let tstep = 0.85*top[0]/50
    let tstop = 16*top[0]
  end

  let band = 31
  while band >= 0
    let rest = band
    let j = 0
    while j < 5
      let level = vsupply[0]*(rest - 2*floor(rest/2))
      alter vband$&j dc = $&level
      let rest = floor(rest/2)
      let j = j + 1
    end

    * Three cycles of start-up, then ten measured
    tran $&tstep $&tstop 0 $&tstep
    meas tran t_first when v(ckv_cnt)=$&vmid rise=4
    meas tran t_last  when v(ckv_cnt)=$&vmid rise=14
    meas tran i_dco   avg i(vprobe) from=$&t_first to=$&t_last
    let last[0] = (t_last - t_first)/10
    if band eq 31
      let top[0] = last[0]
    end
    if run eq 0
      let freq0[band] = 1e-6/last[0]
    end
    if run eq 1
      let freq128[band] = 1e-6/last[0]
      let pwr128[band] = 1e3*vsupply[0]*i_dco
    end
    if run eq 2
      let freq255[band] = 1e-6/last[0]
    end
    destroy all

    let tstep = last[0]/50
    let tstop = 16*last[0]
    let band = band - 1
  end
  let run = run + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

echo "band   fine 0   fine 128   fine 255   (MHz)"
let band = 0
while band < 32
  let fa = freq0[band]
  let fb = freq128[band]
  let fc = freq255[band]
  echo "$&band $&fa $&fb $&fc"
  let band = band + 1
end

let f_min_mhz = vecmin(freq0)
let f_max_mhz = vecmax(freq255)

* Overlap of each pair of bands that reaches into 720 to 960 MHz
let overlap_pct = 1000
let band = 0
while band < 31
  let upper = band + 1
  if freq255[upper] ge 720 and freq0[band] le 960
    let range = freq255[band] - freq0[band]
    let ovl = 100*(freq255[band] - freq0[upper])/range
    if ovl < overlap_pct
      let overlap_pct = ovl
    end
  end
  let band = band + 1
end

* Fine step and power at the band nearest 900 MHz
let best = 0
let band = 0
while band < 32
  if abs(freq128[band] - 900) < abs(freq128[best] - 900)
    let best = band
  end
  let band = band + 1
end
let fine_lsb_mhz = (freq255[best] - freq0[best])/255
let power_mw = pwr128[best]
let band_900 = best

echo "f_min_mhz = $&f_min_mhz"
echo "f_max_mhz = $&f_max_mhz"
echo "overlap_pct = $&overlap_pct"
echo "fine_lsb_mhz = $&fine_lsb_mhz"
echo "power_mw = $&power_mw"
echo "band_900 = $&band_900"
.endc

.end
