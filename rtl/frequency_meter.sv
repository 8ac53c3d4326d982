// ============================================================================
// frequency_meter.sv      DCO cycles a reference cycle, TDC refined
// ============================================================================

module frequency_meter (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        sample_valid,
  input  logic [4:0]  count,
  input  logic [1:0]  wrap,
  input  logic        falling_newer,
  input  logic [14:0] rise_delay,
  input  logic [19:0] inverse_period,
  input  logic [20:0] fcw,
  input  logic signed [20:0] phase_step,
  input  logic        start,
  input  logic        long_window,
  input  logic        phase_window,
  output logic [22:0] frequency,
  output logic        done
);

  // Increments dropped after a code change, while the DCO settles
  localparam logic [1:0] SETTLE_SAMPLES = 2'd2;

  // --------------------------------------------------------------------------
  // Phase advance between two samples (7.16 cycles)
  // --------------------------------------------------------------------------

  // The count and the wrap count give the rising edges between two ckr
  // samples exactly. The edge order and the rise delay add the fraction,
  // scaled by the present period, so that a period update inside a window
  // moves one increment only.
  logic [4:0]         previous_count;
  logic               previous_falling;
  logic [14:0]        previous_rise;
  logic               previous_valid;
  logic signed [8:0]  edges;
  logic signed [15:0] rise_step;
  logic signed [36:0] fraction_product;
  logic signed [24:0] increment;

  assign edges = $signed({4'd0, count}) - $signed({4'd0, previous_count})
               + $signed({2'd0, wrap, 5'd0})
               + $signed({8'd0, previous_falling}) - $signed({8'd0, falling_newer});
  assign rise_step        = $signed({1'b0, rise_delay}) - $signed({1'b0, previous_rise});
  assign fraction_product = rise_step * $signed({1'b0, inverse_period});
  assign increment        = $signed({edges, 16'd0}) + 25'(fraction_product >>> 14);

  // Near the target the phase detector's step gives the advance instead.
  // It repairs a count that the retimer decided one cycle apart from the
  // TDC's edge order, which near a ckv fall happens for about a tenth of
  // the DCO phase. Such a sample moves the count sum by a whole cycle at a
  // window's end, 1.6 MHz over 32 cycles, which is a tenth of the gain
  // estimate's frequency step.
  logic [20:0]        advance;
  logic signed [24:0] phase_increment;

  assign advance         = fcw - phase_step;
  assign phase_increment = $signed({4'd0, advance});

  // --------------------------------------------------------------------------
  // Window sum
  // --------------------------------------------------------------------------

  logic               busy;
  logic [1:0]         settle;
  logic [5:0]         remaining;
  logic               long_held;
  logic               phase_held;
  logic signed [28:0] sum;
  logic signed [28:0] sum_next;

  assign sum_next = sum + 29'(phase_held ? phase_increment : increment);

  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      previous_count   <= '0;
      previous_falling <= 1'b0;
      previous_rise    <= '0;
      previous_valid   <= 1'b0;
      busy             <= 1'b0;
      settle           <= '0;
      remaining        <= '0;
      long_held        <= 1'b0;
      phase_held       <= 1'b0;
      sum              <= '0;
      frequency        <= '0;
      done             <= 1'b0;
    end else begin
      done <= 1'b0;
      if (sample_valid) begin
        previous_count   <= count;
        previous_falling <= falling_newer;
        previous_rise    <= rise_delay;
        previous_valid   <= 1'b1;
      end

      if (start) begin
        busy       <= 1'b1;
        settle     <= SETTLE_SAMPLES;
        remaining  <= long_window ? 6'd32 : 6'd16;
        long_held  <= long_window;
        phase_held <= phase_window;
        sum        <= '0;
      end else if (busy && sample_valid && previous_valid) begin
        if (settle != 2'd0) begin
          settle <= settle - 2'd1;
        end else begin
          sum       <= sum_next;
          remaining <= remaining - 6'd1;
          if (remaining == 6'd1) begin
            busy      <= 1'b0;
            done      <= 1'b1;
            frequency <= long_held ? 23'(sum_next >>> 5) : 23'(sum_next >>> 4);
          end
        end
      end
    end
  end

endmodule
