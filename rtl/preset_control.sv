// ============================================================================
// preset_control.sv      Hold, settle and tracking states of preset mode
// ============================================================================

module preset_control (
  input  logic ckr,
  input  logic rst_n,
  input  logic load,
  input  logic preset,
  input  logic preset_mode,
  input  logic period_ready,
  input  logic filter_ready,
  output logic align,
  output logic update
);

  typedef enum logic [1:0] {
    HOLD   = 2'd0,
    SETTLE = 2'd1,
    TRACK  = 2'd2
  } state_t;

  state_t state;
  logic   leave;

  // Tracking starts once both reciprocals hold the new period and gain.
  assign leave  = load && !preset_mode;
  assign align  = (state == SETTLE) && period_ready && filter_ready && !preset && !leave;
  assign update = ((state == TRACK) || align) && !preset && !leave;

  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n)      state <= HOLD;
    else if (preset) state <= SETTLE;
    else if (leave)  state <= HOLD;
    else if (align)  state <= TRACK;
  end

endmodule
