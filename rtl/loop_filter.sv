// ============================================================================
// loop_filter.sv      Proportional-integral filter in fine codes
// ============================================================================

module loop_filter (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [15:0] kdco,
  input  logic        preset,
  input  logic [7:0]  preset_fine,
  input  logic        update,
  input  logic [16:0] error,
  input  logic        shift,
  input  logic signed [9:0] shift_codes,
  output logic [7:0]  code,
  output logic [23:0] inverse_gain,
  output logic        ready
);

  // Gains in fixed point: alpha 0.149 as n / 2^16, rho 0.00245 as n / 2^24
  localparam logic [13:0] ALPHA = 14'd9765;
  localparam logic [15:0] RHO   = 16'd41104;

  // Integrator held to +-256 codes (32 fraction bits)
  localparam logic signed [47:0] INTEGRAL_LIMIT = 48'sd1 <<< 40;

  // Updates after a preset with the integral held
  localparam logic [4:0] PULL_IN_CYCLES = 5'd16;

  // --------------------------------------------------------------------------
  // Gains scaled by fR / K_DCO
  // --------------------------------------------------------------------------

  // inverse_gain is 2^32 / kdco, which is fR / K_DCO with 12 fraction bits.
  logic [15:0] divided_kdco;
  logic        divider_ready;
  logic        gains_current;
  logic [21:0] proportional_gain;
  logic [23:0] integral_gain;

  serial_reciprocal #(
    .DIVISOR_WIDTH  (16),
    .QUOTIENT_WIDTH (24),
    .START_LOG2     (8),
    .BITS_PER_CYCLE (4),           // six ckr cycles; four subtractions fit one ckr period
    .MINIMUM_DIVISOR(1024)
  ) reciprocal (
    .ckr     (ckr),
    .rst_n   (rst_n),
    .restart (kdco != divided_kdco),
    .divisor (kdco),
    .quotient(inverse_gain),
    .ready   (divider_ready)
  );

  // proportional_gain has 12 fraction bits, integral_gain 20.
  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      divided_kdco      <= '0;
      gains_current     <= 1'b0;
      proportional_gain <= '0;
      integral_gain     <= '0;
    end else begin
      divided_kdco      <= kdco;
      gains_current     <= divider_ready;
      proportional_gain <= 22'(({14'd0, inverse_gain} * {24'd0, ALPHA}) >> 16);
      integral_gain     <= 24'(({16'd0, inverse_gain} * {24'd0, RHO}) >> 16);
    end
  end

  assign ready = divider_ready && gains_current;

  // --------------------------------------------------------------------------
  // Proportional and integral paths
  // --------------------------------------------------------------------------

  // A band hand-over moves the base by a band step, so it may leave 0 to 255.
  logic signed [9:0]  base;
  logic signed [47:0] integral;
  logic signed [39:0] proportional;
  logic signed [41:0] increment;
  logic signed [47:0] integral_sum;
  logic signed [47:0] integral_next;
  logic signed [47:0] code_sum;
  logic        [15:0] residue;
  logic        [4:0]  pull_in;
  logic               integrating;
  logic signed [15:0] offset;
  logic signed [16:0] code_wide;

  assign proportional = $signed(error) * $signed({1'b0, proportional_gain});
  assign increment    = $signed(error) * $signed({1'b0, integral_gain});
  assign integral_sum = integral + 48'(increment);

  always_comb begin
    if (integral_sum > INTEGRAL_LIMIT)       integral_next = INTEGRAL_LIMIT;
    else if (integral_sum < -INTEGRAL_LIMIT) integral_next = -INTEGRAL_LIMIT;
    else                                     integral_next = integral_sum;
  end

  // The proportional path alone pulls in the phase error of a preset. An
  // integral fed with that error would carry a frequency offset that decays
  // over some 60 cycles, and at integer FCW it parks the phase inside one TDC
  // step while it ramps. 16 updates take 0.3 cycle to within half a step.
  assign integrating = (pull_in == PULL_IN_CYCLES);

  // The integral already holds the present sample, so a step in the phase
  // error moves the code through both paths on the same update.
  assign code_sum  = (48'(proportional) <<< 8) + (integrating ? integral_next : integral)
                   + 48'({residue, 16'd0});

  // First-order sigma-delta on the code fraction, so that the mean code
  // follows the filter between codes (a code moves the DCO by 250 to 400 ppm).
  assign offset    = 16'(code_sum >>> 32);
  assign code_wide = 17'(base) + 17'(offset);

  always_comb begin
    if (code_wide < 0)          code = 8'd0;
    else if (code_wide > 255)   code = 8'd255;
    else                        code = 8'(code_wide);
  end

  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      base     <= 10'sd128;
      integral <= '0;
      residue  <= 16'h8000;
      pull_in  <= '0;
    end else if (preset) begin
      base     <= $signed({2'b00, preset_fine});
      integral <= '0;
      residue  <= 16'h8000;
      pull_in  <= '0;
    end else if (update) begin
      if (integrating) integral <= integral_next;
      else             pull_in  <= pull_in + 5'd1;
      residue <= code_sum[31:16];
      if (shift) base <= base + shift_codes;
    end
  end

endmodule
