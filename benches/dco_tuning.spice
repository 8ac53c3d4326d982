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
* its supply at the running level that the control section measures first. A
* step of the supply at the start reaches vbp through the head's gate-drain
* capacitance and drifts the head current for microseconds behind the bias
* filter.
.param vring_start = {vdd-0.3}
.ic v(xdco.n0)=0 v(xdco.n1)={vdd} v(xdco.vring)={vring_start}

* Copy of the DCO head, biased from the head's measured voltages to read its
* saturation voltage. Its geometry must equal xhead in cells/dco.spice.
vprobe_s probe_s 0 {vdd}
vprobe_g probe_g 0 {vdd}
vprobe_d probe_d 0 {vdd}
xprobe  probe_d probe_g probe_s probe_s sg13_lv_pmos w=200u l=0.5u ng=100 as=38.6p ad=38p ps=242.6u pd=238u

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
* the time step of the next one. A band step is under 10 %, so 9 periods of
* the previous band hold the 8 rising edges that are needed.
.control
set num_threads=1

* Results live in the const plot, which every destroy leaves in place.
* vector(n) holds 0 to n-1, so every vector is cleared before use.
setplot const
let vsupply = 0*vector(2)
let last    = 0*vector(2)
let top     = 0*vector(2)
let freq0   = 0*vector(32)
let freq128 = 0*vector(32)
let freq255 = 0*vector(32)
let pwr128  = 0*vector(32)
let top128  = 0*vector(32)
let ring128 = 0*vector(32)
let gate128 = 0*vector(32)
let run128  = 0*vector(32)
let codes   = 0*vector(2)
let current = 0*vector(2)
let codes[1] = 255

op
rusage time
let vsupply[0] = v(vsup)
destroy all
let vmid = 0.5*vsupply[0]

* Running level of the ring's supply at band 31 and fine code 0, then the
* circuit is reloaded to start from it. The level moves little with the
* codes. The same run gives the period that sizes the first sweep run.
let vstart = 0*vector(2)
let level = vsupply[0]
let j = 0
while j < 5
  alter vband$&j dc = $&level
  let j = j + 1
end
tran 10p 20n 0 10p
rusage time
meas tran vring_run avg v(xdco.vring) from=10n to=20n
meas tran t_first when v(ckv_cnt)=$&vmid td=10n rise=1
meas tran t_last  when v(ckv_cnt)=$&vmid td=10n rise=6
let vstart[0] = vring_run
let top[0] = (t_last - t_first)/5
destroy all
let vring_start = vstart[0]
alterparam vring_start = $&vring_start
reset

* Fine codes 0 and 255 at every band
let run = 0
while run < 2

  let rest = codes[run]
  let j = 0
  while j < 8
    let level = vsupply[0]*(rest - 2*floor(rest/2))
    alter vfine$&j dc = $&level
    let rest = floor(rest/2)
    let j = j + 1
  end

  * First band of a pass, from band 31 at a lower or equal code
  if run eq 0
    let tstep = 9e-12
    let tstop = 9*top[0]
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

    * Three cycles of start-up, then four measured. The start-up settles
    * over nanoseconds rather than cycles, so band 31 at code 255, which
    * gives f_max_mhz, keeps ten measured cycles. Four read it 0.17 % high.
    let cycles = 4
    if run eq 1 and band eq 31
      let cycles = 10
    end
    let rise_last = 4 + cycles
    tran $&tstep $&tstop 0 $&tstep
    rusage time
    meas tran t_first when v(ckv_cnt)=$&vmid rise=4
    meas tran t_last  when v(ckv_cnt)=$&vmid rise=$&rise_last
    let last[0] = (t_last - t_first)/cycles
    if band eq 31
      let top[0] = last[0]
    end
    if run eq 1 and band eq 31
      meas tran i_top avg i(vprobe) from=$&t_first to=$&t_last
      let current[0] = i_top
    end
    if run eq 0
      let freq0[band] = 1e-6/last[0]
    else
      let freq255[band] = 1e-6/last[0]
    end
    destroy all

    let tstep = last[0]/50
    let tstop = 9*last[0]
    let band = band - 1
  end
  let run = run + 1
end

