Retimer resolution sweep
* ============================================================================
* retimer_resolution.spice      Decision window and resolution of the retimer
* ============================================================================

.param fckv  = 960meg
.param tckv  = {1/fckv}
.param tedge = 150p
.param tarr  = 2.5n
.param tstop = 7.6n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd_bench vdd  0 {vdd}
vss       vss  0 0
vhalf     half 0 {vdd/2}
vperiod   period 0 {tckv}

* ----------------------------------------------------------------------------
* Clock and reference
* ----------------------------------------------------------------------------

* DCO tap stand-in, edges of about 100 ps
vckv   ckv_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tckv/2 - tedge} {tckv})
rckv   ckv_src ckv_in 100
xckv   ckv ckv_in vdd vss sg13g2_inv_1
cw_ckv ckv vss 6f                   $ 30 um, DCO tap to counter and retimer

* Reference buffer stand-in, one rising edge at tarr
vref   ref_src 0 pwl(0 {vdd} {tarr} {vdd} {tarr + 200p} 0)
rref   ref_src ref_in 100
xref   fref ref_in vdd vss sg13g2_inv_1
cw_ref fref vss 8f                  $ 40 um, buffer to TDC driver and retimer

* ----------------------------------------------------------------------------
* Retimer and its loads
* ----------------------------------------------------------------------------

xretimer fref ckv ckr vdd vss retimer

* The counter's clock inputs stand in for the whole counter, which would
* make each of the hundred or so runs several times longer.
xload_ckr   ckr_load  ckr vdd vss sg13g2_inv_1
xload_ckv   ckv_load  ckv vdd vss sg13g2_inv_1
cw_ckr      ckr  vss 20f            $ 100 um, retimer to counter and logic
c_ckr       ckr  vss 10f

.option method=trap

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

* Offsets are fref's lead on the fourth ckv falling edge, both read at the
* ports. The phases run in order:
*   0  one run far ahead of the edge for the nominal delays
*   1  coarse sweep of 31 offsets over +-0.3 of a period
*   2  bisection of the capture boundary to 1 fs
*   3  bisection of the window edge on the capture side (delay 1.5 times nominal)
*   4  bisection of the window edge on the miss side
*   5  21 even steps through the window and a window width either side
* The sync flop's output falls when it captures fref.

.control
set num_threads=1
setplot const
let period_value  = 1/960e6
let runs     = 0
let phase    = 0
let step     = 0
let leads    = vector(200)*0
let delays   = vector(200)*0
let edges    = vector(200)*0
let ckr_delays = vector(200)*0
let d_sync   = 1
let d_ckr    = 1
let t_edge   = 0
let t_src    = 0
let near_miss     = 0
let near_capture  = 0
let window_low   = 0
let window_high  = 0
let found     = 0
let previous  = -0.32/960e6
let inside   = 0
let outside  = 0
let target   = 0

