Bias start-up, power and unit current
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

* Gates of 80 head units in the DCO
chead    vbp      vdda   2p
cw_vbp   vbp      vss    10f    $ 50 um, bias to DCO head

* One head unit copied out. Its drain sits near the diode's own source-drain
* voltage, so it carries the unit current.
xmp_copy dcopy    vbp    vdda   vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vcopy    dcopy    0      {0.4*vdd}

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 0.5n 2.05u

let half = v(level)[0]/2
meas tran t_en     when v(en)=half rise=1
meas tran i_final  avg i(vcopy) from=1.8u to=2.05u
meas tran i_supply avg i(vsupply) from=1.8u to=2.05u
meas tran i_off    avg i(vsupply) from=10n to=45n

* A run that never enters the band gives a settling time of 100 us.
let error = abs(i(vcopy)/i_final - 1)
let t_settle = 100u
meas tran t_settle when error=0.01 cross=last

let settle_us = (t_settle - t_en)*1e6
let bias_uw   = (-i_supply - i_final)*v(level)[0]*1e6
let ref_ua    = i_final*1e6
let off_nw    = -i_off*v(level)[0]*1e9
echo "settle_us = $&settle_us"
echo "bias_uw = $&bias_uw"
echo "ref_ua = $&ref_ua"
echo "off_nw = $&off_nw"
.endc

.end
