// ============================================================================
// reset_release.sv      Holds the core in reset after rst_n rises
// ============================================================================

module reset_release #(
  parameter int CYCLES = 64
) (
  input  logic ckr,
  input  logic rst_n,
  output logic core_rst_n
);

  localparam int LAST  = (CYCLES > 1) ? CYCLES - 1 : 0;
  localparam int WIDTH = (LAST > 0) ? $clog2(LAST + 1) : 1;

  logic [WIDTH-1:0] count;
  logic             done;
  logic             last;

  assign last = done || (count == WIDTH'(LAST));

  // Only bit 0 moves on the first edge after rst_n rises, so a recovery
  // violation there costs at most one cycle and never a wrong count.
  // core_rst_n has its own flop because it also serves as an asynchronous
  // reset.
  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      count      <= '0;
      done       <= 1'b0;
      core_rst_n <= 1'b0;
    end else begin
      if (!done) count <= count + 1'b1;
      done       <= last;
      core_rst_n <= last;
    end
  end

endmodule
