// ============================================================================
// sequencer.sv      Start-up, tracking and band hand-over
// ============================================================================

module sequencer (
  input  logic        ckr,
  input  logic        rst_n,

  // Registers
  input  logic        load,
  input  logic        preset,
  input  logic        refused,
  input  logic        preset_mode,
  input  logic [4:0]  preset_band,
  input  logic [7:0]  preset_fine,
  input  logic [20:0] fcw,
  input  logic [15:0] kdco_register,
  input  logic        kdco_override,

  // Band search and gain estimate
  input  logic [4:0]  search_band,
  input  logic [22:0] search_frequency,
  input  logic [22:0] search_step,
  input  logic [23:0] search_pair_sum,
  input  logic        search_done,
  input  logic [7:0]  gain_fine,
  input  logic [15:0] gain_kdco,
  input  logic [22:0] gain_frequency,
  input  logic        gain_done,
  output logic        search_enable,
  output logic        search_start,
  output logic        gain_enable,
  output logic        gain_start,
  output logic [7:0]  gain_centre,

  // Loop
  input  logic        period_ready,
  input  logic        filter_ready,
  input  logic [23:0] inverse_gain,
  input  logic [7:0]  code,
  input  logic        sweeping,
  input  logic        locked,
  input  logic        lost,
  output logic [15:0] kdco,
  output logic        filter_start,
  output logic [7:0]  start_fine,
  output logic        align,
  output logic        update,
  output logic        trim,
  output logic        shift,
  output logic signed [9:0] shift_codes,
  output logic        lock_clear,
  output logic        lock_hold_off,

  // Codes and status
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic        error,
  output logic [2:0]  state_code
);

  // Fine codes
  localparam logic [7:0]         MIDDLE        = 8'd128;
  localparam logic signed [20:0] STEP_LOW      = 21'sd32;     // band stepped once outside 32 to 223
  localparam logic signed [20:0] STEP_HIGH     = 21'sd223;
  localparam logic signed [20:0] ERROR_LOW     = 21'sd16;     // error at band 0 or 31 outside 16 to 239
  localparam logic signed [20:0] ERROR_HIGH    = 21'sd239;
  localparam logic signed [20:0] CODE_HIGH     = 21'sd255;
  localparam logic [7:0]         HANDOVER_LOW  = 8'd16;
  localparam logic [7:0]         HANDOVER_HIGH = 8'd239;
  localparam logic [6:0]         RAIL_CYCLES   = 7'd64;

  // Half of 0.05 MHz a code, the least DCO gain
  localparam logic [15:0] KDCO_MINIMUM = 16'd512;

  // Filter reciprocal restarts a cycle after kdco moves
  localparam logic [2:0] GAIN_SETTLE = 3'd3;

  typedef enum logic [2:0] {
    START   = 3'd0,
    SEARCH  = 3'd1,
    GAIN    = 3'd2,
    PREDICT = 3'd3,
    SETTLE  = 3'd4,
    TRACK   = 3'd5,
    FAILED  = 3'd6
  } state_t;

  state_t state;
  assign  state_code    = state;
  assign  search_enable = (state == SEARCH);
  assign  gain_enable   = (state == GAIN);

  // --------------------------------------------------------------------------
  // Gain in use
  // --------------------------------------------------------------------------

  // Preset mode and the override take kdco from the register. Otherwise the
  // register is the prior until the gain estimate ends.
  logic [15:0] kdco_estimate;

  assign kdco = (preset_mode || kdco_override) ? kdco_register : kdco_estimate;

  // --------------------------------------------------------------------------
  // Codes from frequencies, through 2^32 / kdco
  // --------------------------------------------------------------------------

  // codes = (FCW difference in 7.16) x inverse_gain / 2^28. One product
  // serves three conversions at different times: the centre code when the
  // search ends, then in PREDICT the band step and the lock code on two
  // successive cycles.
  logic signed [24:0] offset_from_band;
  logic signed [24:0] offset_from_centre;
  logic signed [24:0] conversion_input;
  logic signed [49:0] conversion_product;
  logic signed [20:0] converted;
  logic signed [20:0] centre_codes;
  logic signed [20:0] predicted;
  logic signed [20:0] step_wide;
  logic               step_taken;
  logic signed [9:0]  step_codes;
  logic [7:0]         centre_clamped;
  logic [7:0]         predicted_clamped;
  logic signed [20:0] centre_below;
  logic signed [20:0] centre_above;
  logic [7:0]         below_clamped;
  logic [7:0]         above_clamped;

  assign offset_from_band   = $signed({4'd0, fcw}) - $signed({2'd0, search_frequency});
  assign offset_from_centre = $signed({4'd0, fcw}) - $signed({2'd0, gain_frequency});

  always_comb begin
    if (state != PREDICT) conversion_input = offset_from_band;
    else if (!step_taken) conversion_input = $signed({2'd0, search_step});
    else                  conversion_input = offset_from_centre;
  end

  assign conversion_product = conversion_input * $signed({1'b0, inverse_gain});
  assign converted          = 21'(conversion_product >>> 28);
  assign centre_codes       = 21'sd128 + converted;
  assign predicted          = $signed({13'd0, gain_centre}) + converted;

  // The fine bank and the band bank are capacitors, so a band step is a fixed
  // number of fine codes when both are counted in capacitance. The gain was
  // measured at the lock frequency f and the step between f_low and f_high,
  // so the step in codes is scaled by f^2 / (f_low f_high), taken as
  // 1 + (2 f - f_low - f_high) / f with f near 18. Without it the hand-over
  // landed 13 codes off at the slow corner, where the next band's gain is
  // 13 % higher.
  localparam logic signed [17:0] ONE_EIGHTEENTH = 18'sd3641;    // 2^16 / 18

  logic signed [25:0] pair_offset;
  logic signed [43:0] scale_product;
  logic signed [28:0] step_product;
  logic signed [20:0] step_scaled;

  assign pair_offset   = $signed({4'd0, fcw, 1'b0}) - $signed({2'd0, search_pair_sum});
  assign scale_product = pair_offset * ONE_EIGHTEENTH;
  assign step_product  = $signed({1'b0, step_codes}) * (29'sd65536 + 29'(scale_product >>> 16));
  assign step_scaled   = 21'(step_product >>> 16);

  always_comb begin
    if (centre_codes < STEP_LOW)       centre_clamped = 8'(STEP_LOW);
    else if (centre_codes > STEP_HIGH) centre_clamped = 8'(STEP_HIGH);
    else                               centre_clamped = 8'(centre_codes);
    if (predicted < 21'sd0)            predicted_clamped = 8'd0;
    else if (predicted > CODE_HIGH)    predicted_clamped = 8'd255;
    else                               predicted_clamped = 8'(predicted);
  end

  // Gain estimate centres after a band step, one band down or up
  assign centre_below = predicted + step_wide;
  assign centre_above = predicted - step_wide;
  assign step_wide    = 21'(step_codes);

  always_comb begin
    if (centre_below > STEP_HIGH)      below_clamped = 8'(STEP_HIGH);
    else if (centre_below < STEP_LOW)  below_clamped = 8'(STEP_LOW);
    else                               below_clamped = 8'(centre_below);
    if (centre_above > STEP_HIGH)      above_clamped = 8'(STEP_HIGH);
    else if (centre_above < STEP_LOW)  above_clamped = 8'(STEP_LOW);
    else                               above_clamped = 8'(centre_above);
  end

  // --------------------------------------------------------------------------
  // Host loads
  // --------------------------------------------------------------------------

  // A normal-mode FCW write stays in tracking when it moves the target by at
  // most a quarter of the fine range (64 codes, 4 x kdco in 5.16).
  logic [20:0] previous_fcw;
  logic        previous_mode;
  logic [6:0]  rail_cycles;
  logic [21:0] fcw_change;
  logic        small_write;
  logic        calibrate;
  logic        stay;

  assign fcw_change  = (fcw >= previous_fcw) ? {1'b0, fcw - previous_fcw} : {1'b0, previous_fcw - fcw};
  assign small_write = fcw_change <= {4'd0, kdco, 2'b00};

  assign stay      = load && !preset && (preset_mode || (state == TRACK && !previous_mode && small_write));
  assign calibrate = (state == START && !preset_mode)
                  || (load && !preset && !stay)
                  || (state == TRACK && !preset_mode && lost)
                  || (state == TRACK && !preset_mode && rail_cycles == RAIL_CYCLES);

  // --------------------------------------------------------------------------
  // Tracking
  // --------------------------------------------------------------------------

  logic [1:0] tracked;
  logic       at_rail;
  logic       step_up;
  logic       step_down;
  logic signed [9:0] shifted_wide;
  logic [7:0] shifted;

  assign at_rail = (code == 8'd0) || (code == 8'd255);
  assign align  = (state == SETTLE) && period_ready && filter_ready && !preset && !load;
  assign update = ((state == TRACK) || align) && !preset && !calibrate;
  assign trim   = update && (state == TRACK) && sweeping && (tracked == 2'd2);

  // The band moves by one before the fine code reaches a rail, and the fine
  // code moves back by the band step measured in the band search, on the
  // same update.
  assign step_up     = update && !preset_mode && (state == TRACK) && (code > HANDOVER_HIGH) && (band != 5'd31);
  assign step_down   = update && !preset_mode && (state == TRACK) && (code < HANDOVER_LOW) && (band != 5'd0);
  assign shift       = step_up || step_down;
  assign shift_codes = step_up ? -step_codes : step_codes;

  assign shifted_wide = $signed({2'b00, code}) + shift_codes;

  always_comb begin
    if (shifted_wide < 10'sd0)        shifted = 8'd0;
    else if (shifted_wide > 10'sd255) shifted = 8'd255;
    else                              shifted = 8'(shifted_wide);
  end

  assign lock_clear    = calibrate || preset || align || (load && stay) || state != TRACK;
  assign lock_hold_off = load && stay;

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------

  logic [2:0] settle_count;
  logic       stepped;

  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      state         <= START;
      kdco_estimate <= 16'd0;
      previous_fcw  <= '0;
      previous_mode <= 1'b0;
      search_start  <= 1'b0;
      gain_start    <= 1'b0;
      gain_centre   <= MIDDLE;
      filter_start  <= 1'b0;
      start_fine    <= MIDDLE;
      step_codes    <= '0;
      settle_count  <= '0;
      step_taken    <= 1'b0;
      stepped       <= 1'b0;
      rail_cycles   <= '0;
      tracked       <= '0;
      band          <= 5'd16;
      fine          <= MIDDLE;
      error         <= 1'b0;
    end else begin
      previous_fcw  <= fcw;
      previous_mode <= preset_mode;
      search_start  <= 1'b0;
      gain_start    <= 1'b0;
      filter_start  <= 1'b0;

      if (preset) begin
        state        <= SETTLE;
        band         <= preset_band;
        fine         <= preset_fine;
        error        <= 1'b0;
        filter_start <= 1'b1;
        start_fine   <= preset_fine;
      end else if (calibrate) begin
        state         <= SEARCH;
        search_start  <= 1'b1;
        kdco_estimate <= kdco_register;
        stepped       <= 1'b0;
        error         <= 1'b0;
        fine          <= MIDDLE;
      end else begin
        case (state)
          SEARCH: begin
            band <= search_band;
            if (search_done) begin
              state       <= GAIN;
              band        <= search_band;
              gain_centre <= centre_clamped;
              gain_start  <= 1'b1;
            end
          end

          GAIN: begin
            fine <= gain_fine;
            if (gain_done) begin
              state         <= PREDICT;
              kdco_estimate <= gain_kdco;
              settle_count  <= '0;
              step_taken    <= 1'b0;
              fine          <= gain_centre;
            end
          end

          // Band step, then lock code, from the new gain once the filter's
          // reciprocal holds it. step_codes holds the unscaled step for a
          // cycle, and its scaled value from then on.
          PREDICT: begin
            if (settle_count != GAIN_SETTLE) begin
              settle_count <= settle_count + 3'd1;
            end else if (filter_ready && !step_taken) begin
              step_taken <= 1'b1;
              step_codes <= (converted < 21'sd0) ? 10'sd0 : (converted > CODE_HIGH) ? 10'sd255 : 10'(converted);
            end else if (filter_ready) begin
              step_taken <= 1'b0;
              step_codes <= (step_scaled < 21'sd0) ? 10'sd0 : (step_scaled > CODE_HIGH) ? 10'sd255 : 10'(step_scaled);
              if (kdco_estimate < KDCO_MINIMUM
                  || ((band == 5'd0 || band == 5'd31) && (predicted < ERROR_LOW || predicted > ERROR_HIGH))) begin
                state <= FAILED;
                error <= 1'b1;
              end else if (!stepped && predicted < STEP_LOW && band != 5'd0) begin
                state       <= GAIN;
                stepped     <= 1'b1;
                band        <= band - 5'd1;
                gain_centre <= below_clamped;
                gain_start  <= 1'b1;
              end else if (!stepped && predicted > STEP_HIGH && band != 5'd31) begin
                state       <= GAIN;
                stepped     <= 1'b1;
                band        <= band + 5'd1;
                gain_centre <= above_clamped;
                gain_start  <= 1'b1;
              end else begin
                state        <= SETTLE;
                fine         <= predicted_clamped;
                filter_start <= 1'b1;
                start_fine   <= predicted_clamped;
              end
            end
          end

          SETTLE: if (align) begin
            state       <= TRACK;
            fine        <= code;
            rail_cycles <= '0;
            tracked     <= '0;
          end

          TRACK: if (update) begin
            if (tracked != 2'd2) tracked <= tracked + 2'd1;
            if (shift) begin
              band <= step_up ? band + 5'd1 : band - 5'd1;
              fine <= shifted;
            end else begin
              fine <= code;
            end
            // A target out of the preset band's reach wraps the phase error
            // through 32 cycles and swings the code from rail to rail, so
            // in preset mode the count is kept until lock is asserted.
            if (preset_mode ? locked : !at_rail)       rail_cycles <= '0;
            else if (at_rail && rail_cycles != RAIL_CYCLES) rail_cycles <= rail_cycles + 7'd1;
            if (preset_mode && rail_cycles == RAIL_CYCLES)  error       <= 1'b1;
          end

          default: ;
        endcase
      end

      // A refused load leaves the state as it is and only raises the flag.
      // An accepted load clears it, and a preset-mode rail sets it again.
      if (refused)                   error <= 1'b1;
      else if (load && stay)         error <= 1'b0;
    end
  end

endmodule
