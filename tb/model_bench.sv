// ============================================================================
// model_bench.sv      Start-up and tracking around the fitted front end
// ============================================================================

`timescale 1ns / 1fs

module model_bench;

  localparam int SAMPLES = 16000;

  logic_harness #(.SAMPLES(SAMPLES), .RELEASE_CYCLES(64)) h ();

  // Sequencer states, as in sequencer.sv
  localparam logic [2:0] SEARCH = 3'd1;
  localparam logic [2:0] TRACK  = 3'd5;
  localparam logic [2:0] FAILED = 3'd6;

  // --------------------------------------------------------------------------
  // Watches
  // --------------------------------------------------------------------------

  real     release_time;
  real     lock_time   = -1.0;
  bit      ever_locked = 1'b0;
  bit      ever_error  = 1'b0;
  bit      searched    = 1'b0;
  bit      watch_lost  = 1'b0;
  int      lost_count  = 0;
  int      handovers   = 0;
  int      last_band   = -1;

  always @(posedge h.error)                    ever_error = 1'b1;

  // Every lock change is printed for the hold judgement of
  // tb/run_benches.py. One watch serves both, since in Icarus 13 a second
  // process on h.lock left the first one blind.
  always @(h.lock) begin
    if (h.lock === 1'b1) begin
      ever_locked = 1'b1;
      if (lock_time < 0.0) lock_time = ($realtime - release_time) / 1000.0;
    end
    if (h.rst_n === 1'b1) $display("lock_change %.3f %b", $realtime, h.lock);
  end
  always @(posedge h.dut.lost)                 if (watch_lost) lost_count = lost_count + 1;
  always @(h.dut.state_code) if (h.dut.state_code == SEARCH) searched = 1'b1;
  always @(negedge h.ckr) begin
    #0.6;
    if (h.dut.state_code == TRACK && last_band >= 0 && int'(h.band) != last_band) handovers = handovers + 1;
    last_band = int'(h.band);
  end

  // --------------------------------------------------------------------------
  // Truths of the model at the present codes
  // --------------------------------------------------------------------------

  function automatic real true_period_steps;
    return 1.0e6 / h.front.dco_mhz(h.band, h.fine) / h.front.step_now_ps();
  endfunction

  function automatic real used_period_steps;
    return 1073741824.0 / $itor(h.dut.inverse_period) / 256.0;
  endfunction

  // kdco of the model: MHz a code over fR, times 2^20, at the given code
  function automatic real true_kdco(input int band_code, input int fine_code);
    real upper = h.front.dco_mhz(5'(band_code), 8'(fine_code + 4));
    real lower = h.front.dco_mhz(5'(band_code), 8'(fine_code - 4));
    return (upper - lower) / 8.0 / 50.0 * 1048576.0;
  endfunction

  // As the trim condition of pll_logic.sv
  function automatic bit small_lattice(input real fcw_value);
    real fraction = fcw_value - $floor(fcw_value);
    real multiple;
    for (int denominator = 1; denominator <= 8; denominator++) begin
      multiple = fraction * denominator;
      if (multiple - $floor(multiple) < 1.0 / 64.0 || $ceil(multiple) - multiple < 1.0 / 64.0) return 1'b1;
    end
    return 1'b0;
  endfunction

  function automatic int fcw_code(input real fcw_value);
    return $rtoi(fcw_value * 65536.0 + 0.5);
  endfunction

  // --------------------------------------------------------------------------
  // Steps shared by the cases
  // --------------------------------------------------------------------------

  string case_name = "cold";
  real   supply_factor = 0.95;
  bit    upward;
  string direction;
  string corner     = "tt";
  real   fcw_value  = 18.0;
  string drift_from = "cold";
  string drift_to   = "hot";
  int    tracked_at;

  task automatic power_up(input real fcw_start);
    h.rst_n           = 1'b0;
    h.front.use_fit(corner);
    h.front.start_phase = 0.37;
    h.front.running     = 1'b1;
    #110.0;
    h.rst_n      = 1'b1;
    release_time = $realtime;
    if (fcw_code(fcw_start) != 1179648) begin
      h.host.write(4'd0, 24'(fcw_code(fcw_start)));
      h.host.load();
    end
  endtask

  // Preset mode at the model's own lock codes, true period and gain, which
  // needs no band search or gain estimate.
  task automatic preset_at(input real fcw_start);
    real best = 1.0e9;
    real miss;
    int  band_code = 0;
    int  fine_code = 128;
    h.front.use_fit(corner);
    for (int band_index = 0; band_index < 32; band_index++)
      for (int code = 32; code < 224; code++) begin
        miss = h.front.dco_mhz(5'(band_index), 8'(code)) - fcw_start * 50.0;
        if (miss < 0.0) miss = -miss;
        if (miss + 0.01 * (code > 128 ? code - 128 : 128 - code) < best) begin
          best      = miss + 0.01 * (code > 128 ? code - 128 : 128 - code);
          band_code = band_index;
          fine_code = code;
        end
      end
    power_up(fcw_start);

    // Two loads inside the release count would be seen as none.
    wait (h.dut.core_rst_n);
    h.host.write(4'd2, 24'(band_code));
    h.host.write(4'd3, 24'(fine_code));
    h.front.vdd = h.front.nominal_vdd;
    h.host.write(4'd4, 24'($rtoi(h.front.duty * 1.0e6 / (fcw_start * 50.0) / h.front.step_now_ps() * 256.0 + 0.5)));
    h.host.write(4'd5, 24'($rtoi((1.0 - h.front.duty) * 1.0e6 / (fcw_start * 50.0) / h.front.step_now_ps() * 256.0 + 0.5)));
    h.host.write(4'd6, 24'($rtoi(true_kdco(band_code, fine_code) + 0.5)));
    h.host.write(4'd1, 24'd1);
    h.host.load();
    wait (h.first_tracking >= 0);
  endtask

  // Waits run as tasks: in Icarus 13 a fork in the initial block itself
  // stopped the lock watch above from seeing lock rise.
  task automatic wait_lock(input real limit_ns);
    fork
      wait (h.lock);
      #(limit_ns);
    join_any
    disable fork;
  endtask

  task automatic wait_error(input real limit_ns);
    fork
      wait (h.error);
      #(limit_ns);
    join_any
    disable fork;
  endtask

  // Lock within the 20 us limit, then 200 tracking cycles
  task automatic expect_lock(input string label, input real fcw_now);
    real ppm;
    real deviation;
    int  first;
    fork
      wait (h.lock);
      #25000.0;
    join_any
    disable fork;
    h.log.check(h.lock && lock_time > 0.0 && lock_time < 20.0,
      $sformatf("%s %s: lock %.2f us after reset or write (limit 20)", corner, label, lock_time));
    h.wait_samples(230);
    first = h.front.sample - 205;
    ppm = h.fitted_ppm(first + 100, first + 200, fcw_now);
    h.log.check(ppm < 100.0 && ppm > -100.0,
      $sformatf("%s %s: frequency error %.2f ppm over 100 locked cycles (limit 100)", corner, label, ppm));
    deviation = h.worst_deviation(first + 100, first + 200, 0.25);
    h.log.check(deviation < 0.125,
      $sformatf("%s %s: phase error within %.4f cycle of 0.25 (limit 0.125)", corner, label, deviation));
    h.log.check(!ever_error, $sformatf("%s %s: error flag low", corner, label));
  endtask

  task automatic check_calibration(input string label, input bit with_gain);
    real truth    = true_kdco(int'(h.band), int'(h.fine));
    real estimate = $itor(h.dut.kdco);
    real period_error = (used_period_steps() / true_period_steps() - 1.0) * 100.0;
    if (with_gain) h.log.check(estimate > 0.97 * truth && estimate < 1.03 * truth,
      $sformatf("%s %s: kdco estimate %0.0f against %.1f at band %0d code %0d, %+.2f %% (limit 3 %%)",
                corner, label, estimate, truth, h.band, h.fine, (estimate / truth - 1.0) * 100.0));
    h.log.check(period_error > -1.0 && period_error < 1.0,
      $sformatf("%s %s: T_V in use %.3f steps against %.3f, %+.2f %% (limit 1 %%)",
                corner, label, used_period_steps(), true_period_steps(), period_error));
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  real fcw_edge;
  real fcw_high;
  int  kdco_before;
  int  rail_sample;
  real error_time = -1.0;
  real rail_time;
  real tone;
  real start_mhz;
  real sag_mhz;
  real shift_codes;
  int  band_before;
  int  lock_code;
  string label;

  initial begin
    void'($value$plusargs("case=%s", case_name));
    void'($value$plusargs("corner=%s", corner));
    void'($value$plusargs("fcw=%f", fcw_value));
    void'($value$plusargs("supply=%f", supply_factor));
    void'($value$plusargs("from=%s", drift_from));
    void'($value$plusargs("to=%s", drift_to));

      // Cold start to lock
      // The run goes on to 6 us past lock, so that lock can be judged to
      // hold for 5 us.
      if (case_name == "cold") begin
        power_up(fcw_value);
        expect_lock($sformatf("FCW %.2f cold start", fcw_value), fcw_value);
        check_calibration($sformatf("FCW %.2f", fcw_value), 1'b1);
        if (lock_time > 0.0) #(release_time + lock_time * 1000.0 + 6000.0 - $realtime);
        $display("run_end %.3f", $realtime);
      end

      // Targets 8 codes inside each end of the fitted band's fine range
      else if (case_name == "band_ends") begin
        h.front.use_fit(corner);
        fcw_edge = h.front.dco_mhz(5'(h.front.fit_band), 8'd8) / 50.0;
        fcw_high = h.front.dco_mhz(5'(h.front.fit_band), 8'd247) / 50.0;
        power_up(fcw_edge);
        expect_lock($sformatf("FCW %.4f (band %0d code 8)", fcw_edge, h.front.fit_band), fcw_edge);
        h.log.check(h.fine > 8'd15 && h.fine < 8'd240,
          $sformatf("%s FCW %.4f: locked at band %0d code %0d, inside 16 to 239", corner, fcw_edge, h.band, h.fine));
        ever_locked = 1'b0;
        lock_time   = -1.0;
        release_time = $realtime;
        h.host.write(4'd0, 24'(fcw_code(fcw_high)));
        h.host.load();
        wait (h.dut.fcw == 21'(fcw_code(fcw_high)));
        repeat (3) @(negedge h.ckr);
        expect_lock($sformatf("FCW %.4f (band %0d code 247)", fcw_high, h.front.fit_band), fcw_high);
        h.log.check(h.fine > 8'd15 && h.fine < 8'd240,
          $sformatf("%s FCW %.4f: locked at band %0d code %0d, inside 16 to 239", corner, fcw_high, h.band, h.fine));
      end

      // FCW 18.0 to 18.2 in lock: stays in tracking, no loss of lock
      else if (case_name == "small_write") begin
        power_up(18.0);
        expect_lock("FCW 18.0", 18.0);
        watch_lost = 1'b1;
        searched   = 1'b0;
        h.host.write(4'd0, 24'(fcw_code(18.2)));
        h.host.load();
        wait (h.dut.fcw == 21'(fcw_code(18.2)));
        tracked_at = h.front.sample;
        h.wait_samples(400);
        h.log.check(!searched && h.dut.state_code == TRACK,
          $sformatf("%s FCW 18.0 to 18.2: stayed in tracking (state %0d)", corner, h.dut.state_code));
        h.log.check(lost_count == 0 && !h.dut.lost_sticky,
          $sformatf("%s FCW 18.0 to 18.2: no loss of lock (%0d)", corner, lost_count));
        h.log.check(h.lock, $sformatf("%s FCW 18.0 to 18.2: lock asserted 400 cycles after the write", corner));
        tone = h.fitted_ppm(tracked_at + 300, tracked_at + 399, 18.2);
        h.log.check(tone < 100.0 && tone > -100.0,
          $sformatf("%s FCW 18.2: frequency error %.2f ppm (limit 100)", corner, tone));
      end

      // FCW 14.4 to 19.2 in lock: back through the band search
      else if (case_name == "large_write") begin
        power_up(14.4);
        expect_lock("FCW 14.4", 14.4);
        searched = 1'b0;
        ever_locked = 1'b0;
        lock_time   = -1.0;
        h.host.write(4'd0, 24'(fcw_code(19.2)));
        h.host.load();
        release_time = $realtime;
        wait (h.dut.fcw == 21'(fcw_code(19.2)));
        repeat (3) @(negedge h.ckr);
        expect_lock("FCW 14.4 to 19.2", 19.2);
        h.log.check(searched, $sformatf("%s FCW 14.4 to 19.2: band search rerun", corner));
      end

      // Supply ramp of 5 % in lock, which moves the DCO frequency by about
      // the fine range and moves the TDC step. The gain estimate is not
      // repeated in tracking, so only the period in use is checked.
      else if (case_name == "supply_ramp") begin
        h.front.use_fit(corner);
        start_mhz = h.front.dco_mhz(5'(h.front.fit_band), 8'd128);
        h.front.vdd = supply_factor * h.front.nominal_vdd;
        sag_mhz = h.front.dco_mhz(5'(h.front.fit_band), 8'd128);
        h.front.vdd = h.front.nominal_vdd;
        shift_codes = (start_mhz - sag_mhz) / h.front.gain_mhz;
        upward      = shift_codes > 0.0;
        direction   = "upward";
        if (!upward) begin
          shift_codes = -shift_codes;
          direction   = "downward";
        end
        h.log.check(shift_codes > 12.0,
          $sformatf("%s supply to %.3f of nominal moves the lock code by %.1f codes (needs more than 12)",
                    corner, supply_factor, shift_codes));

        // Lock code placed so that the drift crosses the hand-over code
        lock_code = upward ? 239 - $rtoi(shift_codes / 2.0) : 16 + $rtoi(shift_codes / 2.0);
        if (lock_code > 230) lock_code = 230;
        if (lock_code < 26)  lock_code = 26;
        fcw_value = h.front.dco_mhz(5'(h.front.fit_band), 8'(lock_code)) / 50.0;

        // The trims stop at fractions near k / m for m up to 8.
        while (small_lattice(fcw_value)) fcw_value = fcw_value + 0.0123;
        power_up(fcw_value);
        expect_lock($sformatf("FCW %.4f", fcw_value), fcw_value);
        band_before = int'(h.band);
        watch_lost  = 1'b1;
        handovers   = 0;
        tracked_at  = h.front.sample;
        h.front.ramp_supply(supply_factor * h.front.nominal_vdd, 200000.0);
        h.wait_samples(1500);
        h.log.check(handovers >= 1 && int'(h.band) == band_before + (upward ? handovers : -handovers),
          $sformatf("%s supply ramp: %0d band hand-overs, band %0d to %0d (expected at least one, each %s)",
                    corner, handovers, band_before, h.band, direction));
        h.log.check(lost_count == 0 && h.lock,
          $sformatf("%s supply ramp: lock held, %0d losses of lock", corner, lost_count));
        tone = h.worst_deviation(tracked_at, h.front.sample - 5, 0.25);
        h.log.check(tone < 0.25,
          $sformatf("%s supply ramp: phase error within %.4f cycle of 0.25 throughout (limit 0.25)", corner, tone));
        check_calibration("after the supply ramp", 1'b0);
      end

      // Cold start at one end of the temperature (and supply) range, then the
      // DCO drifts to the other end over 200 us, far slower than the loop.
      else if (case_name == "drift") begin
        h.front.use_fit(corner);
        h.front.use_drift(corner, drift_from, drift_to);
        label = $sformatf("%s FCW %.2f %s to %s", corner, fcw_value, drift_from, drift_to);
        power_up(fcw_value);
        expect_lock($sformatf("FCW %.2f at %s", fcw_value, drift_from), fcw_value);
        band_before = int'(h.band);
        watch_lost  = 1'b1;
        searched    = 1'b0;
        handovers   = 0;
        tracked_at  = h.front.sample;
        h.front.ramp_drift(200000.0);
        h.wait_samples(500);
        h.log.check(!searched && h.dut.state_code == TRACK,
          $sformatf("%s: no return to the band search (state %0d)", label, h.dut.state_code));
        h.log.check(lost_count == 0 && h.lock,
          $sformatf("%s: lock held, %0d losses of lock", label, lost_count));
        h.log.check(handovers >= 1 && int'(h.band) - band_before == (h.band > band_before ? handovers : -handovers),
          $sformatf("%s: %0d band hand-overs, band %0d to %0d (at least one, all one way)", label, handovers,
                    band_before, h.band));
        tone = h.worst_deviation(tracked_at, h.front.sample - 5, 0.25);
        h.log.check(tone < 0.5,
          $sformatf("%s: phase error within %.4f cycle of 0.25 throughout (limit 0.5)", label, tone));
        tone = h.fitted_ppm(h.front.sample - 105, h.front.sample - 5, fcw_value);
        h.log.check(tone < 100.0 && tone > -100.0,
          $sformatf("%s: frequency error %.2f ppm at the end (limit 100)", label, tone));
        $display("drift_result %s %s %s %0d %0d %0d %0d", corner, drift_from, drift_to, lost_count,
                 searched, handovers, int'(h.band));
      end

      // 20 MHz reference at FCW 14.4: 288 MHz lies below band 0 at every corner
      else if (case_name == "slow_reference") begin
        h.front.reference_ns = 50.0;
        power_up(14.4);
        #40000.0;
        h.log.check(ever_error && h.error && h.dut.state_code == FAILED,
          $sformatf("%s 20 MHz reference: error flag set (state %0d)", corner, h.dut.state_code));

        // The search ends at band 0 only if it counts the 18 to 35 DCO cycles
        // of a reference cycle with their wraps.
        h.log.check(h.band == 5'd0,
          $sformatf("%s 20 MHz reference: band search ends at band %0d (expected 0)", corner, h.band));
        h.log.check(!ever_locked, $sformatf("%s 20 MHz reference: lock never asserted", corner));
      end

      // Fine bank without effect: the gain estimate reads no gain
      else if (case_name == "dead_fine") begin
        h.front.fine_dead = 1'b1;
        power_up(18.0);
        #25000.0;
        h.log.check(ever_error && h.error,
          $sformatf("%s dead fine bank: error flag set (kdco %0d)", corner, h.dut.kdco));
        h.log.check(!ever_locked, $sformatf("%s dead fine bank: lock never asserted", corner));
      end

      // Preset at FCW 19.2 with the true period: 1000 cycles in lock
      else if (case_name == "preset_period") begin
        preset_at(19.2);
        h.log.check(h.dut.fcw == 21'(fcw_code(19.2)) && h.dut.preset_mode,
          $sformatf("%s FCW 19.2 preset: FCW %0d and preset mode in effect", corner, h.dut.fcw));
        h.wait_samples(1000);
        check_calibration("FCW 19.2 preset, 1000 cycles", 1'b0);
      end

      // Integer-FCW limit cycle: largest tone of the settled DCO phase
      else if (case_name == "tone") begin
        preset_at(fcw_value);
        h.wait_samples(1200);
        tone = h.largest_tone_dbc(h.front.sample - 530, 512);
        h.log.check(tone < -40.0,
          $sformatf("%s FCW %.1f: largest phase tone %.1f dBc at %.2f MHz over 512 cycles (limit -40)",
                    corner, fcw_value, tone, h.tone_mhz));
      end

      // FCW 24.0 at power-up and 14.39 in lock lie outside 14.4 to 19.2: both
      // loads are refused and flagged, and the loop stays at FCW 18.0.
      else if (case_name == "fcw_range") begin
        power_up(24.0);
        wait_lock(25000.0);
        h.log.check(ever_error && h.error,
          $sformatf("%s FCW 24.0 at power-up: error flag set (%b)", corner, h.error));
        h.log.check(h.dut.fcw == 21'(fcw_code(18.0)),
          $sformatf("%s FCW 24.0 at power-up: refused, active FCW %0d (18.0 is %0d)", corner, h.dut.fcw,
                    fcw_code(18.0)));
        h.log.check(h.lock && lock_time > 0.0 && lock_time < 20.0,
          $sformatf("%s FCW 24.0 at power-up: lock asserted after %.2f us (limit 20)", corner, lock_time));
        h.wait_samples(230);
        tone = h.fitted_ppm(h.front.sample - 105, h.front.sample - 5, 18.0);
        h.log.check(tone < 100.0 && tone > -100.0,
          $sformatf("%s FCW 24.0 at power-up: DCO %.2f ppm from 900 MHz (limit 100)", corner, tone));
        watch_lost = 1'b1;
        h.host.write(4'd0, 24'(fcw_code(14.39)));
        h.host.load();
        h.wait_samples(400);
        h.log.check(h.dut.fcw == 21'(fcw_code(18.0)) && h.error && h.lock && lost_count == 0,
          $sformatf("%s FCW 14.39 in lock: refused (FCW %0d), error flag %b, lock %b, %0d losses of lock",
                    corner, h.dut.fcw, h.error, h.lock, lost_count));
      end

      // A kdco override of 0 in lock lies below the least DCO gain: refused
      // and flagged, and the loop keeps its estimate and its lock.
      else if (case_name == "kdco_floor") begin
        power_up(18.0);
        expect_lock("FCW 18.0", 18.0);
        kdco_before = int'(h.dut.kdco);
        watch_lost  = 1'b1;
        h.host.write(4'd6, 24'd0);
        h.host.write(4'd9, 24'd1);
        h.host.load();
        h.wait_samples(400);
        h.log.check(h.error,
          $sformatf("%s kdco override 0: error flag set (%b)", corner, h.error));
        h.log.check(!h.dut.kdco_override && int'(h.dut.kdco) == kdco_before,
          $sformatf("%s kdco override 0: refused, override %b, kdco in use %0d (estimate %0d)", corner,
                    h.dut.kdco_override, h.dut.kdco, kdco_before));
        h.log.check(h.lock && lost_count == 0,
          $sformatf("%s kdco override 0: lock held 400 cycles, %0d losses of lock", corner, lost_count));
      end

      // Preset mode never searches, so an FCW write beyond the preset band
      // parks the fine code at a rail, which sets the error flag after 64
      // cycles there.
      else if (case_name == "preset_rail") begin
        preset_at(18.0);
        h.wait_samples(300);
        h.log.check(h.lock && !h.error,
          $sformatf("%s FCW 18.0 preset: lock %b, error flag %b before the write", corner, h.lock, h.error));
        h.host.write(4'd0, 24'(fcw_code(19.0)));
        h.host.load();
        wait (h.fine == 8'd255);
        rail_time = $realtime;
        wait_error(200.0 * h.front.reference_ns);
        if (h.error) error_time = $realtime;
        h.log.check(error_time > 0.0,
          $sformatf("%s FCW 19.0 in preset mode: fine code %0d, error flag set %.1f cycles after the rail",
                    corner, h.fine, (error_time - rail_time) / h.front.reference_ns));
        h.log.check(error_time < 0.0 || error_time - rail_time > 63.0 * h.front.reference_ns,
          $sformatf("%s FCW 19.0 in preset mode: error flag not before 64 cycles at the rail (%.1f)",
                    corner, (error_time - rail_time) / h.front.reference_ns));
      end

      else h.log.check(1'b0, $sformatf("unknown case %s", case_name));

    h.log.finish();
  end

  initial begin
    #400000.0;
    $display("FAIL bench timed out");
    h.log.finish();
  end

endmodule
