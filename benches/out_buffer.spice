Output buffer edges, duty cycle and power at 960 MHz
* ============================================================================
* out_buffer.spice      Edges, duty cycle and power of out_buffer
* ============================================================================

.param fclk  = 960meg
.param tclk  = {1/fclk}
.param tedge = 150p
.option method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsupply  vddo_src 0      {vdd}
rsupply  vddo_src vddo   1
vss      vss      0      0

* Supply read back by the control block
vlevel   level    0      {vdd}

* ----------------------------------------------------------------------------
* DCO tap stand-in
* ----------------------------------------------------------------------------

* The first edge is a rise, so rise k comes before fall k.
vclk     clk_src  0      pulse(0 {vdd} 200p {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk     clk_src  in     1k
cw_in    in       vss    4f     $ 20 um, DCO tap to buffer

* ----------------------------------------------------------------------------
* Cell and its load
* ----------------------------------------------------------------------------

xout     in out vddo vss out_buffer

cload    out      vss    1p     $ clock-tree root
cw_out   out      vss    10f    $ 50 um, buffer to the tree root

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 5p 12n

let vmid  = v(level)[0]/2
let vlow  = 0.2*v(level)[0]
let vhigh = 0.8*v(level)[0]

* Cycles 4 to 8, after the chain has settled
meas tran t_rise   trig v(out) val=vlow  rise=5 targ v(out) val=vhigh rise=5
meas tran t_fall   trig v(out) val=vhigh fall=5 targ v(out) val=vlow  fall=5
meas tran t_r4     when v(out)=vmid rise=4
meas tran t_r8     when v(out)=vmid rise=8
meas tran t_span   trig v(out) val=vmid rise=4 targ v(out) val=vmid rise=8
meas tran t_high   trig v(out) val=vmid rise=4 targ v(out) val=vmid fall=8
meas tran i_supply avg i(vsupply) from=t_r4 to=t_r8

let edge_ps  = (t_rise + t_fall + abs(t_rise - t_fall))/2*1e12
let duty_pct = (t_high - t_span)/(t_span/4)*100
let power_mw = -i_supply*v(level)[0]*1e3
echo "edge_ps = $&edge_ps"
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
.endc

.end
