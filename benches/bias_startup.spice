Bias start-up, power and unit current with the DCO as load
* ============================================================================
* bias_startup.spice      Start-up time, power and unit current of the bias
* ============================================================================

.option method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsupply  vdd_src  0      {vdd}
rsupply  vdd_src  vdda   1
vss      vss      0      0

* Supply read back by the control block
vlevel   level    0      {vdd}

* ----------------------------------------------------------------------------
* Enable from the chip pin
* ----------------------------------------------------------------------------

ven      en_src   0      pulse(0 {vdd} 50n 100p 100p 10u 20u)
ren      en_src   en     1k
cw_en    en       vss    20f    $ 100 um, pad to bias

* ----------------------------------------------------------------------------
* Cell and its load
* ----------------------------------------------------------------------------

xbias    en vbp vdda vss bias

* The DCO as the load of vbp, at the reset codes (band 16, fine code 128).
* Its head's gate and gate-drain capacitance to the running ring are what
* vbp sees.
xdco     vbp  band4 band3 band2 band1 band0
+        fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+        ckv_tdc ckv_cnt ckv_out vdda_dco vss dco
vprobe   vdda     vdda_dco 0
cw_vbp   vbp      vss    10f    $ 50 um, bias to DCO head
rband4   vdda     band4  1k
rband3   band3    vss    1k
rband2   band2    vss    1k
rband1   band1    vss    1k
rband0   band0    vss    1k
rfine7   vdda     fine7  1k
rfine6   fine6    vss    1k
rfine5   fine5    vss    1k
rfine4   fine4    vss    1k
rfine3   fine3    vss    1k
rfine2   fine2    vss    1k
rfine1   fine1    vss    1k
rfine0   fine0    vss    1k

* Tap loads as in pll_analog
cl_tdc   ckv_tdc  vss    14f    $ TDC first inverter and 20 um
cl_cnt   ckv_cnt  vss    46f    $ counter and retimer clocks and 30 um
cl_out   ckv_out  vss    9f     $ output buffer input and 20 um

* Break the ring's symmetry so it starts once its supply comes up
.ic v(xdco.n0)=0 v(xdco.n1)={vdd}

* One head unit copied out. Its drain sits near the diode's own source-drain
* voltage, so it carries the unit current.
xmp_copy dcopy    vbp    vdda   vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vcopy    dcopy    0      {0.4*vdd}

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
option klu
save v(en) v(level) i(vcopy) i(vsupply) i(vprobe)

* A cap of 50 ps, near the ring's own step, rejects fewer steps and takes
* 5 % fewer iterations than the 0.5 ns step alone (tt).
tran 0.5n 1.45u 0 50p
rusage time

* The run ends 1.4 us after en to save CPU on the running ring, so a slow
* settling reads a little short near the limit. A first-order settling that
* reaches 1 % 1.1 us after en reads 1.02 us, and one at 1.05 us 0.99 us.
let half = v(level)[0]/2
meas tran t_en     when v(en)=half rise=1
meas tran i_final  avg i(vcopy) from=1.3u to=1.45u
meas tran i_supply avg i(vsupply) from=1.3u to=1.45u
meas tran i_dco    avg i(vprobe) from=1.3u to=1.45u
meas tran i_off    avg i(vsupply) from=10n to=45n
meas tran i_dco_off avg i(vprobe) from=10n to=45n

* The ring's ripple reaches the copy through vbp, so its current is averaged
* over windows of 10 ns, about eight ring periods. The settling time ends
* with the last window more than 1 % from the final current.
let t_settle = t_en
let window_start = t_en
while window_start < 1.3u
  let window_end = window_start + 10n
  meas tran i_window avg i(vcopy) from=$&window_start to=$&window_end
  if abs(i_window/i_final - 1) > 0.01
    let t_settle = window_end
  end
  let window_start = window_end
end

let settle_us = (t_settle - t_en)*1e6
let bias_uw   = (-i_supply - i_dco - i_final)*v(level)[0]*1e6
let ref_ua    = i_final*1e6
let off_nw    = (-i_off - i_dco_off)*v(level)[0]*1e9

* A cell that never starts leaves only leakage in the copy, and a settling
* time read from leakage means nothing, so none is given.
if i_final < 5e-6
  echo "error: unit current $&ref_ua uA, the bias did not start"
else
  echo "settle_us = $&settle_us"
end
echo "bias_uw = $&bias_uw"
echo "ref_ua = $&ref_ua"
echo "off_nw = $&off_nw"

* CPU time of the simulator process
shell python3 $ROOT/measure/process_cpu.py
.endc

.end
