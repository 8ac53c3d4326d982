// ============================================================================
// decoder_bench.sv      Rising edge past the chain at the fast corner
// ============================================================================

`timescale 1ns / 1fs

module decoder_bench;

  localparam int SAMPLES = 3000;

  // 720 MHz with a 26 ps step and 55 % duty: 53.4 steps a period
  localparam real STEP_PS   = 26.0;
  localparam real DCO_MHZ   = 720.0;
  localparam real DUTY      = 0.55;
  localparam real PERIOD    = 1.0e6 / DCO_MHZ / STEP_PS;

  logic_harness #(.SAMPLES(SAMPLES)) h ();

  // --------------------------------------------------------------------------
  // Decoder against the true delay, one comparison a sample
  // --------------------------------------------------------------------------

  bit  checking = 1'b0;
  int  compared = 0;
  int  missed   = 0;
  int  derived  = 0;
  int  derived_missed = 0;
  real worst    = 0.0;
  real decoded;
  real deviation;

  always @(negedge h.ckr) begin
    #0.5;
    if (checking) begin
      decoded   = $itor(h.dut.rise_delay) / 256.0;
      deviation = decoded - h.front.true_rise_steps[h.front.sample];
      if (deviation < 0.0) deviation = -deviation;
      if (deviation > worst) worst = deviation;
      compared = compared + 1;
      if (deviation > 1.0) missed = missed + 1;
      if (h.front.true_rise_steps[h.front.sample] > 40.0) begin
        derived = derived + 1;
        if (deviation > 1.0) derived_missed = derived_missed + 1;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  logic [23:0] high_code;
  logic [23:0] low_code;
  real         estimate;

  initial begin
    h.rst_n             = 1'b0;
    h.front.step_ps     = STEP_PS;
    h.front.duty        = DUTY;
    h.front.fixed_mhz   = DCO_MHZ;
    h.front.start_phase = 0.1;
    h.front.running     = 1'b1;
    #110.0;
    h.rst_n = 1'b1;

    // Preset the true high and low times, then let the estimate run on
    high_code = 24'($rtoi(DUTY * PERIOD * 256.0 + 0.5));
    low_code  = 24'($rtoi((1.0 - DUTY) * PERIOD * 256.0 + 0.5));
    h.host.write(4'd0, 24'd943718);      // FCW 14.4
    h.host.write(4'd4, high_code);
    h.host.write(4'd5, low_code);
    h.host.write(4'd1, 24'd1);
    h.host.load();
    wait (h.dut.preset);
    @(negedge h.ckr);
    checking = 1'b1;

    wait (h.front.sample == SAMPLES - 10);
    checking = 1'b0;
    h.log.check(missed == 0,
      $sformatf("rise delay within one step on %0d of %0d samples, worst %.3f step",
                compared - missed, compared, worst));
    h.log.check(derived > compared / 10 && derived_missed == 0,
      $sformatf("rising edge past tap 40 on %0d samples, all within one step", derived));
    estimate = $itor(h.dut.period.high_time + h.dut.period.low_time) / 256.0;
    h.log.check(estimate > 0.99 * PERIOD && estimate < 1.01 * PERIOD,
      $sformatf("period estimate %.3f steps against %.3f (high time %.3f against %.3f)", estimate, PERIOD,
                $itor(h.dut.period.high_time) / 256.0, DUTY * PERIOD));
    h.log.finish();
  end

  initial begin
    #100000.0;
    $display("FAIL bench timed out");
    h.log.finish();
  end

endmodule