* Fine code 128 only at the bands whose code 128 can lie nearest 900 or
* 960 MHz. It lies between codes 0 and 255, so a band is left out only
* when both ends of another band's range lie closer to the target than
* every point of its own.
let targets = 0*vector(2)
let targets[0] = 900
let targets[1] = 960
let side = 0
while side < 2
  let target = targets[side]
  let reach = 1e9
  let band = 0
  while band < 32
    let far = abs(freq0[band] - target)
    if abs(freq255[band] - target) > far
      let far = abs(freq255[band] - target)
    end
    if far < reach
      let reach = far
    end
    let band = band + 1
  end
  let band = 0
  while band < 32
    let gap = 0
    if freq0[band] > target
      let gap = freq0[band] - target
    end
    if freq255[band] < target
      let gap = target - freq255[band]
    end
    if gap <= reach
      let run128[band] = 1
    end
    let band = band + 1
  end
  let side = side + 1
end

let rest = 128
let j = 0
while j < 8
  let level = vsupply[0]*(rest - 2*floor(rest/2))
  alter vfine$&j dc = $&level
  let rest = floor(rest/2)
  let j = j + 1
end

* These runs keep ten measured cycles, because the mean supply current
* over four read the power 0.5 % low at the fast corner. Each also keeps
* the head's mean voltages for the head margin.
let band = 31
while band >= 0
  if run128[band] > 0
    let rest = band
    let j = 0
    while j < 5
      let level = vsupply[0]*(rest - 2*floor(rest/2))
      alter vband$&j dc = $&level
      let rest = floor(rest/2)
      let j = j + 1
    end
    let period = 1e-6/freq255[band]
    let tstep = period/50
    let tstop = 16*period
    tran $&tstep $&tstop 0 $&tstep
    rusage time
    meas tran t_first when v(ckv_cnt)=$&vmid rise=4
    meas tran t_last  when v(ckv_cnt)=$&vmid rise=14
    meas tran i_dco  avg i(vprobe) from=$&t_first to=$&t_last
    meas tran v_top  avg v(vdda_dco) from=$&t_first to=$&t_last
    meas tran v_ring avg v(xdco.vring) from=$&t_first to=$&t_last
    meas tran v_gate avg v(vbp) from=$&t_first to=$&t_last
    let freq128[band] = 10e-6/(t_last - t_first)
    let pwr128[band] = 1e3*vsupply[0]*i_dco
    let top128[band] = v_top
    let ring128[band] = v_ring
    let gate128[band] = v_gate
    destroy all
  end
  let band = band - 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

echo "band   fine 0   fine 128   fine 255   (MHz, 0 where not run)"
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

* Overlap of each pair of bands that reaches into 720 to 960 MHz, over the
* larger fine range of the pair. With no such pair nothing is printed.
let overlap_pct = 0
let pairs = 0
let band = 0
while band < 31
  let upper = band + 1
  if freq255[upper] ge 720 and freq0[band] le 960
    let range = freq255[band] - freq0[band]
    let range_upper = freq255[upper] - freq0[upper]
    if range_upper > range
      let range = range_upper
    end
    let ovl = 100*(freq255[band] - freq0[upper])/range
    if pairs eq 0 or ovl < overlap_pct
      let overlap_pct = ovl
    end
    let pairs = pairs + 1
  end
  let band = band + 1
end

* Bands nearest 900 and 960 MHz at fine code 128, over the bands run
let nearest = 0*vector(2)
let side = 0
while side < 2
  let target = targets[side]
  let distance = 1e9
  let band = 0
  while band < 32
    if run128[band] > 0 and abs(freq128[band] - target) < distance
      let nearest[side] = band
      let distance = abs(freq128[band] - target)
    end
    let band = band + 1
  end
  let side = side + 1
end

* Fine step and power at the band nearest 900 MHz
let best = nearest[0]
let fine_lsb_mhz = (freq255[best] - freq0[best])/255
let power_mw = pwr128[best]
let band_900 = best
let band_960 = nearest[1]

* ----------------------------------------------------------------------------
* Supply pushing, head margin and wired range
* ----------------------------------------------------------------------------

* Pushing at the band nearest 900 MHz, supply 50 mV either side. These runs
* keep ten measured periods, because the ring's supply starts 50 mV off its
* running level and drifts over the first cycles.
let push = 0*vector(2)
let side = 0
while side < 2
  let level = vsupply[0] + 0.1*side - 0.05
  alter vsup dc = $&level
  let rest = band_900
  let j = 0
  while j < 5
    let level = vsupply[0]*(rest - 2*floor(rest/2))
    alter vband$&j dc = $&level
    let rest = floor(rest/2)
    let j = j + 1
  end
  let period = 1e-6/freq128[band_900]
  let tstep = period/50
  let tstop = 16*period
  tran $&tstep $&tstop 0 $&tstep
  rusage time
  meas tran t_first when v(ckv_cnt)=$&vmid rise=4
  meas tran t_last  when v(ckv_cnt)=$&vmid rise=14
  let push[side] = 10e-6/(t_last - t_first)
  destroy all
  let side = side + 1
