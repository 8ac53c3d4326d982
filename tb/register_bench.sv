// ============================================================================
// register_bench.sv      FCW writes and resets at every reference phase
// ============================================================================

`timescale 1ns / 1fs

module register_bench;

  localparam real          PERIOD = 20.0;
  localparam int           PHASES = 40;
  // 15.33 and 16.67, inside the FCW range, with every bit different
  localparam logic [20:0]  FCW_A  = 21'h0F5555;
  localparam logic [20:0]  FCW_B  = 21'h10AAAA;

  logic        rst_n;
  logic        ckr = 1'b0;
  logic [39:0] q    = '0;
  logic [4:0]  cnt  = '0;
  logic [1:0]  wrap = '0;
  logic        reg_clk = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [23:0] reg_wdata = '0;
  logic        reg_load = 1'b0;
  logic [23:0] reg_rdata;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic        lock;
  logic        error;
  logic [16:0] phase_error;

  pll_logic #(.RELEASE_CYCLES(4)) dut (.*);
  check_log log ();

  // ckr stands for the retimed reference and reg_clk for a host on fref.
  // Each pass stretches one reg_clk half cycle by 1/40 of a period, so the
  // passes meet ckr at 40 phases.
  real stretch = 0.0;

  always #(PERIOD / 2.0) ckr = ~ckr;

  always begin
    #(PERIOD / 2.0 + stretch);
    stretch = 0.0;
    reg_clk = ~reg_clk;
  end

  // --------------------------------------------------------------------------
  // Watch of the active FCW
  // --------------------------------------------------------------------------

  int mixed = 0;

  always @(negedge ckr) begin
    #0.1;
    if (rst_n && dut.core_rst_n && dut.fcw !== FCW_A && dut.fcw !== FCW_B && dut.fcw !== 21'd1179648)
      mixed = mixed + 1;
  end

  task automatic write(input logic [3:0] address, input logic [23:0] data);
    @(negedge reg_clk);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge reg_clk);
    reg_write = 1'b0;
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  int  late_loads   = 0;
  int  reset_wrong  = 0;
  int  lost_writes  = 0;
  real release_at;

  // One load of the given words, then the active registers and the error
  // flag six ckr cycles later
  task automatic guarded_load(input logic [20:0] fcw_word, input logic mode, input logic override,
                              input logic [15:0] kdco_word, input bit accepted, input string label);
    logic [20:0] fcw_before      = dut.fcw;
    logic        mode_before     = dut.preset_mode;
    logic        override_before = dut.kdco_override;
    logic [15:0] kdco_before     = dut.kdco_register;
    bit          kept;
    bit          taken;
    write(4'd0, 24'(fcw_word));
    write(4'd1, 24'(mode));
    write(4'd6, 24'(kdco_word));
    write(4'd9, 24'(override));
    reg_load = ~reg_load;
    repeat (6) @(negedge ckr);
    #0.2;
    kept  = dut.fcw === fcw_before && dut.preset_mode === mode_before
         && dut.kdco_override === override_before && dut.kdco_register === kdco_before;
    taken = dut.fcw === fcw_word && dut.preset_mode === mode
         && dut.kdco_override === override && dut.kdco_register === kdco_word;
    if (accepted)
      log.check(taken && error === 1'b0,
        $sformatf("%s: load taken (FCW %0d, mode %0d, override %0d, kdco %0d) and error flag low (%b)",
                  label, dut.fcw, dut.preset_mode, dut.kdco_override, dut.kdco_register, error));
    else
      log.check(kept && error === 1'b1,
        $sformatf("%s: load refused (FCW %0d, mode %0d, override %0d, kdco %0d kept) and error flag set (%b)",
                  label, dut.fcw, dut.preset_mode, dut.kdco_override, dut.kdco_register, error));
  endtask

  initial begin
    for (int phase = 0; phase < PHASES; phase++) begin
      // Reset released at this phase of reg_clk
      stretch = PERIOD / PHASES;
      rst_n   = 1'b0;
      #100.0;
      @(posedge reg_clk);
      #(phase * PERIOD / PHASES);
      rst_n = 1'b1;
      #0.1;
      if (dut.registers.shadow_fcw !== 21'd1179648 || dut.registers.reg_rdata !== 24'd0)
        reset_wrong = reset_wrong + 1;

      // Two writes of FCW with every bit toggling, each loaded
      repeat (3) @(posedge reg_clk);
      write(4'd0, 24'(FCW_A));
      reg_load = ~reg_load;
      repeat (6) @(negedge ckr);
      #0.2;
      if (dut.fcw !== FCW_A) late_loads = late_loads + 1;
      write(4'd0, 24'(FCW_B));
      reg_load = ~reg_load;
      repeat (6) @(negedge ckr);
      #0.2;
      if (dut.fcw !== FCW_B) late_loads = late_loads + 1;

      // Read back through the read port
      @(negedge reg_clk);
      reg_addr = 4'd0;
      repeat (2) @(posedge reg_clk);
      #0.1;
      if (reg_rdata !== {3'd0, FCW_B}) lost_writes = lost_writes + 1;
    end

    log.check(mixed == 0,
      $sformatf("%0d phases: FCW never read as a mix of old and new bits (%0d mixed samples)", PHASES, mixed));
    log.check(late_loads == 0,
      $sformatf("%0d phases: every load active within 6 ckr cycles (%0d late)", PHASES, late_loads));
    log.check(reset_wrong == 0,
      $sformatf("%0d reset releases: shadows and read port at reset values (%0d wrong)", PHASES, reset_wrong));
    log.check(lost_writes == 0,
      $sformatf("%0d phases: FCW read back through reg_rdata (%0d wrong)", PHASES, lost_writes));

    // Guards at the ends of the FCW range and at the least kdco. Each load
    // in normal mode restarts the band search, which keeps the error flag
    // of a failed search out of these checks.
    stretch = 0.0;
    rst_n   = 1'b0;
    #100.0;
    rst_n = 1'b1;
    repeat (8) @(negedge ckr);
    guarded_load(21'd943717,  1'b0, 1'b0, 16'd5872, 1'b0, "FCW 14.4 less one LSB");
    guarded_load(21'd943718,  1'b0, 1'b0, 16'd5872, 1'b1, "FCW 14.4");
    guarded_load(21'd1258292, 1'b0, 1'b0, 16'd5872, 1'b0, "FCW 19.2 plus one LSB");
    guarded_load(21'd1258291, 1'b0, 1'b0, 16'd5872, 1'b1, "FCW 19.2");
    guarded_load(21'd1572864, 1'b0, 1'b0, 16'd5872, 1'b0, "FCW 24.0");
    guarded_load(21'd1179648, 1'b0, 1'b1, 16'd1048, 1'b0, "kdco override 1048");
    guarded_load(21'd1179648, 1'b0, 1'b1, 16'd0,    1'b0, "kdco override 0");
    guarded_load(21'd1179648, 1'b0, 1'b1, 16'd1049, 1'b1, "kdco override 1049");
    guarded_load(21'd1179648, 1'b0, 1'b0, 16'd0,    1'b1, "kdco prior 0 without override");
    guarded_load(21'd1179648, 1'b1, 1'b0, 16'd1048, 1'b0, "preset mode with kdco 1048");
    log.finish();
  end

endmodule
