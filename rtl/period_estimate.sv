// ============================================================================
// period_estimate.sv      Averaged DCO high and low times
// ============================================================================

module period_estimate #(
  parameter logic [13:0] RESET_HIGH = 14'd3160,
  parameter logic [13:0] RESET_LOW  = 14'd3160
) (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        sweeping,
  input  logic        preset,
  input  logic [13:0] preset_high,
  input  logic [13:0] preset_low,
  input  logic        both_seen,
  input  logic        falling_newer,
  input  logic [5:0]  edge_spacing,
  output logic [13:0] high_time,
  output logic [19:0] inverse_period,
  output logic        ready
);

  // --------------------------------------------------------------------------
  // Block averages of 64 samples
  // --------------------------------------------------------------------------

  // With the falling edge newer, the two edges bound a high time.
  logic        high_sample;
  logic        low_sample;
  logic [11:0] high_sum;
  logic [11:0] low_sum;
  logic [5:0]  high_count;
  logic [5:0]  low_count;
  logic [11:0] high_total;
  logic [11:0] low_total;
  logic [13:0] low_time;
  logic [13:0] high_next;
  logic [13:0] low_next;

  assign high_sample = sweeping && both_seen && falling_newer;
  assign low_sample  = sweeping && both_seen && !falling_newer;
  assign high_total  = high_sum + {6'd0, edge_spacing};
  assign low_total   = low_sum  + {6'd0, edge_spacing};

  always_comb begin
    high_next = high_time;
    low_next  = low_time;
    if (preset) begin
      high_next = preset_high;
      low_next  = preset_low;
    end else begin
      if (high_sample && high_count == 6'd63) high_next = {high_total, 2'b00};
      if (low_sample  && low_count  == 6'd63) low_next  = {low_total,  2'b00};
    end
  end

  // Partial sums are dropped while the phase stands still, so every
  // average comes from one sweep.
  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      high_sum   <= '0;
      low_sum    <= '0;
      high_count <= '0;
      low_count  <= '0;
      high_time  <= RESET_HIGH;
      low_time   <= RESET_LOW;
    end else begin
      high_time <= high_next;
      low_time  <= low_next;
      if (preset || !sweeping) begin
        high_sum   <= '0;
        low_sum    <= '0;
        high_count <= '0;
        low_count  <= '0;
      end else begin
        if (high_sample) begin
          high_sum   <= (high_count == 6'd63) ? 12'd0 : high_total;
          high_count <= high_count + 1'b1;
        end
        if (low_sample) begin
          low_sum   <= (low_count == 6'd63) ? 12'd0 : low_total;
          low_count <= low_count + 1'b1;
        end
      end
    end
  end

  // --------------------------------------------------------------------------
  // Reciprocal of the period
  // --------------------------------------------------------------------------

  // inverse_period is 2^30 / T_V with T_V in 7.8 steps. The divider takes
  // the new period on the same edge as the registers.
  logic        period_changed;
  logic [14:0] period_next;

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
    .quotient(inverse_period),
    .ready   (ready)
  );

endmodule
