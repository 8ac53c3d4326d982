// ============================================================================
// register_host.sv      Host side of the register port
// ============================================================================

`timescale 1ns / 1fs

module register_host (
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

  task automatic write(input logic [3:0] address, input logic [23:0] data);
    @(negedge reg_clk);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge reg_clk);
    reg_write = 1'b0;
  endtask

  task automatic load;
    @(negedge reg_clk);
    reg_load = ~reg_load;
  endtask

endmodule