end
let level = vsupply[0]
alter vsup dc = $&level
let pushing_mhz_per_100mv = push[1] - push[0]

* Head voltage against its saturation voltage near 960 MHz, at the corner's
* temperature from the fine code 128 run of band_960, and then at -40 C,
* where the band is stepped until the frequency crosses 960 MHz. The option
* is set after any reset, which would restore the corner's temperature.
let margin = 0*vector(2)
let vds = 0*vector(2)
let vdsat = 0*vector(2)
let fhead = 0*vector(2)
let bandhead = 0*vector(2)

* Values kept across the destroy after each run: frequency, supply, ring
* supply, gate and distance from 960 MHz of the nearest band. A run whose
* measures fail leaves its frequency at 0 and is not taken. At -40 C the
* figures are printed only if the bands tried lie on both sides of 960 MHz.
let here = 0*vector(2)
let held = 0*vector(5)
let found = 0*vector(2)
let above = 0*vector(2)
let below = 0*vector(2)
let cold = 0
while cold < 2
  if cold eq 0
    let held[0] = freq128[band_960]
    let held[1] = top128[band_960]
    let held[2] = ring128[band_960]
    let held[3] = gate128[band_960]
    if held[0] > 0
      let found[0] = 1
      let bandhead[0] = band_960
    end
  else
    option temp=-40
    tran 10p 20n 0 10p
    rusage time
    meas tran vring_run avg v(xdco.vring) from=10n to=20n
    let vstart[1] = vring_run
    destroy all
    let vring_start = vstart[1]
    alterparam vring_start = $&vring_start
    reset
    option temp=-40
    let rest = 128
    let j = 0
    while j < 8
      let level = vsupply[0]*(rest - 2*floor(rest/2))
      alter vfine$&j dc = $&level
      let rest = floor(rest/2)
      let j = j + 1
    end

    * Bands without a code 128 run take the mean of their two ends for
    * the step. The window holds 8 rising edges down to 0.65 of that
    * frequency.
    let band = band_960
    let held[4] = 1e9
    let direction = 0
    let tries = 0
    while tries < 10
      let rest = band
      let j = 0
      while j < 5
        let level = vsupply[0]*(rest - 2*floor(rest/2))
        alter vband$&j dc = $&level
        let rest = floor(rest/2)
        let j = j + 1
      end
      if run128[band] > 0
        let period = 1e-6/freq128[band]
      else
        let period = 2e-6/(freq0[band] + freq255[band])
      end
      let tstep = period/60
      let tstop = 12*period
      tran $&tstep $&tstop 0 $&tstep
      rusage time
      let here[0] = 0
      meas tran t_first when v(ckv_cnt)=$&vmid rise=4
      meas tran t_last  when v(ckv_cnt)=$&vmid rise=8
      meas tran v_top  avg v(vdda_dco) from=t_first to=t_last
      meas tran v_ring avg v(xdco.vring) from=t_first to=t_last
      meas tran v_gate avg v(vbp) from=t_first to=t_last
      let here[0] = 4e-6/(t_last - t_first)
      if here[0] ge 960
        let above[cold] = 1
      end
      if here[0] > 0 and here[0] < 960
        let below[cold] = 1
      end
      if here[0] > 0 and abs(here[0] - 960) < held[4]
        let found[cold] = 1
        let held[0] = here[0]
        let held[1] = v_top
        let held[2] = v_ring
        let held[3] = v_gate
        let held[4] = abs(here[0] - 960)
        let bandhead[cold] = band
      end
      destroy all

      let tries = tries + 1
      let heading = 1
      if here[0] > 960
        let heading = -1
      end
      if here[0] eq 0 or (direction ne 0 and heading ne direction)
        let tries = 10
      end
      let direction = heading
      let band = band + heading
      if band < 0 or band > 31
        let tries = 10
      end
    end
  end
  let fhead[cold] = held[0]
  let vds[cold] = held[1] - held[2]

  * Saturation voltage of the copy at the same terminal voltages
  let probe_top = held[1]
  let probe_ring = held[2]
  let probe_gate = held[3]
  alter vprobe_s dc = $&probe_top
  alter vprobe_g dc = $&probe_gate
  alter vprobe_d dc = $&probe_ring
  op
  rusage time
  let vdsat[cold] = abs(@n.xprobe.nsg13_lv_pmos[vdss])
  destroy all
  let margin[cold] = 1000*(vds[cold] - vdsat[cold])
  let cold = cold + 1