while const.phase lt 6

  * Arrival of this run
  if const.phase eq 0
    let const.target[0] = 0.3*const.period_value
  end
  if const.phase eq 1
    let const.target[0] = (-0.3 + 0.02*const.step)*const.period_value
  end
  if const.phase eq 2
    let const.target[0] = (const.near_miss + const.near_capture)/2
  end
  if const.phase eq 3
    let const.target[0] = (const.inside + const.outside)/2
  end
  if const.phase eq 4
    let const.target[0] = (const.inside + const.outside)/2
  end
  if const.phase eq 5
    let width = const.window_high - const.window_low
    if width lt 1e-15
      let width = 1e-15
    end
    let const.target[0] = const.window_low - width + 3*width*const.step/20
  end
  if const.phase eq 0
    let t_arrival = 2.75e-9
  else
    let t_arrival = const.t_edge - const.t_src - const.target
  end

  alterparam tarr = $&t_arrival
  reset
  save v(ckv) v(fref) v(ckr) v(half) v(period) v(xretimer.sync)
  tran 20p 7.6n uic
  rusage time

  * Edges at the ports
  let half = v(half)[0]
  let const.period_value[0] = v(period)[0]
  meas tran t_fall4 when v(ckv)=$&half fall=4
  meas tran t_fall5 when v(ckv)=$&half fall=5
  meas tran t_fall6 when v(ckv)=$&half fall=6
  meas tran t_fref when v(fref)=$&half rise=1
  let offset = t_fall4 - t_fref

  * Sync flop: final fall, and any runt before the next edge
  let guard = t_fall5 + 0.5*const.d_sync
  meas tran t_last when v(xretimer.sync)=$&half cross=last
  meas tran low_before min v(xretimer.sync) from=$&t_fall4 to=$&t_fall5
  let captured = t_last lt guard
  let delay = 0
  if captured
    let delay = t_last - t_fall4
  else
    if low_before lt half
      meas tran t_runt when v(xretimer.sync)=$&half rise=1 td=$&t_fall4
      let delay = t_runt - t_fall4
    end
  end

  * Retimed clock: which edge, how late, and whether it stays high
  let edge = 0
  let settled = 0
  meas tran ckr_peak max v(ckr) from=$&t_fall4 to=7.6e-9
  if ckr_peak gt half
    meas tran t_ckr when v(ckr)=$&half rise=1 td=$&t_fall4
    let t_check = t_ckr + 30e-12
    meas tran ckr_low min v(ckr) from=$&t_check to=7.6e-9
    let ckr_delay = t_ckr - t_fall5
    if t_ckr gt t_fall6
      let ckr_delay = t_ckr - t_fall6
      let edge = 2
    else
      if t_ckr gt t_fall5
        let edge = 1
      end
    end
    if ckr_low gt half
      let settled = ckr_delay
    end
  end

  * Record
  let index = const.runs
  let const.leads[index]  = const.target
  let const.delays[index]   = delay
  let const.edges[index]    = edge
  let const.ckr_delays[index] = settled
  let const.runs[0] = const.runs + 1
  let phase = const.phase
  echo "run $&index phase $&phase lead $&offset delay $&delay edge $&edge ckr $&settled"

  * Next run
  if const.phase eq 0
    let const.d_sync[0] = delay
    let const.d_ckr[0]  = settled
    let const.t_edge[0] = t_fall4
    let const.t_src[0]  = t_fref - t_arrival
    let const.phase[0]  = 1
    let const.step[0]   = 0
  else
    if const.phase eq 1
      if captured
        if const.found eq 0
          let const.found[0] = 1
          let const.near_capture[0] = const.target
          let const.near_miss[0] = const.previous
        end
      end
      let const.previous[0] = const.target
      let const.step[0] = const.step + 1
      if const.step ge 31
        let const.phase[0] = 2
        let const.step[0]  = 0
      end
    else
      if const.phase eq 2
        if captured
          let const.near_capture[0] = const.target
        else
          let const.near_miss[0] = const.target
        end
        let const.step[0] = const.step + 1
        let bracket = const.near_capture - const.near_miss
        if bracket lt 1e-15 or const.step ge 24
          let const.phase[0]   = 3
          let const.step[0]    = 0
          let const.inside[0]  = const.near_capture
          let const.outside[0] = const.near_capture + 0.1*const.period_value
        end
      else
        if const.phase eq 3
          if delay gt 1.5*const.d_sync
            let const.inside[0] = const.target
          else
            let const.outside[0] = const.target
          end
          let const.step[0] = const.step + 1
          if const.step ge 16
            let const.window_high[0] = const.inside
            let const.phase[0]   = 4
            let const.step[0]    = 0
            let const.inside[0]  = const.near_miss
            let const.outside[0] = const.near_miss - 0.1*const.period_value
          end
        else
          if const.phase eq 4
            if delay gt 1.5*const.d_sync
              let const.inside[0] = const.target
            else
              let const.outside[0] = const.target
            end
            let const.step[0] = const.step + 1
            if const.step ge 16
              let const.window_low[0] = const.inside
              let const.phase[0] = 5
              let const.step[0]  = 0
            end
          else
            let const.step[0] = const.step + 1
            if const.step ge 21
              let const.phase[0] = 6
            end
          end
        end
      end
    end
  end
end

* Figures
setplot const
let resolve = 0
let errors  = 0
let k = 0
while k lt const.runs
  if const.delays[k] gt resolve
    let resolve = const.delays[k]
  end
  let ok = 0
  let late_limit = 1.5*const.d_ckr
  if const.ckr_delays[k] gt 0
    if const.ckr_delays[k] le late_limit
      let ok = 1
    end
  end
  if const.leads[k] gt const.window_high
    if const.edges[k] ne 1
      let ok = 0
    end
  end
  if const.leads[k] lt const.window_low
    if const.edges[k] ne 2
      let ok = 0
    end
  end
  let errors = errors + 1 - ok
  let k = k + 1
end
let resolve_ps  = 1e12*resolve
let window_ps   = 1e12*(const.window_high - const.window_low)
let decision_ps = 1e12*const.near_capture
let nominal_ps  = 1e12*const.d_sync
let runs = const.runs
echo "resolve_ps = $&resolve_ps"
echo "window_ps = $&window_ps"
echo "ckr_errors = $&errors"
echo "decision_ps = $&decision_ps"
echo "sync_nominal_ps = $&nominal_ps"
echo "cycles = $&runs"

* CPU time of the simulator process
shell python3 $ROOT/measure/process_cpu.py
.endc

.end
