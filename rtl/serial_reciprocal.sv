// ============================================================================
// serial_reciprocal.sv      Restoring divider for 2^N / divisor
// ============================================================================

module serial_reciprocal #(
  parameter int DIVISOR_WIDTH   = 15,
  parameter int QUOTIENT_WIDTH  = 20,
  parameter int START_LOG2      = 10,
  parameter int BITS_PER_CYCLE  = 2,
  parameter int MINIMUM_DIVISOR = 2048
) (
  input  logic                      ckr,
  input  logic                      rst_n,
  input  logic                      restart,
  input  logic [DIVISOR_WIDTH-1:0]  divisor,
  output logic [QUOTIENT_WIDTH-1:0] quotient,
  output logic                      ready
);

  // The numerator is 2^(QUOTIENT_WIDTH + START_LOG2). START_LOG2 must keep
  // 2^START_LOG2 below MINIMUM_DIVISOR so that the quotient fits, and
  // QUOTIENT_WIDTH must be a multiple of BITS_PER_CYCLE.
  localparam int STEPS       = QUOTIENT_WIDTH / BITS_PER_CYCLE;
  localparam int STEP_WIDTH  = $clog2(STEPS + 1);
  localparam int REMAINDER_WIDTH = DIVISOR_WIDTH + 1;

  logic                       pending;
  logic                       busy;
  logic [STEP_WIDTH-1:0]      steps_left;
  logic [DIVISOR_WIDTH-1:0]   held_divisor;
  logic [REMAINDER_WIDTH-1:0] remainder;
  logic [QUOTIENT_WIDTH-1:0]  partial;

  logic [DIVISOR_WIDTH-1:0]   clamped;
  logic [REMAINDER_WIDTH-1:0] remainder_next;
  logic [QUOTIENT_WIDTH-1:0]  partial_next;

  assign clamped = (divisor < DIVISOR_WIDTH'(MINIMUM_DIVISOR))
                 ? DIVISOR_WIDTH'(MINIMUM_DIVISOR) : divisor;

  // Quotient bits of one cycle
  always_comb begin
    logic [REMAINDER_WIDTH:0] doubled;
    remainder_next = remainder;
    partial_next   = partial;
    for (int bit_index = 0; bit_index < BITS_PER_CYCLE; bit_index++) begin
      doubled = {remainder_next, 1'b0};
      partial_next = partial_next << 1;
      if (doubled >= {2'b00, held_divisor}) begin
        doubled      = doubled - {2'b00, held_divisor};
        partial_next = partial_next | QUOTIENT_WIDTH'(1);
      end
      remainder_next = REMAINDER_WIDTH'(doubled);
    end
  end

  // The first division starts right after reset, so ready stays low
  // until a quotient exists.
  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      pending      <= 1'b1;
      busy         <= 1'b0;
      steps_left   <= '0;
      held_divisor <= DIVISOR_WIDTH'(MINIMUM_DIVISOR);
      remainder    <= '0;
      partial      <= '0;
      quotient     <= '0;
    end else if (restart || pending) begin
      pending      <= 1'b0;
      busy         <= 1'b1;
      steps_left   <= STEP_WIDTH'(STEPS);
      held_divisor <= clamped;
      remainder    <= REMAINDER_WIDTH'(1) << START_LOG2;
      partial      <= '0;
    end else if (busy) begin
      remainder  <= remainder_next;
      partial    <= partial_next;
      steps_left <= steps_left - 1'b1;
      if (steps_left == STEP_WIDTH'(1)) begin
        busy     <= 1'b0;
        quotient <= partial_next;
      end
    end
  end

  assign ready = !busy && !pending;

endmodule
