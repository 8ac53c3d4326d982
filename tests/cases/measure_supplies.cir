Supply currents and a clock written by wrdata in three layouts
* ============================================================================
* measure_supplies.cir      Supply currents and a clock for wrdata
* ============================================================================

* Loads of 1.2 mW and 0.6 mW
vdd  vdd  0 1.2
vdda vdda 0 1.2
rdd  vdd  0 1.2k
rdda vdda 0 2.4k

* 100 MHz clock through 0.6 V at 1.05 ns (rise) and 6.05 ns (fall)
vclk clk 0 pulse(0 1.2 1n 100p 100p 4.9n 10n)
rclk clk 0 10k

.options method=trap

.control
set num_threads=1
tran 50p 40n 0 200p
wrdata measure_supplies_plain.txt v(clk) i(vdd) i(vdda)
set wr_vecnames
wrdata measure_supplies_named.txt v(clk) i(vdd) i(vdda)
set wr_singlescale
wrdata measure_supplies_single.txt v(clk) i(vdd) i(vdda)
.endc

.end
