// ============================================================================
// loop_bench.sv      Closed loop from a preset, then an FCW step
// ============================================================================

`timescale 1ns / 1fs

module loop_bench;

  localparam int SAMPLES = 4000;

  logic_harness #(.SAMPLES(SAMPLES)) h ();

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  // Typical corner unless overridden (+step_ps=26 +duty=0.55 ...)
  real         step_ps    = 45.0;
  real         duty       = 0.5;
  real         gain_mhz   = 0.28;
  real         band16_mhz = 897.3;
  int          kdco       = 5872;
  int          fine_code  = 138;
  int          band_code  = 16;
  int          fcw_start  = 1179648;
  int          fcw_step   = 1183580;
  int          high_code  = 3160;
  int          low_code   = 3161;
  real         start_fcw;
  real         step_fcw;

  int  step_sample;
  int  settled;
  real deviation;
  real ppm;

  // Settling is judged on the model's true phase error, because the
  // logic's own reading moves in TDC steps (0.061 cycle at 67.6 ps).
  real limit;
  real reading;
  real point;

  initial begin
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("duty=%f", duty));
    void'($value$plusargs("gain_mhz=%f", gain_mhz));
    void'($value$plusargs("band16_mhz=%f", band16_mhz));
    void'($value$plusargs("kdco=%d", kdco));
    void'($value$plusargs("fine=%d", fine_code));
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("fcw_start=%d", fcw_start));
    void'($value$plusargs("fcw_step=%d", fcw_step));
    void'($value$plusargs("high=%d", high_code));
    void'($value$plusargs("low=%d", low_code));
    start_fcw = $itor(fcw_start) / 65536.0;
    limit     = 0.05;
    step_fcw  = $itor(fcw_step) / 65536.0;

    h.rst_n             = 1'b0;
    h.front.step_ps     = step_ps;
    h.front.duty        = duty;
    h.front.gain_mhz    = gain_mhz;
    h.front.band16_mhz  = band16_mhz;
    h.front.start_phase = 0.37;
    h.front.running     = 1'b1;
    #110.0;
    h.rst_n = 1'b1;

    // Preset codes, period and a 0.3-cycle phase error
    h.host.write(4'd0, 24'(fcw_start));
    h.host.write(4'd2, 24'(band_code));
    h.host.write(4'd3, 24'(fine_code));
    h.host.write(4'd4, 24'(high_code));
    h.host.write(4'd5, 24'(low_code));
    h.host.write(4'd6, 24'(kdco));
    h.host.write(4'd7, 24'd1024);
    h.host.write(4'd8, 24'd1229);
    h.host.write(4'd1, 24'd1);
    h.host.load();

    wait (h.first_tracking >= 0);
    @(negedge h.ckr);
    #1.0;
    h.log.check($signed(h.phase_error) > 2253 - 2048 && $signed(h.phase_error) < 2253 + 2048,
      $sformatf("step %.1f ps, duty %.2f, band %0d: first tracking update at sample %0d reads %0d (within half a cycle of 2253, 0.55 cycle)",
                step_ps, duty, band_code, h.first_tracking, $signed(h.phase_error)));

    // Lock over 30 cycles from the 30th tracking cycle
    wait (h.front.sample == h.first_tracking + 62);
    ppm = h.fitted_ppm(h.first_tracking + 30, h.first_tracking + 60, start_fcw);
    h.log.check(ppm < 100.0 && ppm > -100.0,
      $sformatf("FCW %.4f frequency error %.2f ppm over tracking cycles 30 to 60 (limit 100)", start_fcw, ppm));

    // Settle at the first FCW
    wait (h.front.sample == h.first_tracking + 602);
    point     = h.true_lock_point(0.25, start_fcw);
    deviation = h.worst_true_deviation(h.first_tracking + 300, h.first_tracking + 599, point);
    reading   = h.worst_deviation(h.first_tracking + 300, h.first_tracking + 599, 0.25);
    h.log.check(deviation < limit,
      $sformatf("FCW %.4f true phase error within %.4f cycle of %.4f over samples 300 to 599, logic's reading %.4f of 0.25 (limit %.4f)",
                start_fcw, deviation, point, reading, limit));
    ppm = h.frequency_ppm(h.first_tracking + 300, h.first_tracking + 599, start_fcw);
    h.log.check(ppm < 100.0 && ppm > -100.0,
      $sformatf("FCW %.4f frequency error %.2f ppm (limit 100)", start_fcw, ppm));

    // FCW step
    h.host.write(4'd0, 24'(fcw_step));
    h.host.load();
    wait (h.dut.fcw == 21'(fcw_step));
    step_sample = h.front.sample;
    wait (h.front.sample == step_sample + 902);
    point     = h.true_lock_point(0.25, step_fcw);
    settled   = h.true_settle_sample(step_sample, step_sample + 899, point, limit);
    h.log.check(settled <= step_sample + 500,
      $sformatf("FCW %.4f true phase error settles within %.4f of %.4f after %0d samples (limit 500)",
                step_fcw, limit, point, settled - step_sample));
    deviation = h.worst_true_deviation(step_sample + 500, step_sample + 899, point);
    reading   = h.worst_deviation(step_sample + 500, step_sample + 899, 0.25);
    h.log.check(deviation < limit,
      $sformatf("FCW %.4f true phase error within %.4f cycle of %.4f over samples 500 to 899, logic's reading %.4f of 0.25 (limit %.4f)",
                step_fcw, deviation, point, reading, limit));
    ppm = h.frequency_ppm(step_sample + 500, step_sample + 899, step_fcw);
    h.log.check(ppm < 100.0 && ppm > -100.0,
      $sformatf("FCW %.4f frequency error %.2f ppm (limit 100)", step_fcw, ppm));
    h.log.check(h.dut.inverse_period != 20'(1073741824 / (high_code + low_code)),
      $sformatf("1/T_V trimmed from its preset %0d to %0d (2^30 / T_V in 7.8 steps)",
                1073741824 / (high_code + low_code), h.dut.inverse_period));

    h.log.finish();
  end

  initial begin
    #200000.0;
    $display("FAIL bench timed out");
    h.log.finish();
  end

endmodule
