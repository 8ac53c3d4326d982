// ============================================================================
// loop_bench.sv      Closed loop from a preset, then an FCW step
// ============================================================================

`timescale 1ns / 1fs

module loop_bench;

  localparam int SAMPLES = 4000;

  logic        rst_n;
  logic        ckr;
  logic [39:0] q;
  logic [4:0]  cnt;
  logic        reg_clk;
  logic        reg_write;
  logic [3:0]  reg_addr;
  logic [23:0] reg_wdata;
  logic        reg_load;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic        lock;
  logic        error;
  logic [16:0] phase_error;

  pll_logic #(.RELEASE_CYCLES(4)) dut (.*);
  front_end_model #(.SAMPLES(SAMPLES)) front (.band(band), .fine(fine), .ckr(ckr), .q(q), .cnt(cnt));
  register_host host (.*);
  check_log log ();

  // --------------------------------------------------------------------------
  // Per-sample record
  // --------------------------------------------------------------------------

  // At each ckr fall phase_error takes the result of the previous sample.
  real phase_record [0:SAMPLES-1];
  int  fine_record  [0:SAMPLES-1];
  int  first_tracking = -1;

  always @(negedge ckr) begin
    #0.5;
    if (front.sample >= 1 && front.sample < SAMPLES) begin
      phase_record[front.sample - 1] = $itor($signed(phase_error)) / 4096.0;
      fine_record[front.sample - 1]  = int'(fine);
    end
    if (dut.align && first_tracking < 0) first_tracking = front.sample;
  end

  // --------------------------------------------------------------------------
  // Measures over a window of samples
  // --------------------------------------------------------------------------

  function automatic real worst_deviation(input int first, input int last, input real target);
    real worst = 0.0;
    for (int index = first; index <= last; index++)
      if ((phase_record[index] - target > worst) || (target - phase_record[index] > worst))
        worst = (phase_record[index] > target) ? phase_record[index] - target
                                               : target - phase_record[index];
    return worst;
  endfunction

  function automatic int settle_sample(input int first, input int last, input real target, input real band_width);
    int settled = first;
    for (int index = first; index <= last; index++)
      if ((phase_record[index] - target > band_width) || (target - phase_record[index] > band_width))
        settled = index + 1;
    return settled;
  endfunction

  function automatic real frequency_ppm(input int first, input int last, input real fcw_value);
    real cycles = front.true_phase[last] - front.true_phase[first];
    return (cycles / (last - first) / fcw_value - 1.0) * 1.0e6;
  endfunction

  // Slope of a least-squares line through the DCO phase at the reference edges
  function automatic real fitted_ppm(input int first, input int last, input real fcw_value);
    real count = $itor(last - first + 1);
    real mean_index = 0.0;
    real mean_phase = 0.0;
    real covariance = 0.0;
    real variance   = 0.0;
    for (int index = first; index <= last; index++) begin
      mean_index += $itor(index) / count;
      mean_phase += front.true_phase[index] / count;
    end
    for (int index = first; index <= last; index++) begin
      covariance += ($itor(index) - mean_index) * (front.true_phase[index] - mean_phase);
      variance   += ($itor(index) - mean_index) * ($itor(index) - mean_index);
    end
    return (covariance / variance / fcw_value - 1.0) * 1.0e6;
  endfunction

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
    step_fcw  = $itor(fcw_step) / 65536.0;

    rst_n             = 1'b0;
    front.step_ps     = step_ps;
    front.duty        = duty;
    front.gain_mhz    = gain_mhz;
    front.band16_mhz  = band16_mhz;
    front.start_phase = 0.37;
    front.running     = 1'b1;
    #110.0;
    rst_n = 1'b1;

    // Preset codes, period and a 0.3-cycle phase error
    host.write(4'd0, 24'(fcw_start));
    host.write(4'd2, 24'(band_code));
    host.write(4'd3, 24'(fine_code));
    host.write(4'd4, 24'(high_code));
    host.write(4'd5, 24'(low_code));
    host.write(4'd6, 24'(kdco));
    host.write(4'd7, 24'd1024);
    host.write(4'd8, 24'd1229);
    host.write(4'd1, 24'd1);
    host.load();

    wait (first_tracking >= 0);
    @(negedge ckr);
    #1.0;
    log.check(phase_error == 17'd2253,
      $sformatf("step %.1f ps, duty %.2f, band %0d: first tracking update at sample %0d reads %0d (expected 2253, 0.55 cycle)",
                step_ps, duty, band_code, first_tracking, $signed(phase_error)));

    // Lock over 30 cycles from the 30th tracking cycle
    wait (front.sample == first_tracking + 62);
    ppm = fitted_ppm(first_tracking + 30, first_tracking + 60, start_fcw);
    log.check(ppm < 100.0 && ppm > -100.0,
      $sformatf("FCW %.4f frequency error %.2f ppm over tracking cycles 30 to 60 (limit 100)", start_fcw, ppm));

    // Settle at the first FCW
    wait (front.sample == first_tracking + 602);
    deviation = worst_deviation(first_tracking + 300, first_tracking + 599, 0.25);
    log.check(deviation < 0.05,
      $sformatf("FCW %.4f phase error within %.4f cycle of 0.25 over samples 300 to 599 (limit 0.05)", start_fcw, deviation));
    ppm = frequency_ppm(first_tracking + 300, first_tracking + 599, start_fcw);
    log.check(ppm < 100.0 && ppm > -100.0,
      $sformatf("FCW %.4f frequency error %.2f ppm (limit 100)", start_fcw, ppm));

    // FCW step
    host.write(4'd0, 24'(fcw_step));
    host.load();
    wait (dut.fcw == 21'(fcw_step));
    step_sample = front.sample;
    wait (front.sample == step_sample + 902);
    settled = settle_sample(step_sample, step_sample + 899, 0.25, 0.05);
    log.check(settled <= step_sample + 500,
      $sformatf("FCW %.4f phase error settles within 0.05 of 0.25 after %0d samples (limit 500)",
                step_fcw, settled - step_sample));
    deviation = worst_deviation(step_sample + 500, step_sample + 899, 0.25);
    log.check(deviation < 0.05,
      $sformatf("FCW %.4f phase error within %.4f cycle of 0.25 over samples 500 to 899 (limit 0.05)",
                step_fcw, deviation));
    ppm = frequency_ppm(step_sample + 500, step_sample + 899, step_fcw);
    log.check(ppm < 100.0 && ppm > -100.0,
      $sformatf("FCW %.4f frequency error %.2f ppm (limit 100)", step_fcw, ppm));
    log.check(dut.period.high_time + dut.period.low_time != 15'(high_code + low_code),
      $sformatf("period estimate moved from its preset to %0d (7.8 steps)",
                dut.period.high_time + dut.period.low_time));

    log.finish();
  end

  initial begin
    #200000.0;
    $display("FAIL bench timed out");
    log.finish();
  end

endmodule
