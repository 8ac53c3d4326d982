// ============================================================================
// tdc_decoder.sv      Edge positions from the raw TDC word
// ============================================================================

module tdc_decoder (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [39:0] q,
  input  logic [13:0] high_time,
  output logic [14:0] rise_delay,
  output logic        falling_newer,
  output logic        both_seen,
  output logic        derived,
  output logic [5:0]  edge_spacing
);

  localparam logic [7:0] HALF_STEP = 8'h80;

  // --------------------------------------------------------------------------
  // Polarity and bubbles
  // --------------------------------------------------------------------------

  logic [39:0] level;
  logic [39:0] clean;

  // Even taps carry inverted ckv
  assign level = q ^ 40'h55_5555_5555;

  // Three-tap majority, end taps kept
  assign clean = {level[39],
                  (level[38:1] & level[37:0]) | (level[38:1] & level[39:2])
                | (level[37:0] & level[39:2]),
                  level[0]};

  // --------------------------------------------------------------------------
  // Newest edges
  // --------------------------------------------------------------------------

  // Later taps hold older ckv, so the smallest tap index is the newest edge.
  logic       rise_found;
  logic       fall_found;
  logic [5:0] rise_tap;
  logic [5:0] fall_tap;

  always_comb begin
    rise_found = 1'b0;
    fall_found = 1'b0;
    rise_tap   = '0;
    fall_tap   = '0;
    for (int tap = 38; tap >= 0; tap--) begin
      if (clean[tap] && !clean[tap+1]) begin
        rise_found = 1'b1;
        rise_tap   = 6'(tap);
      end
      if (!clean[tap] && clean[tap+1]) begin
        fall_found = 1'b1;
        fall_tap   = 6'(tap);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Delays in steps (7.8)
  // --------------------------------------------------------------------------

  logic [14:0] rise_seen;
  logic [14:0] fall_seen;
  logic [14:0] held_rise;
  logic        held_falling_newer;

  assign rise_seen = {1'b0, rise_tap, HALF_STEP};
  assign fall_seen = {1'b0, fall_tap, HALF_STEP};

  // A rising edge older than the chain comes exactly one high time before
  // the visible falling edge.
  always_comb begin
    rise_delay    = held_rise;
    falling_newer = held_falling_newer;
    if (rise_found && fall_found) begin
      rise_delay    = rise_seen;
      falling_newer = fall_tap < rise_tap;
    end else if (rise_found) begin
      rise_delay    = rise_seen;
      falling_newer = 1'b0;
    end else if (fall_found) begin
      rise_delay    = fall_seen + {1'b0, high_time};
      falling_newer = 1'b1;
    end
  end

  assign both_seen    = rise_found && fall_found;
  assign derived      = fall_found && !rise_found;
  assign edge_spacing = falling_newer ? rise_tap - fall_tap : fall_tap - rise_tap;

  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      held_rise          <= '0;
      held_falling_newer <= 1'b0;
    end else begin
      held_rise          <= rise_delay;
      held_falling_newer <= falling_newer;
    end
  end

endmodule
