// ============================================================================
// pll_cosim.sv      Loop logic and register host for d_cosim
// ============================================================================

// The host is bench logic, not product logic. It reads fourteen 24-bit
// words from host.mem in the run folder at time 0, in this order:
//
//   word  0      ckr cycle after rst_n rises at which the writes start
//   word  1      ckr cycle of the FCW step
//   words 2-10   values of registers 0 to 8 (fcw, mode, preset_band,
//                preset_fine, preset_high, preset_low, kdco, phase_offset,
//                preset_phase), written at consecutive cycles in that order
//   word  11     fcw after the step
//   word  12     if not zero, the step comes this many ckr cycles after lock
//                rises, and word 1 is ignored
//   word  13     if not zero, the logic is clocked by host_clk from the reset
//                until its preset is loaded and its period and gains are
//                divided (pre-roll), and by ckr from the rise of ckr cycle
//                word 13 on
//
// The pre-roll lets a preset run start tracking at its first usable
// reference edges, where the serial dividers would otherwise hold the
// sequencer in its settle state for about eight reference cycles. The clock
// hands over from host_clk to ckr with no extra edge: the core clock is
// parked high one cycle before the logic is ready, and follows ckr from a
// rise of ckr. Its first falling edge then captures a real sample as the
// filter gains become current, and the next one aligns on that sample, so
// that alignment never uses a sample taken during the pre-roll. The DCO
// stays at its preset codes until then, which leaves the bench a few cycles
// to read its free-running frequency.
//
// The host writes on host_clk, the PLL's own output clock, so that the nine
// preset writes take about 10 ns rather than nine reference cycles, which
// shortens every run that starts in preset. reg_load is toggled two host
// cycles after the last register write and again two after the step write.
// The start and step cycles are counted on ckr and reach host_clk through
// two flops.
//
// The Verilated model starts every flop at zero and sees no falling edge of
// rst_n at time 0, so the decks pulse rst_n low after the operating point.
// The host still writes all nine registers before the first load, so that
// a run never leans on the reset values.

