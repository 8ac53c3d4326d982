// ============================================================================
// gain_estimate.sv      DCO gain from two fine codes 64 apart
// ============================================================================

module gain_estimate (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        start,
  input  logic [7:0]  centre,
  input  logic        period_fresh,
  input  logic        meter_done,
  input  logic [22:0] meter_frequency,
  output logic        meter_start,
  output logic        measuring,
  output logic [7:0]  fine,
  output logic [15:0] kdco,
  output logic [22:0] centre_frequency,
  output logic        done
);

  localparam logic [7:0] SPAN              = 8'd32;
  localparam logic [7:0] PERIOD_WAIT_LIMIT = 8'd192;

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    PERIOD = 2'd1,
    LOWER  = 2'd2,
    UPPER  = 2'd3
  } state_t;

  state_t      state;
  logic [7:0]  waited;
  logic [22:0] lower_frequency;
  // The two least bits of the difference and the last of the sum are
  // below the resolution of kdco and the centre frequency.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [23:0] difference;
  logic [23:0] frequency_sum;
  /* verilator lint_on UNUSEDSIGNAL */

  // kdco is K_DCO / fR x 2^20, so 64 codes of difference in 7.16 give
  // kdco = difference / 4.
  assign difference    = {1'b0, meter_frequency} - {1'b0, lower_frequency};
  assign frequency_sum = {1'b0, meter_frequency} + {1'b0, lower_frequency};

  // The period is measured first, with the code set to 32 codes either side
  // of the prediction at random on every cycle. The reference edge then
  // walks over the DCO phase at random whatever the lattice of the FCW, and
  // the mean of the two periods is the period at the prediction.
  logic [6:0] pattern;

  assign measuring = (state == PERIOD);

  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      waited           <= '0;
      pattern          <= 7'h5a;
      lower_frequency  <= '0;
      fine             <= 8'd128;
      kdco             <= '0;
      centre_frequency <= '0;
      meter_start      <= 1'b0;
      done             <= 1'b0;
    end else begin
      meter_start <= 1'b0;
      done        <= 1'b0;
      if (!enable) begin
        state <= IDLE;
      end else if (start) begin
        state  <= PERIOD;
        waited <= '0;
        fine   <= centre - SPAN;
      end else begin
        case (state)
          PERIOD: begin
            waited  <= waited + 8'd1;
            pattern <= {pattern[5:0], pattern[6] ^ pattern[5]};
            fine    <= pattern[0] ? centre + SPAN : centre - SPAN;
            if (period_fresh || waited == PERIOD_WAIT_LIMIT) begin
              state       <= LOWER;
              fine        <= centre - SPAN;
              meter_start <= 1'b1;
            end
          end

          LOWER: if (meter_done) begin
            lower_frequency <= meter_frequency;
            state           <= UPPER;
            fine            <= centre + SPAN;
            meter_start     <= 1'b1;
          end

          UPPER: if (meter_done) begin
            state            <= IDLE;
            done             <= 1'b1;
            fine             <= centre;
            kdco             <= difference[23] ? 16'd0
                              : (difference[23:2] > 22'd65535) ? 16'hffff : difference[17:2];
            centre_frequency <= frequency_sum[23:1];
          end

          default: ;
        endcase
      end
    end
  end

endmodule
