// ============================================================================
// band_search.sv      Binary band search and neighbour check
// ============================================================================

module band_search (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        start,
  input  logic [20:0] fcw,
  input  logic        meter_done,
  input  logic [22:0] meter_frequency,
  output logic        meter_start,
  output logic        meter_long,
  output logic [4:0]  band,
  output logic [22:0] band_frequency,
  output logic [22:0] band_step,
  output logic [23:0] pair_sum,
  output logic        done
);

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    BINARY = 2'd1,
    LOWER  = 2'd2,
    UPPER  = 2'd3
  } state_t;

  state_t      state;
  logic [4:0]  result;
  logic [2:0]  bit_index;
  logic [4:0]  lower;
  logic [22:0] lower_frequency;
  logic [22:0] target;
  logic        below;
  logic [4:0]  trial_result;
  logic [4:0]  lower_next;
  logic [23:0] lower_distance;
  logic [23:0] upper_distance;

  assign target       = {2'b00, fcw};
  assign below        = meter_frequency <= target;
  assign trial_result = below ? band : result;
  assign lower_next   = (trial_result == 5'd31) ? 5'd30 : trial_result;

  // Distances from the target, either side
  assign lower_distance = (target >= lower_frequency) ? {1'b0, target - lower_frequency}
                                                      : {1'b0, lower_frequency - target};
  assign upper_distance = (meter_frequency >= target) ? {1'b0, meter_frequency - target}
                                                      : {1'b0, target - meter_frequency};

  // The refined frequencies use the period of the last calibration, or the
  // reset period. An error of d in it moves a 32-cycle frequency by at most
  // d / 32 cycle, which leaves the choice of band and the band step usable.
  assign meter_long = (state == LOWER) || (state == UPPER);

  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      result          <= '0;
      bit_index       <= '0;
      lower           <= '0;
      lower_frequency <= '0;
      band            <= 5'd16;
      band_frequency  <= '0;
      band_step       <= '0;
      pair_sum        <= '0;
      meter_start     <= 1'b0;
      done            <= 1'b0;
    end else begin
      meter_start <= 1'b0;
      done        <= 1'b0;
      if (!enable) begin
        state <= IDLE;
      end else if (start) begin
        state       <= BINARY;
        result      <= '0;
        bit_index   <= 3'd4;
        band        <= 5'd16;
        meter_start <= 1'b1;
      end else begin
        case (state)
          // Counts over 16 cycles at fine code 128, one band bit a step
          BINARY: if (meter_done) begin
            result <= trial_result;
            if (bit_index == 3'd0) begin
              state       <= LOWER;
              lower       <= lower_next;
              band        <= lower_next;
              meter_start <= 1'b1;
            end else begin
              bit_index   <= bit_index - 3'd1;
              band        <= trial_result | (5'd1 << (bit_index - 3'd1));
              meter_start <= 1'b1;
            end
          end

          LOWER: if (meter_done) begin
            lower_frequency <= meter_frequency;
            state           <= UPPER;
            band            <= lower + 5'd1;
            meter_start     <= 1'b1;
          end

          // The nearer of the two bands is kept
          UPPER: if (meter_done) begin
            state     <= IDLE;
            done      <= 1'b1;
            band_step <= meter_frequency - lower_frequency;
            pair_sum  <= {1'b0, meter_frequency} + {1'b0, lower_frequency};
            if (lower_distance <= upper_distance) begin
              band           <= lower;
              band_frequency <= lower_frequency;
            end else begin
              band_frequency <= meter_frequency;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
