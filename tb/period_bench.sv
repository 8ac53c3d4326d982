// ============================================================================
// period_bench.sv      Period estimate held at integer FCW, swept otherwise
// ============================================================================

`timescale 1ns / 1fs

module period_bench;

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

  // Presets 12.0 steps each, about 3 % under the true 12.35 at 900 MHz
  localparam logic [14:0] PRESET_PERIOD = 15'd6144;
  localparam real         STEP_FCW      = 1183580.0 / 65536.0;

  // --------------------------------------------------------------------------
  // Period seen on every sample
  // --------------------------------------------------------------------------

  real         truth;
  bit          holding = 1'b0;
  int          held_samples = 0;
  int          moved_samples = 0;
  logic [14:0] period;

  assign period = {1'b0, dut.period.high_time} + {1'b0, dut.period.low_time};

  bit  sweeping   = 1'b0;
  real worst_low  = 0.0;
  real worst_high = 0.0;
  real error_now;

  always @(negedge ckr) begin
    #0.5;
    if (sweeping) begin
      error_now = ($itor(period) / 256.0 / truth - 1.0) * 100.0;
      if (error_now < worst_low)  worst_low  = error_now;
      if (error_now > worst_high) worst_high = error_now;
    end
    if (holding) begin
      held_samples = held_samples + 1;
      if (period != PRESET_PERIOD) moved_samples = moved_samples + 1;
    end
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  int  start_sample;
  real estimate;
  real deviation;

  initial begin
    rst_n             = 1'b0;
    front.step_ps     = 45.0;
    front.start_phase = 0.61;
    front.running     = 1'b1;
    #110.0;
    rst_n = 1'b1;

    host.write(4'd0, 24'd1179648);
    host.write(4'd3, 24'd138);
    host.write(4'd4, 24'd3072);
    host.write(4'd5, 24'd3072);
    host.write(4'd8, 24'd0);
    host.write(4'd1, 24'd1);
    host.load();
    wait (dut.preset);
    @(negedge ckr);
    #1.0;

    // Integer FCW, locked, 2000 samples
    holding      = 1'b1;
    start_sample = front.sample;
    wait (front.sample == start_sample + 2001);
    holding = 1'b0;
    log.check(moved_samples == 0 && held_samples >= 2000,
      $sformatf("FCW 18.0: period held at its preset %0d on %0d of %0d samples",
                PRESET_PERIOD, held_samples - moved_samples, held_samples));

    // FCW 18.06 sweeps the reference across the DCO phase
    host.write(4'd0, 24'd1183580);
    host.load();
    wait (dut.fcw == 21'd1183580);
    start_sample = front.sample;
    truth        = 1.0e6 / (STEP_FCW * 50.0) / front.step_ps;
    wait (front.sample == start_sample + 500);
    sweeping = 1'b1;
    wait (front.sample == start_sample + 1000);
    sweeping  = 1'b0;
    estimate  = $itor(period) / 256.0;
    deviation = (estimate / truth - 1.0) * 100.0;
    log.check(deviation < 1.0 && deviation > -1.0,
      $sformatf("FCW 18.06: period estimate after 1000 samples %.3f steps against %.3f, %+.2f %% (limit 1 %%)",
                estimate, truth, deviation));
    log.check(worst_low > -1.0 && worst_high < 1.0,
      $sformatf("FCW 18.06: period estimate over samples 500 to 1000 within %+.2f %% to %+.2f %% (limit 1 %%)",
                worst_low, worst_high));
    log.finish();
  end

  initial begin
    #100000.0;
    $display("FAIL bench timed out");
    log.finish();
  end

endmodule
