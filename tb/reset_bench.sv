// ============================================================================
// reset_bench.sv      Unknown outputs through reset and release
// ============================================================================

`timescale 1ns / 1fs

module reset_bench;

  logic        rst_n;
  logic        ckr;
  logic [39:0] q;
  logic [4:0]  cnt;
  logic [1:0]  wrap;
  logic        reg_clk;
  logic        reg_write;
  logic [3:0]  reg_addr;
  logic [23:0] reg_wdata;
  logic        reg_load;
  logic [23:0] reg_rdata;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic        lock;
  logic        error;
  logic [16:0] phase_error;

  pll_logic dut (.*);
  register_host host (.*);
  check_log log ();

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  // ckr stays low for the first 100 ns, as it does before the bias is up.
  bit clock_on = 1'b0;
  int seed     = 11;

  initial ckr = 1'b0;
  always begin
    #10.0;
    if (clock_on) ckr = ~ckr;
  end

  // q and cnt are unknown until half way through the release count.
  bit inputs_known = 1'b0;

  always @(posedge ckr) begin
    if (inputs_known) begin
      q    <= #1.0 {$random(seed), $random(seed)};
      cnt  <= #1.0 5'($random(seed));
      wrap <= #1.0 2'($random(seed));
    end else begin
      q    <= 'x;
      cnt  <= 'x;
      wrap <= 'x;
    end
  end

  // --------------------------------------------------------------------------
  // Output watch, every nanosecond
  // --------------------------------------------------------------------------

  bit watching      = 1'b0;
  bit expect_reset  = 1'b0;
  int unknown_count = 0;
  int reset_wrong   = 0;
  int looks         = 0;

  always #1.0 begin
    if (watching) begin
      looks = looks + 1;
      if ((^{band, fine, lock, error, phase_error, reg_rdata}) === 1'bx) unknown_count = unknown_count + 1;
      if (expect_reset && (band !== 5'd16 || fine !== 8'd128 || lock !== 1'b0 || error !== 1'b0))
        reset_wrong = reset_wrong + 1;
    end
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    rst_n = 1'b0;
    q     = 'x;
    cnt   = 'x;
    wrap  = 'x;
    #0.5;
    watching     = 1'b1;
    expect_reset = 1'b1;
    #99.5;
    clock_on = 1'b1;

    // Release 64 cycles after rst_n rises, away from a reg_clk edge
    #110.0;
    rst_n = 1'b1;
    repeat (32) @(posedge ckr);
    inputs_known = 1'b1;
    repeat (31) @(posedge ckr);
    #1.0;
    log.check(dut.core_rst_n == 1'b0, "core still held in reset after 63 cycles of ckr");
    repeat (2) @(negedge ckr);
    #1.0;
    log.check(dut.core_rst_n == 1'b1, "core released after 64 cycles of ckr");
    expect_reset = 1'b0;

    // Run in preset mode, then reset in the middle of a cycle
    host.write(4'd3, 24'd140);
    host.write(4'd1, 24'd1);
    host.load();
    repeat (200) @(negedge ckr);
    #3.3;
    rst_n = 1'b0;
    #0.5;
    expect_reset = 1'b1;
    #200.0;
    rst_n = 1'b1;
    repeat (70) @(negedge ckr);
    #2.0;
    watching = 1'b0;

    log.check(reset_wrong == 0,
      $sformatf("band 16, fine 128, lock and error low through reset and release (%0d wrong of %0d looks)",
                reset_wrong, looks));
    $display("unknown_outputs = %0d", unknown_count);
    log.check(unknown_count == 0,
      $sformatf("no unknown output on %0d looks at 1 ns spacing", looks));
    log.finish();
  end

endmodule
