// ============================================================================
// filter_bench.sv      Still-phase error, pull-in and code sigma-delta
// ============================================================================

`timescale 1ns / 1fs

module filter_bench;

  // T_V of 16 steps, so one step is 256 in 5.12 cycles
  localparam logic [19:0] INVERSE_PERIOD = 20'd262144;
  localparam logic [20:0] FCW            = 21'd1179648;
  localparam logic [12:0] PHASE_OFFSET   = 13'd1024;
  localparam logic [14:0] FIRST_RISE     = 15'd3072;       // 0.75 cycle, so that R_R's fraction meets the offset
  localparam logic [15:0] KDCO           = 16'd7153;       // 0.341 MHz a code
  localparam logic [7:0]  PRESET_FINE    = 8'd125;

  logic        ckr = 1'b0;
  logic        rst_n;
  check_log    log ();

  // --------------------------------------------------------------------------
  // Phase detector
  // --------------------------------------------------------------------------

  logic        sample_valid;
  logic [4:0]  count;
  logic [14:0] rise_delay;
  logic        align;
  logic        sweeping;
  logic [16:0] phase;
  logic [16:0] deviation;
  logic [16:0] detector_error;
  logic signed [20:0] phase_step;

  phase_detector detector (
    .ckr           (ckr),
    .rst_n         (rst_n),
    .sample_valid  (sample_valid),
    .fcw           (FCW),
    .count         (count),
    .rise_delay    (rise_delay),
    .falling_newer (1'b0),
    .inverse_period(INVERSE_PERIOD),
    .align         (align),
    .phase_offset  (PHASE_OFFSET),
    .preset_phase  (13'd0),
    .sweeping      (sweeping),
    .phase         (phase),
    .deviation     (deviation),
    .error         (detector_error),
    .phase_step    (phase_step)
  );

  // --------------------------------------------------------------------------
  // Loop filter
  // --------------------------------------------------------------------------

  logic        preset;
  logic        update;
  logic [16:0] filter_error;
  logic [7:0]  code;
  logic [23:0] inverse_gain;
  logic        ready;

  loop_filter filter (
    .ckr        (ckr),
    .rst_n      (rst_n),
    .kdco       (KDCO),
    .preset     (preset),
    .preset_fine(PRESET_FINE),
    .update     (update),
    .error       (filter_error),
    .shift       (1'b0),
    .shift_codes (10'sd0),
    .code        (code),
    .inverse_gain(inverse_gain),
    .ready       (ready)
  );

  always #10.0 ckr = ~ckr;

  // --------------------------------------------------------------------------
  // Still-phase cases
  // --------------------------------------------------------------------------

  // The count follows FCW, so the phase moves only by the rise delay against
  // the aligned sample, and the error is FIRST_RISE - rise_delay.
  task automatic sample(input logic [14:0] rise, input logic still, input int expected, input string name);
    #1.0;
    rise_delay = rise;
    sweeping   = !still;
    #1.0;
    log.check($signed(detector_error) == expected,
      $sformatf("%s: error %0d (expected %0d)", name, $signed(detector_error), expected));
    @(negedge ckr);
    count <= count + 5'd18;
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  int  codes [0:23];
  real mean_code;
  real expected_code;

  initial begin
    rst_n        = 1'b0;
    sample_valid = 1'b0;
    count        = 5'd3;
    rise_delay   = FIRST_RISE;
    align        = 1'b0;
    sweeping     = 1'b0;
    preset       = 1'b0;
    update       = 1'b0;
    filter_error = '0;
    #25.0;
    rst_n = 1'b1;
    @(negedge ckr);

    // Alignment keeps preset_phase as it stands
    sample_valid = 1'b1;
    align        = 1'b1;
    #1.0;
    log.check(detector_error == 17'd0, $sformatf("alignment: error %0d (expected 0)", $signed(detector_error)));
    @(negedge ckr);
    count <= count + 5'd18;
    align <= 1'b0;

    // Readings next to phase_offset become 1/16 step, others stand
    sample(FIRST_RISE,           1'b1,   16, "reading on the offset");
    sample(FIRST_RISE + 15'd100, 1'b1,  -16, "reading 0.4 step below");
    sample(FIRST_RISE + 15'd256, 1'b1,  -16, "reading one step below");
    sample(FIRST_RISE - 15'd256, 1'b1,   16, "reading one step above");
    sample(FIRST_RISE + 15'd512, 1'b1, -512, "reading two steps below");
    sample(FIRST_RISE - 15'd300, 1'b1,  300, "reading 1.2 steps above");
    sample(FIRST_RISE + 15'd100, 1'b0, -100, "sweeping, reading 0.4 step below");
    sample(FIRST_RISE - 15'd256, 1'b0,  256, "sweeping, reading one step above");

    // Pull-in: the integral holds for 16 updates, the code fraction is
    // carried, and the mean code is base + alpha * fR / K_DCO * error.
    wait (ready);
    @(negedge ckr);
    preset <= 1'b1;
    @(negedge ckr);
    preset       <= 1'b0;
    update       <= 1'b1;
    filter_error <= 17'd128;
    expected_code = $itor(PRESET_FINE) + 128.0 / 4096.0 * 9765.0 / 65536.0 * 1048576.0 / $itor(KDCO);
    for (int index = 0; index < 24; index++) begin
      #1.0;
      codes[index] = int'(code);
      if (index == 16)
        log.check(filter.integral == 0, "integral still zero at the 16th update");
      @(negedge ckr);
    end
    update <= 1'b0;
    #1.0;
    log.check(filter.integral > 0, "integral moves from the 17th update");

    mean_code = 0.0;
    for (int index = 0; index < 16; index++) mean_code += $itor(codes[index]) / 16.0;
    log.check(mean_code > expected_code - 0.07 && mean_code < expected_code + 0.07,
      $sformatf("mean code %.4f over the pull-in against %.4f (limit 0.07)", mean_code, expected_code));
    for (int index = 0; index < 16; index++)
      if (codes[index] != int'(PRESET_FINE) && codes[index] != int'(PRESET_FINE) + 1)
        log.check(1'b0, $sformatf("code %0d at update %0d lies outside %0d and %0d",
                                  codes[index], index, PRESET_FINE, PRESET_FINE + 1));
    log.check(codes[0] == int'(PRESET_FINE) + 1, $sformatf("first code %0d rounds as before (expected %0d)",
                                                           codes[0], PRESET_FINE + 1));

    log.finish();
  end

endmodule
