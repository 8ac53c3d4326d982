Retimer resolution sweep
* ============================================================================
* retimer_resolution.spice      Decision window and resolution of the retimer
* ============================================================================

.param fckv  = 960meg
.param tckv  = {1/fckv}
.param tedge = 150p
.param tarr_coarse = 2.5n
.param tarr_fine   = 0
.param tarr  = {tarr_coarse + tarr_fine}
.param tstop = 8.6n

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
* ports. The phases of the first pass, at the corner's temperature, run in
* order:
*   0  one run far ahead of the edge for the nominal delays
*   1  coarse sweep of 31 offsets over +-0.3 of a period
*   2  bisection of the capture boundary to 1 fs
*   3  bisection of the window edge on the capture side (delay 1.5 times nominal)
*   4  bisection of the window edge on the miss side
*   5  21 even steps through the window and a window width either side
*   6  17 leads ahead of the boundary, 1 fs to 10 ps in quarter decades,
*      for the fit of the resolution time constant
* The second pass repeats phases 0, 2 and 6 at -40 C, with phase 1 cut to 11
* offsets of 0.02 period about the first pass's boundary. The option is set
* after every reset, which restores the corner's temperature.
* The sync flop's output falls when it captures fref.

.control
set num_threads=1
setplot const
let period_value  = 1/960e6
let runs     = 0
let hot_runs = 0
let pass     = 0
let phase    = 0
let step     = 0
let leads    = vector(400)*0
let delays   = vector(400)*0
let edges    = vector(400)*0
let ckr_delays = vector(400)*0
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
let boundary = 0
let hot_boundary = 0
let hot_d_sync = 1
let hot_d_ckr  = 1
let hot_decision = 0
let failed   = 0

while const.pass lt 2
while const.phase lt 7

  * Arrival of this run
  if const.phase eq 0
    let const.target[0] = 0.3*const.period_value
  end
  if const.phase eq 1
    if const.pass eq 0
      let const.target[0] = (-0.3 + 0.02*const.step)*const.period_value
    else
      let const.target[0] = const.hot_boundary + (-0.1 + 0.02*const.step)*const.period_value
    end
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
  if const.phase eq 6
    let const.target[0] = const.boundary + 10^(-15 + 0.25*const.step)
  end
  if const.phase eq 0
    let t_arrival = 2.75e-9
  else
    let t_arrival = const.t_edge - const.t_src - const.target
  end

  * A value in a command keeps six digits, 10 fs at this arrival, so the
  * arrival goes in as whole picoseconds and a remainder.
  let t_coarse = 1e-12*floor(1e12*t_arrival)
  let t_fine = t_arrival - t_coarse
  alterparam tarr_coarse = $&t_coarse
  alterparam tarr_fine = $&t_fine
  reset
  if const.pass eq 1
    option temp=-40
  end
  save v(ckv) v(fref) v(ckr) v(half) v(period) v(xretimer.sync)
  * A step of 1/200 of the period: at 20 ps the capture boundary moved by
  * 0.57 ps and the delay at tt was not monotonic in the lead below 0.1 ps.
  tran 5p 8.6n uic
  rusage time

  * Edges at the ports
  let half = v(half)[0]
  let const.period_value[0] = v(period)[0]
  meas tran t_fall4 when v(ckv)=$&half fall=4
  meas tran t_fall5 when v(ckv)=$&half fall=5
  meas tran t_fall6 when v(ckv)=$&half fall=6
  meas tran t_fall7 when v(ckv)=$&half fall=7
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
  meas tran ckr_peak max v(ckr) from=$&t_fall4 to=8.6e-9
  if ckr_peak gt half
    meas tran t_ckr when v(ckr)=$&half rise=1 td=$&t_fall4
    let t_check = t_ckr + 30e-12
    meas tran ckr_low min v(ckr) from=$&t_check to=8.6e-9
    let ckr_delay = t_ckr - t_fall6
    if t_ckr gt t_fall7
      let ckr_delay = t_ckr - t_fall7
      let edge = 2
    else
      if t_ckr gt t_fall6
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
  let pass = const.pass
  echo "run $&index pass $&pass phase $&phase lead $&offset delay $&delay edge $&edge ckr $&settled"
  if const.phase eq 6
    let fit_distance = const.target - const.boundary
    echo "fit $&pass $&fit_distance $&delay $&captured"
  end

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
      let last_step = 31
      if const.pass eq 1
        let last_step = 11
      end
      if const.step ge last_step
        let const.phase[0] = 2
        let const.step[0]  = 0
        if const.found eq 0
          echo "no capture boundary found in pass $&pass"
          let const.phase[0] = 7
          let const.failed[0] = 1
        end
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
          let const.boundary[0] = (const.near_capture + const.near_miss)/2
          let decision = const.near_capture
          let boundary = const.boundary
          let period_now = const.period_value
          let nominal_now = const.d_sync
          echo "boundary $&pass $&boundary $&decision $&bracket $&period_now $&nominal_now"
          if const.pass eq 1
            let const.phase[0] = 6
          end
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
            if const.phase eq 5
              let const.step[0] = const.step + 1
              if const.step ge 21
                let const.phase[0] = 6
                let const.step[0]  = 0
              end
            else
              let const.step[0] = const.step + 1
              if const.step ge 17
                let const.phase[0] = 7
              end
            end
          end
        end
      end
    end
  end
end

  * Second pass at -40 C, from the first pass's boundary
  if const.pass eq 0
    let const.hot_runs[0] = const.runs
    let const.hot_boundary[0] = const.boundary
    let const.hot_decision[0] = const.near_capture
    let const.hot_d_sync[0] = const.d_sync
    let const.hot_d_ckr[0] = const.d_ckr
    let const.found[0] = 0
    let const.previous[0] = const.hot_boundary - 0.12*const.period_value
  end
  let const.pass[0] = const.pass + 1
  let const.phase[0] = 0
  let const.step[0] = 0
end

* Figures of the first pass
setplot const
let resolve = 0
let errors  = 0
let k = 0
while k lt const.hot_runs
  if const.delays[k] gt resolve
    let resolve = const.delays[k]
  end
  let ok = 0
  let late_limit = 1.5*const.hot_d_ckr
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
let decision_ps = 1e12*const.hot_decision
let nominal_ps  = 1e12*const.hot_d_sync
let runs = const.runs
if const.failed eq 0
  echo "resolve_ps = $&resolve_ps"
  echo "window_ps = $&window_ps"
  echo "ckr_errors = $&errors"
  echo "decision_ps = $&decision_ps"
  echo "sync_nominal_ps = $&nominal_ps"
end
echo "cycles = $&runs"

* CPU time of the simulator process
shell python3 $ROOT/measure/process_cpu.py
.endc

.end
