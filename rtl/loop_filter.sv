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

  // Updates after a band hand-over with the wider gains
  localparam logic [4:0] WIDE_CYCLES = 5'd31;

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

  logic        [7:0]  base;
  logic signed [47:0] integral;
  logic signed [39:0] proportional;
  logic signed [41:0] increment;
  logic signed [47:0] integral_sum;
  logic signed [47:0] integral_next;
  logic signed [47:0] integral_moved;
  logic signed [47:0] integral_held;
  logic signed [47:0] code_sum;
  logic        [15:0] residue;
  logic        [4:0]  pull_in;
  logic               integrating;
  logic signed [15:0] offset;
  logic signed [16:0] code_wide;
  logic        [4:0]  wide;
  logic signed [47:0] proportional_used;
  logic signed [47:0] increment_used;

  assign proportional = $signed(error) * $signed({1'b0, proportional_gain});
  assign increment    = $signed(error) * $signed({1'b0, integral_gain});

  // The band step in codes drifts with temperature after calibration (about
  // 8 % at slow), so a hand-over can land a few MHz off. Alpha x3 and rho
  // x32 for the next 31 updates take that error into the integral before the
  // phase error reaches half a cycle.
  assign proportional_used = (wide != 0) ? (48'(proportional) <<< 1) + 48'(proportional) : 48'(proportional);
  assign increment_used    = (wide != 0) ? 48'(increment) <<< 5 : 48'(increment);
  assign integral_sum      = integral + increment_used;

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
  assign code_sum  = (proportional_used <<< 8) + (integrating ? integral_next : integral)
                   + 48'({residue, 16'd0});

  // First-order sigma-delta on the code fraction, so that the mean code
  // follows the filter between codes (a code moves the DCO by 250 to 400 ppm).
  assign offset    = 16'(code_sum >>> 32);
  assign code_wide = $signed({9'd0, base}) + 17'(offset);

  always_comb begin
    if (code_wide < 0)          code = 8'd0;
    else if (code_wide > 255)   code = 8'd255;
    else                        code = 8'(code_wide);
  end

  // A band hand-over moves the integral by the band step, in the update
  // that moves the band. The integral then holds only the drift since the
  // last hand-over, and its limit never caps the drift that the loop follows.
  assign integral_moved = (integrating ? integral_next : integral) + (shift ? 48'(shift_codes) <<< 32 : 48'sd0);

  always_comb begin
    if (integral_moved > INTEGRAL_LIMIT)       integral_held = INTEGRAL_LIMIT;
    else if (integral_moved < -INTEGRAL_LIMIT) integral_held = -INTEGRAL_LIMIT;
    else                                       integral_held = integral_moved;
  end

  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      base     <= 8'd128;
      integral <= '0;
      residue  <= 16'h8000;
      pull_in  <= '0;
      wide     <= '0;
    end else if (preset) begin
      base     <= preset_fine;
      integral <= '0;
      residue  <= 16'h8000;
      pull_in  <= '0;
      wide     <= '0;
    end else if (update) begin
      if (shift)          wide <= WIDE_CYCLES;
      else if (wide != 0) wide <= wide - 5'd1;
      if (!integrating) pull_in <= pull_in + 5'd1;
      integral <= integral_held;
      residue  <= code_sum[31:16];
    end
  end

endmodule
