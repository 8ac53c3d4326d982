// ============================================================================
// period_estimate.sv      DCO high and low times and their trim
// ============================================================================

module period_estimate #(
  parameter logic [13:0] RESET_HIGH = 14'd3160,
  parameter logic [13:0] RESET_LOW  = 14'd3160
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               measuring,
  input  logic               preset,
  input  logic [13:0]        preset_high,
  input  logic [13:0]        preset_low,
  input  logic               both_seen,
  input  logic               falling_newer,
  input  logic [5:0]         edge_spacing,
  input  logic               trim,
  input  logic signed [20:0] phase_step,
  input  logic signed [15:0] rise_step,
  input  logic               derived,
  input  logic signed [16:0] deviation,
  output logic [13:0]        rise_high,
  output logic [19:0]        inverse_period,
  output logic               ready,
  output logic               fresh
);

  // Trim gain: 2^-9 of phase step times rise step, in 20.8 units
  localparam int TRIM_SHIFT = 8;

  // Steps larger than a quarter cycle (count slips, FCW writes) are not used
  localparam logic signed [20:0] TRIM_LIMIT      = 21'sd16384;
  localparam logic signed [16:0] DEVIATION_LIMIT = 17'sd1024;

  // 2^30 / T_V stays between 8 and 64 steps
  localparam logic [27:0] INVERSE_HIGH = {20'd524287, 8'd0};
  localparam logic [27:0] INVERSE_LOW  = {20'd65536, 8'd0};

  // --------------------------------------------------------------------------
  // Block averages of 32 samples, taken while the phase sweeps
  // --------------------------------------------------------------------------

  // With the falling edge newer, the two edges bound a high time.
  logic        high_sample;
  logic        low_sample;
  logic [10:0] high_sum;
  logic [10:0] low_sum;
  logic [4:0]  high_count;
  logic [4:0]  low_count;
  logic [10:0] high_total;
  logic [10:0] low_total;
  logic [13:0] high_time;
  logic [13:0] low_time;
  logic [13:0] high_next;
  logic [13:0] low_next;
  logic        high_new;
  logic        low_new;

  assign high_sample = measuring && both_seen && falling_newer;
  assign low_sample  = measuring && both_seen && !falling_newer;
  assign high_total  = high_sum + {5'd0, edge_spacing};
  assign low_total   = low_sum  + {5'd0, edge_spacing};
  assign high_new    = high_sample && (high_count == 5'd31);
  assign low_new     = low_sample  && (low_count  == 5'd31);

  always_comb begin
    high_next = high_time;
    low_next  = low_time;
    if (preset) begin
      high_next = preset_high;
      low_next  = preset_low;
    end else begin
      if (high_new) high_next = {high_total, 3'b000};
      if (low_new)  low_next  = {low_total,  3'b000};
    end
  end

  // Partial sums are dropped whenever measuring stops, so every average
  // comes from one code setting.
  logic high_fresh;
  logic low_fresh;

  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      high_sum   <= '0;
      low_sum    <= '0;
      high_count <= '0;
      low_count  <= '0;
      high_time  <= RESET_HIGH;
      low_time   <= RESET_LOW;
      high_fresh <= 1'b0;
      low_fresh  <= 1'b0;
    end else begin
      high_time <= high_next;
      low_time  <= low_next;
      if (preset || !measuring) begin
        high_sum   <= '0;
        low_sum    <= '0;
        high_count <= '0;
        low_count  <= '0;
        high_fresh <= 1'b0;
        low_fresh  <= 1'b0;
      end else begin
        if (high_sample) begin
          high_sum   <= high_new ? 11'd0 : high_total;
          high_count <= high_count + 5'd1;
        end
        if (low_sample) begin
          low_sum   <= low_new ? 11'd0 : low_total;
          low_count <= low_count + 5'd1;
        end
        if (high_new) high_fresh <= 1'b1;
        if (low_new)  low_fresh  <= 1'b1;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Reciprocal of the period
  // --------------------------------------------------------------------------

  // The divider takes the new period on the same edge as the registers.
  logic        period_changed;
  logic [14:0] period_next;
  logic [19:0] quotient;
  logic        divider_ready;

  assign period_next    = {1'b0, high_next} + {1'b0, low_next};
  assign period_changed = (high_next != high_time) || (low_next != low_time);

  serial_reciprocal #(
    .DIVISOR_WIDTH  (15),
    .QUOTIENT_WIDTH (20),
    .START_LOG2     (10),
    .BITS_PER_CYCLE (4),           // five ckr cycles, so preset mode tracks soon after a load
    .MINIMUM_DIVISOR(2048)
  ) reciprocal (
    .ckr     (ckr),
    .rst_n   (rst_n),
    .restart (period_changed),
    .divisor (period_next),
    .quotient(quotient),
    .ready   (divider_ready)
  );

  // --------------------------------------------------------------------------
  // LMS trim of 1/T_V in tracking
  // --------------------------------------------------------------------------

  // With 1/T_V off by d, the phase error carries -d times the rise delay, so
  // its steps correlate with the rise delay's steps at every count wrap.
  // Stepping 1/T_V along that product drives d to zero at any lattice.
  logic               loaded;
  logic [27:0]        inverse_fine;
  logic signed [36:0] product;
  logic signed [29:0] inverse_sum;
  logic               usable;

  assign product     = phase_step * rise_step;
  assign inverse_sum = $signed({2'b00, inverse_fine}) + 30'(product >>> TRIM_SHIFT);
  assign usable      = (phase_step < TRIM_LIMIT) && (phase_step > -TRIM_LIMIT);

  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      loaded       <= 1'b0;
      inverse_fine <= '0;
    end else if (divider_ready && !loaded) begin
      loaded       <= 1'b1;
      inverse_fine <= {quotient, 8'h80};
    end else begin
      if (!divider_ready) loaded <= 1'b0;
      if (trim && usable && loaded) begin
        if (inverse_sum > $signed({2'b00, INVERSE_HIGH}))     inverse_fine <= INVERSE_HIGH;
        else if (inverse_sum < $signed({2'b00, INVERSE_LOW})) inverse_fine <= INVERSE_LOW;
        else                                                  inverse_fine <= 28'(inverse_sum);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Trim of the high time that places a rising edge past the chain
  // --------------------------------------------------------------------------

  // A rising edge past the chain is placed one high time before the visible
  // falling edge, so an error in T_H offsets the phase error of those samples
  // alone. Their mean phase error is driven to zero against the loop's. The
  // trimmed copy feeds the decoder only, and the divider keeps its own.
  logic signed [15:0] deviation_step;
  logic signed [15:0] high_sum_trim;

  assign deviation_step = 16'(deviation >>> 2);
  assign high_sum_trim  = $signed({2'b00, rise_high}) + deviation_step;

  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      rise_high <= RESET_HIGH;
    end else if (high_next != high_time) begin
      rise_high <= high_next;
    end else if (trim && derived && (deviation < DEVIATION_LIMIT) && (deviation > -DEVIATION_LIMIT)) begin
      if (high_sum_trim < 16'sd256)        rise_high <= 14'd256;
      else if (high_sum_trim > 16'sd16383) rise_high <= 14'd16383;
      else                                 rise_high <= 14'(high_sum_trim);
    end
  end

  assign inverse_period = inverse_fine[27:8];
  assign ready          = divider_ready && loaded;
  assign fresh          = high_fresh && low_fresh && ready;

endmodule