module pll_cosim #(parameter int RELEASE = 64) (
  input  logic [49:0] inputs,
  output logic [63:0] outputs
);

  // --------------------------------------------------------------------------
  // Port vectors
  // --------------------------------------------------------------------------

  // d_cosim takes the ports in the order of the Verilated header, which is
  // not the source order, so the pins travel as one vector each way.
  logic        host_clk, rst_n, ckr;
  logic [1:0]  wrap;
  logic [4:0]  cnt;
  logic [39:0] q;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic        lock, error;
  logic [16:0] phase_error;
  logic [23:0] reg_rdata;

  logic [4:0]  logic_band;
  logic [7:0]  logic_fine;

  assign {host_clk, rst_n, ckr, wrap, cnt, q} = inputs;
  // The integral path, the period estimate and the sequencer state are read
  // for the benches' own figures.
  assign outputs = {integral_code, band, fine, lock, error, phase_error, logic_core.inverse_period,
                    logic_core.state_code};

  // Integral path in half fine codes
  logic signed [47:0] integral_half;
  logic        [8:0]  integral_code;

  assign integral_half = (48'(logic_core.filter.base) <<< 1) + (logic_core.filter.integral >>> 31);

  always_comb begin
    if (integral_half < 0)        integral_code = '0;
    else if (integral_half > 511) integral_code = 9'd511;
    else                          integral_code = 9'(integral_half);
  end

  // --------------------------------------------------------------------------
  // Preset hold
  // --------------------------------------------------------------------------

  // In a preset run the DCO is held at the preset codes from the start until
  // the logic settles on them, so that its free-running frequency there can
  // be read before tracking.
  localparam logic [2:0] SETTLE = 3'd4;
  localparam logic [2:0] TRACK  = 3'd5;

  logic held;

  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n)
      held <= host[3][0];
    else if (logic_core.state_code == SETTLE || logic_core.state_code == TRACK)
      held <= 1'b0;
  end

  assign band = held ? host[4][4:0] : logic_band;
  assign fine = held ? host[5][7:0] : logic_fine;

  // --------------------------------------------------------------------------
  // Register host
  // --------------------------------------------------------------------------

  localparam int WORDS = 14;

  logic [23:0] host [WORDS];
  logic [15:0] cycle;
  logic        reg_write, reg_load;
  logic [3:0]  reg_addr;
  logic [23:0] reg_wdata;
  logic [15:0] start_cycle, step_cycle, lock_delay;

  initial $readmemh("host.mem", host);

  assign start_cycle = host[0][15:0];
  assign step_cycle  = host[1][15:0];
  assign lock_delay  = host[12][15:0];

  // Cycle count on ckr
  logic        start_due, step_due, locked;
  logic [15:0] since_lock;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      cycle      <= '0;
      start_due  <= 1'b0;
      step_due   <= 1'b0;
      locked     <= 1'b0;
      since_lock <= '0;
    end else begin
      if (cycle != 16'hffff)
        cycle <= cycle + 16'd1;
      if (lock)
        locked <= 1'b1;
      if (locked && since_lock != 16'hffff)
        since_lock <= since_lock + 16'd1;
      start_due <= cycle >= start_cycle;
      step_due  <= (lock_delay == '0) ? cycle >= step_cycle : locked && since_lock >= lock_delay;
    end
  end

  // --------------------------------------------------------------------------
  // Pre-roll clock
  // --------------------------------------------------------------------------

  logic preroll, parked, core_clk, ready_next;

  // The filter's gains follow its divider by one cycle, and the period's
  // divider has the fewer steps.
  assign ready_next = logic_core.state_code == SETTLE && logic_core.period_ready
                   && logic_core.filter.divider_ready && !logic_core.filter.gains_current
                   && !logic_core.preset && !logic_core.load;

  // preroll falls on a host_clk rise, where the core clock is high
  always_ff @(posedge host_clk or negedge rst_n) begin
    if (!rst_n) begin
      preroll <= host[13] != 24'd0;
    end else if (preroll) begin
      if (logic_core.state_code == SETTLE && logic_core.period_ready && logic_core.filter_ready)
        $fatal(1, "pll_cosim: the logic became ready during the pre-roll, so it would align on a pre-roll sample");
      if (ready_next)
        preroll <= 1'b0;
    end
  end

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)
      parked <= host[13] != 24'd0;
    else if (!preroll && cycle >= host[13][15:0])
      parked <= 1'b0;
  end

  assign core_clk = preroll ? host_clk : (parked ? 1'b1 : ckr);

  // Writes on host_clk, from the reset in a pre-roll
  logic [1:0] start_sync, step_sync;
  logic [3:0] index;
  logic [1:0] wait_load;
  logic       preset_done, step_done;

  always_ff @(posedge host_clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync  <= '0;
      step_sync   <= '0;
      index       <= '0;
      wait_load   <= '0;
      preset_done <= 1'b0;
      step_done   <= 1'b0;
      reg_write   <= 1'b0;
      reg_addr    <= '0;
      reg_wdata   <= '0;
      reg_load    <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start_due || host[13] != 24'd0};
      step_sync  <= {step_sync[0], step_due};
      reg_write  <= 1'b0;

      // Preset writes, then a load two host cycles later
      if (start_sync[1] && !preset_done) begin
        if (index < 4'd9) begin
          reg_write <= 1'b1;
          reg_addr  <= index;
          reg_wdata <= host[index + 4'd2];
          index     <= index + 4'd1;
        end else if (wait_load != 2'd2) begin
          wait_load <= wait_load + 2'd1;
        end else begin
          reg_load    <= ~reg_load;
          preset_done <= 1'b1;
          wait_load   <= '0;
        end
      end

      // FCW step, then a load
      if (preset_done && step_sync[1] && !step_done) begin
        if (wait_load == 2'd0) begin
          reg_write <= 1'b1;
          reg_addr  <= 4'd0;
          reg_wdata <= host[11];
        end
        if (wait_load != 2'd2) begin
          wait_load <= wait_load + 2'd1;
        end else begin
          reg_load  <= ~reg_load;
          step_done <= 1'b1;
        end
      end
    end
  end

  // --------------------------------------------------------------------------
  // Loop logic
  // --------------------------------------------------------------------------

  pll_logic #(.RELEASE_CYCLES(RELEASE)) logic_core (
    .ckr        (core_clk),
    .rst_n      (rst_n),
    .q          (q),
    .cnt        (cnt),
    .wrap       (wrap),
    .reg_clk    (host_clk),
    .reg_write  (reg_write),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_load   (reg_load),
    .reg_rdata  (reg_rdata),
    .band       (logic_band),
    .fine       (logic_fine),
    .lock       (lock),
    .error      (error),
    .phase_error(phase_error)
  );

endmodule
