// ============================================================================
// register_host.sv      Host side of the register port
// ============================================================================

`timescale 1ns / 1fs

module register_host (
  input  logic        rst_n,
  output logic        reg_clk,
  output logic        reg_write,
  output logic [3:0]  reg_addr,
  output logic [23:0] reg_wdata,
  output logic        reg_load
);

  initial begin
    reg_clk   = 1'b0;
    reg_write = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_load  = 1'b0;
  end

  // 25 MHz, unrelated to the reference
  always #20.0 reg_clk = ~reg_clk;

  // The register port's reset synchroniser lets go two reg_clk edges after
  // rst_n rises, and a write before then is lost.
  int since_reset = 0;

  always @(posedge reg_clk or negedge rst_n)
    if (!rst_n)               since_reset <= 0;
    else if (since_reset < 3) since_reset <= since_reset + 1;

  task automatic write(input logic [3:0] address, input logic [23:0] data);
    wait (since_reset >= 3);
    @(negedge reg_clk);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge reg_clk);
    reg_write = 1'b0;
  endtask

  task automatic load;
    wait (since_reset >= 3);
    @(negedge reg_clk);
    reg_load = ~reg_load;
  endtask

endmodule
