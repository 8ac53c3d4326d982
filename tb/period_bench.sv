// ============================================================================
// period_bench.sv      Period estimate held at integer FCW, swept otherwise
// ============================================================================

`timescale 1ns / 1fs

module period_bench;

  localparam int SAMPLES = 4000;

  logic_harness #(.SAMPLES(SAMPLES)) h ();

  // Presets 12.0 steps each, about 3 % under the true 12.35 at 900 MHz
  localparam int          PRESET_PERIOD = 6144;
  localparam real         STEP_FCW      = 1183580.0 / 65536.0;

  // --------------------------------------------------------------------------
  // Period seen on every sample
  // --------------------------------------------------------------------------

  real         truth;
  bit          holding = 1'b0;
  int          held_samples = 0;
  int          moved_samples = 0;
  real         period;
  localparam logic [19:0] PRESET_INVERSE = 20'd174762;      // 2^30 / 6144

  // The period in use is the one the trimmed 1/T_V stands for.
  always @(h.dut.inverse_period) period = 1073741824.0 / $itor(h.dut.inverse_period);

  bit  sweeping   = 1'b0;
  real worst_low  = 0.0;
  real worst_high = 0.0;
  real error_now;

  always @(negedge h.ckr) begin
    #0.5;
    if (sweeping) begin
      error_now = (period / 256.0 / truth - 1.0) * 100.0;
      if (error_now < worst_low)  worst_low  = error_now;
      if (error_now > worst_high) worst_high = error_now;
    end
    if (holding) begin
      held_samples = held_samples + 1;
      if (h.dut.inverse_period != PRESET_INVERSE) moved_samples = moved_samples + 1;
    end
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  int  start_sample;
  real estimate;
  real deviation;

  initial begin
    h.rst_n             = 1'b0;
    h.front.step_ps     = 45.0;
    h.front.start_phase = 0.61;
    h.front.running     = 1'b1;
    #110.0;
    h.rst_n = 1'b1;

    h.host.write(4'd0, 24'd1179648);
    h.host.write(4'd3, 24'd138);
    h.host.write(4'd4, 24'd3072);
    h.host.write(4'd5, 24'd3072);
    h.host.write(4'd8, 24'd0);
    h.host.write(4'd1, 24'd1);
    h.host.load();
    wait (h.first_tracking >= 0);
    @(negedge h.ckr);
    #1.0;

    // Integer FCW, locked, 2000 samples
    holding      = 1'b1;
    start_sample = h.front.sample;
    wait (h.front.sample == start_sample + 2001);
    holding = 1'b0;
    h.log.check(moved_samples == 0 && held_samples >= 2000,
      $sformatf("FCW 18.0: period held at its preset %0d on %0d of %0d samples",
                PRESET_PERIOD, held_samples - moved_samples, held_samples));

    // FCW 18.06 sweeps the reference across the DCO phase
    h.host.write(4'd0, 24'd1183580);
    h.host.load();
    wait (h.dut.fcw == 21'd1183580);
    start_sample = h.front.sample;
    truth        = 1.0e6 / (STEP_FCW * 50.0) / h.front.step_ps;
    wait (h.front.sample == start_sample + 500);
    sweeping = 1'b1;
    wait (h.front.sample == start_sample + 1000);
    sweeping  = 1'b0;
    estimate  = period / 256.0;
    deviation = (estimate / truth - 1.0) * 100.0;
    h.log.check(deviation < 1.0 && deviation > -1.0,
      $sformatf("FCW 18.06: period estimate after 1000 samples %.3f steps against %.3f, %+.2f %% (limit 1 %%)",
                estimate, truth, deviation));
    h.log.check(worst_low > -1.0 && worst_high < 1.0,
      $sformatf("FCW 18.06: period estimate over samples 500 to 1000 within %+.2f %% to %+.2f %% (limit 1 %%)",
                worst_low, worst_high));
    h.log.finish();
  end

  initial begin
    #100000.0;
    $display("FAIL bench timed out");
    h.log.finish();
  end

endmodule