end

* Band 31 and fine code 255 on a copy of this run's deck (layout/wiring.py)
* with what the capacitance-only extraction leaves out. The drawn supply
* wiring's drops at the largest DCO current, 2.34 mA at band 31, fine code
* 255 and the fast corner (i_max_ma of dco_tuning at fast, commit 86a98d5),
* lower the DCO's vdda, with 20 mV of droop, and raise its ground. The bias
* keeps the supply, as it joins vdda outside the DCO. Each ring node is split
* where the bus meets the banks, with the drawn bus and tap resistance
* between the ring core and each bank. The copy becomes the current
* circuit, so this run comes last.
shell python3 $ROOT/layout/wiring.py $ROOT/build/layout/dco.gds --current-ma 2.34 --droop-mv 20 --deck run.sp --out wired.sp
source wired.sp
let drop = @vprobe[dc]
let vring_start = vstart[0] - drop
alterparam vring_start = $&vring_start
reset
let level = vsupply[0]
let j = 0
while j < 5
  alter vband$&j dc = $&level
  let j = j + 1
end
let j = 0
while j < 8
  alter vfine$&j dc = $&level
  let j = j + 1
end
let period = 1e-6/freq255[31]
let tstep = period/50
let tstop = 26*period
tran $&tstep $&tstop 0 $&tstep
rusage time
meas tran t_first when v(ckv_cnt)=$&vmid rise=4
meas tran t_last  when v(ckv_cnt)=$&vmid rise=14
meas tran i_wired avg i(vprobe) from=$&t_first to=$&t_last
let f_max_wired_mhz = 10e-6/(t_last - t_first)
let i_wired_ma = 1000*i_wired
let drop_mv = 1000*drop
set f_max_wired_mhz = "$&f_max_wired_mhz"
set i_wired_ma = "$&i_wired_ma"
set drop_mv = "$&drop_mv"
destroy all

let head_vds_mv = 1000*vds[0]
let head_vdsat_mv = 1000*vdsat[0]
let head_margin_mv = margin[0]
let head_freq_mhz = fhead[0]
let head_vds_cold_mv = 1000*vds[1]
let head_vdsat_cold_mv = 1000*vdsat[1]
let head_margin_cold_mv = margin[1]
let head_freq_cold_mhz = fhead[1]

echo "f_min_mhz = $&f_min_mhz"
echo "f_max_mhz = $&f_max_mhz"
if pairs > 0
  echo "overlap_pct = $&overlap_pct"
end
echo "overlap_pairs = $&pairs"
echo "fine_lsb_mhz = $&fine_lsb_mhz"
echo "power_mw = $&power_mw"
echo "band_900 = $&band_900"
echo "pushing_mhz_per_100mv = $&pushing_mhz_per_100mv"
if found[0] > 0
  echo "head_vds_mv = $&head_vds_mv"
  echo "head_vdsat_mv = $&head_vdsat_mv"
  echo "head_margin_mv = $&head_margin_mv"
  echo "head_freq_mhz = $&head_freq_mhz"
end
if found[1] > 0 and above[1] > 0 and below[1] > 0
  echo "head_vds_cold_mv = $&head_vds_cold_mv"
  echo "head_vdsat_cold_mv = $&head_vdsat_cold_mv"
  echo "head_margin_cold_mv = $&head_margin_cold_mv"
  echo "head_freq_cold_mhz = $&head_freq_cold_mhz"
end
let i_max_ma = 1000*current[0]
echo "i_max_ma = $&i_max_ma"
echo "f_max_wired_mhz = $f_max_wired_mhz"
echo "i_wired_ma = $i_wired_ma"
echo "wired_drop_mv = $drop_mv"
let vring_mv = 1000*vstart[0]
let vring_cold_mv = 1000*vstart[1]
echo "vring_mv = $&vring_mv"
echo "vring_cold_mv = $&vring_cold_mv"

* CPU time of the simulator process
shell python3 $ROOT/measure/process_cpu.py
.endc

.end
