Reference buffer hysteresis, edges and delay
* ============================================================================
* ref_buffer.spice      Hysteresis, edges, delay and power of ref_buffer
* ============================================================================

.param tref  = 20n
.param tedge = 2n
.option method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The clocked copy has its own supply for the power figure.
vdd_clock  vdd_clk  0  {vdd}
vdd_ramp   vdd_rmp  0  {vdd}
vss        vss      0  0

* Supply read back by the control block
vlevel     level    0  {vdd}

* ----------------------------------------------------------------------------
* Clocked copy, 50 MHz with slow edges
* ----------------------------------------------------------------------------

vclk       clk_src  0  pulse(0 {vdd} 10n {tedge} {tedge} {tref/2 - tedge} {tref})
rclk       clk_src  in_clk 100
cw_in_clk  in_clk   vss 40f      $ 200 um, pad to buffer

xclock     in_clk out_clk vdd_clk vss ref_buffer

* TDC fref driver, retimer first flop and the wire to both
cload_tdc  out_clk  vss 30f
cload_ret  out_clk  vss 5f
cw_out_clk out_clk  vss 8f       $ 40 um, buffer to TDC driver and retimer

* ----------------------------------------------------------------------------
* Ramped copy for the thresholds
* ----------------------------------------------------------------------------

* A 1 us ramp each way keeps the delay error under 1 mV.
vramp      ramp_src 0  pwl(0 0 1u {vdd} 2u 0)
rramp      ramp_src in_rmp 100
cw_in_rmp  in_rmp   vss 40f      $ 200 um, pad to buffer

xramp      in_rmp out_rmp vdd_rmp vss ref_buffer

cload_tdc2 out_rmp  vss 30f
cload_ret2 out_rmp  vss 5f
cw_out_rmp out_rmp  vss 8f       $ 40 um, buffer to TDC driver and retimer

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Thresholds, coarse step over the whole ramp
tran 200p 2u
rusage time
let vmid = v(level)[0]/2
meas tran v_up   find v(in_rmp) when v(out_rmp)=vmid rise=1
meas tran v_down find v(in_rmp) when v(out_rmp)=vmid fall=1
let hysteresis_mv = (v_up - v_down)*1e3
echo "hysteresis_mv = $&hysteresis_mv"

* Third clock cycle, 50 to 70 ns, fine step
tran 5p 130n
rusage time
let vmid  = v(level)[0]/2
let vlow  = 0.2*v(level)[0]
let vhigh = 0.8*v(level)[0]
meas tran t_rise  trig v(out_clk) val=vlow  rise=3 targ v(out_clk) val=vhigh rise=3
meas tran t_fall  trig v(out_clk) val=vhigh fall=3 targ v(out_clk) val=vlow  fall=3
meas tran t_dr    trig v(in_clk)  val=vmid  rise=3 targ v(out_clk) val=vmid  rise=3
meas tran t_df    trig v(in_clk)  val=vmid  fall=3 targ v(out_clk) val=vmid  fall=3
meas tran i_clock avg i(vdd_clock) from=50n to=130n

let edge_ps  = (t_rise + t_fall + abs(t_rise - t_fall))/2*1e12
let delay_ps = (t_dr + t_df + abs(t_dr - t_df))/2*1e12
let power_uw = -i_clock*v(level)[0]*1e6
echo "edge_ps = $&edge_ps"
echo "delay_ps = $&delay_ps"
echo "power_uw = $&power_uw"

* CPU time of the simulator process
shell python3 $ROOT/measure/process_cpu.py
.endc

.end
