// ============================================================================
// phase_detector.sv      Reference accumulator and phase error
// ============================================================================

module phase_detector (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        sample_valid,
  input  logic [20:0] fcw,
  input  logic [4:0]  count,
  input  logic [14:0] rise_delay,
  input  logic        falling_newer,
  input  logic [19:0] inverse_period,
  input  logic        align,
  input  logic [12:0] phase_offset,
  input  logic [12:0] preset_phase,
  input  logic        sweeping,
  output logic [16:0] phase,
  output logic [16:0] deviation,
  output logic [16:0] error,
  output logic signed [20:0] phase_step
);

  // Phases are 5.16 cycles modulo 32 inside, 5.12 at the ports.
  localparam logic [20:0] ONE_CYCLE        = 21'h10000;
  localparam logic [20:0] HALF_CYCLE       = 21'h08000;
  localparam logic [20:0] ONE_AND_A_HALF   = 21'h18000;

  logic [20:0] reference_phase;
  logic [20:0] previous_phase;
  logic        previous_valid;

  // --------------------------------------------------------------------------
  // Variable phase at the reference edge
  // --------------------------------------------------------------------------

  // ckr samples the counter on the third ckv fall after fref, which leaves
  // two rising edges after fref when ckv was high at fref and three when low.
  logic [4:0]  edges_before;
  logic [20:0] variable_phase;

  assign edges_before     = count - (falling_newer ? 5'd3 : 5'd2);
  assign variable_phase   = {edges_before, 16'd0}
                          + 21'(({20'd0, rise_delay} * {15'd0, inverse_period}) >> 14);

  // --------------------------------------------------------------------------
  // Count repair
  // --------------------------------------------------------------------------

  // A reference edge near the retimer's decision point can move the count
  // by one. The candidate nearest the previous phase error is kept. A step
  // of 1.5 cycles or more is taken as it stands, and so is the first real
  // sample after reset, because repairing those would leave a lasting offset of
  // one cycle.
  logic [20:0] raw_phase;
  logic [20:0] step;
  logic [20:0] repaired_phase;

  assign raw_phase = reference_phase - variable_phase;
  assign step      = raw_phase - previous_phase;

  always_comb begin
    repaired_phase = raw_phase;
    if (previous_valid) begin
      if ($signed(step) > $signed(HALF_CYCLE) && $signed(step) < $signed(ONE_AND_A_HALF))
        repaired_phase = raw_phase - ONE_CYCLE;
      else if ($signed(step) < -$signed(HALF_CYCLE) && $signed(step) > -$signed(ONE_AND_A_HALF))
        repaired_phase = raw_phase + ONE_CYCLE;
    end
  end

  // --------------------------------------------------------------------------
  // Alignment and outputs
  // --------------------------------------------------------------------------

  // Alignment moves R_R by whole cycles only, so that its fraction keeps the
  // reference edge a quarter cycle from the DCO's rising edge at integer FCW.
  // The phase then starts within half a cycle of the target.
  logic [13:0] target_short;
  logic [20:0] target;
  logic [20:0] whole_cycles;
  logic [20:0] aligned_phase;
  logic [20:0] chosen_phase;

  assign target_short  = {phase_offset[12], phase_offset} + {preset_phase[12], preset_phase};
  assign target        = {{3{target_short[13]}}, target_short, 4'd0};
  assign whole_cycles  = (target - raw_phase + HALF_CYCLE) & 21'h1F0000;
  assign aligned_phase = raw_phase + whole_cycles;
  assign chosen_phase  = align ? aligned_phase : repaired_phase;
  assign phase         = 17'((chosen_phase + 21'd8) >> 4);
  assign phase_step    = $signed(chosen_phase - previous_phase);

  // --------------------------------------------------------------------------
  // Error at a still FCW fraction
  // --------------------------------------------------------------------------

  // When the reference edge meets the DCO at the same phase every cycle, the
  // TDC reading stands still and phase_offset lies anywhere between two
  // readings. Each of those two readings is given as 1/16 of a TDC step of
  // its own sign, so the loop holds the phase on the edge between them. A
  // kick of half a step set up a limit cycle of 5 to 7 MHz, and the kick of
  // 1/16 step, a tenth of a fine code, reaches the DCO through the filter's
  // sigma-delta code. Readings further out keep their value.
  logic [16:0] offset_error;
  logic [16:0] kick;
  logic [16:0] near_limit;
  logic        negative;
  logic        near;

  assign offset_error = phase - {{4{phase_offset[12]}}, phase_offset};
  assign deviation    = offset_error;
  assign kick         = 17'(inverse_period >> 14);
  assign near_limit   = 17'(inverse_period >> 10) + 17'd2;     // one step, plus rounding of the readings
  assign negative     = offset_error[16];
  assign near         = negative ? ($signed(offset_error) >= -$signed(near_limit))
                                 : ($signed(offset_error) <= $signed(near_limit));

  always_comb begin
    if (sweeping || align || !near) error = offset_error;
    else if (negative)              error = -kick;
    else                            error = kick;
  end

  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      reference_phase <= '0;
      previous_phase  <= '0;
      previous_valid  <= 1'b0;
    end else begin
      reference_phase <= reference_phase + (align ? whole_cycles : 21'd0) + fcw;
      previous_phase  <= chosen_phase;
      previous_valid  <= sample_valid;
    end
  end

endmodule
