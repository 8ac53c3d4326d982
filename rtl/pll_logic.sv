// ============================================================================
// pll_logic.sv      Digital loop of the PLL, clocked by ckr
// ============================================================================

module pll_logic #(
  parameter int RELEASE_CYCLES = 64
) (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [39:0] q,
  input  logic [4:0]  cnt,
  input  logic        reg_clk,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [23:0] reg_wdata,
  input  logic        reg_load,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic        lock,
  output logic        error,
  output logic [16:0] phase_error
);

  // Reset values
  localparam logic [20:0] RESET_FCW          = 21'd1179648;  // 18.0
  localparam logic [4:0]  RESET_BAND         = 5'd16;
  localparam logic [7:0]  RESET_FINE         = 8'd128;
  localparam logic [13:0] RESET_HIGH         = 14'd3160;     // 12.34 steps, 900 MHz at 45 ps
  localparam logic [13:0] RESET_LOW          = 14'd3160;
  localparam logic [15:0] RESET_KDCO         = 16'd5872;     // 0.28 MHz per code
  localparam logic [12:0] RESET_PHASE_OFFSET = 13'd1024;     // quarter cycle

  // FCW fractions within 1/64 of an integer leave the reference phase still
  localparam logic [15:0] SWEEP_LOW  = 16'd1024;
  localparam logic [15:0] SWEEP_HIGH = 16'd64512;

  // --------------------------------------------------------------------------
  // Reset release
  // --------------------------------------------------------------------------

  logic core_rst_n;

  reset_release #(
    .CYCLES(RELEASE_CYCLES)
  ) release_count (
    .ckr       (ckr),
    .rst_n     (rst_n),
    .core_rst_n(core_rst_n)
  );

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------

  logic [20:0] fcw;
  logic        preset_mode;
  logic [4:0]  preset_band;
  logic [7:0]  preset_fine;
  logic [13:0] preset_high;
  logic [13:0] preset_low;
  logic [15:0] kdco;
  logic [12:0] phase_offset;
  logic [12:0] preset_phase;
  logic        load;
  logic        preset;

  register_block #(
    .RESET_FCW         (RESET_FCW),
    .RESET_BAND        (RESET_BAND),
    .RESET_FINE        (RESET_FINE),
    .RESET_HIGH        (RESET_HIGH),
    .RESET_LOW         (RESET_LOW),
    .RESET_KDCO        (RESET_KDCO),
    .RESET_PHASE_OFFSET(RESET_PHASE_OFFSET)
  ) registers (
    .ckr         (ckr),
    .rst_n       (rst_n),
    .core_rst_n  (core_rst_n),
    .reg_clk     (reg_clk),
    .reg_write   (reg_write),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_load    (reg_load),
    .fcw         (fcw),
    .preset_mode (preset_mode),
    .preset_band (preset_band),
    .preset_fine (preset_fine),
    .preset_high (preset_high),
    .preset_low  (preset_low),
    .kdco        (kdco),
    .phase_offset(phase_offset),
    .preset_phase(preset_phase),
    .load        (load),
    .preset      (preset)
  );

  // --------------------------------------------------------------------------
  // Sample capture
  // --------------------------------------------------------------------------

  logic [39:0] q_sample;
  logic [4:0]  cnt_sample;
  logic        sample_valid;

  always_ff @(negedge ckr or negedge core_rst_n) begin
    if (!core_rst_n) begin
      q_sample     <= '0;
      cnt_sample   <= '0;
      sample_valid <= 1'b0;
    end else begin
      q_sample     <= q;
      cnt_sample   <= cnt;
      sample_valid <= 1'b1;
    end
  end

  // --------------------------------------------------------------------------
  // TDC decoder and period estimate
  // --------------------------------------------------------------------------

  logic [13:0] high_time;
  logic [14:0] rise_delay;
  logic        falling_newer;
  logic        both_seen;
  logic [5:0]  edge_spacing;
  logic [19:0] inverse_period;
  logic        period_ready;
  logic        sweeping;

  tdc_decoder decoder (
    .ckr          (ckr),
    .rst_n        (core_rst_n),
    .q            (q_sample),
    .high_time    (high_time),
    .rise_delay   (rise_delay),
    .falling_newer(falling_newer),
    .both_seen    (both_seen),
    .edge_spacing (edge_spacing)
  );

  assign sweeping = (fcw[15:0] >= SWEEP_LOW) && (fcw[15:0] <= SWEEP_HIGH);

  period_estimate #(
    .RESET_HIGH(RESET_HIGH),
    .RESET_LOW (RESET_LOW)
  ) period (
    .ckr           (ckr),
    .rst_n         (core_rst_n),
    .sweeping      (sweeping),
    .preset        (preset),
    .preset_high   (preset_high),
    .preset_low    (preset_low),
    .both_seen     (both_seen),
    .falling_newer (falling_newer),
    .edge_spacing  (edge_spacing),
    .high_time     (high_time),
    .inverse_period(inverse_period),
    .ready         (period_ready)
  );

  // --------------------------------------------------------------------------
  // Phase detector, control and loop filter
  // --------------------------------------------------------------------------

  logic        align;
  logic        update;
  logic        filter_ready;
  logic [16:0] phase;
  logic [16:0] loop_error;
  logic [7:0]  code;

  phase_detector detector (
    .ckr           (ckr),
    .rst_n         (core_rst_n),
    .sample_valid  (sample_valid),
    .fcw           (fcw),
    .count         (cnt_sample),
    .rise_delay    (rise_delay),
    .falling_newer (falling_newer),
    .inverse_period(inverse_period),
    .align         (align),
    .phase_offset  (phase_offset),
    .preset_phase  (preset_phase),
    .sweeping      (sweeping),
    .phase         (phase),
    .error         (loop_error)
  );

  preset_control control (
    .ckr         (ckr),
    .rst_n       (core_rst_n),
    .load        (load),
    .preset      (preset),
    .preset_mode (preset_mode),
    .period_ready(period_ready),
    .filter_ready(filter_ready),
    .align       (align),
    .update      (update)
  );

  loop_filter filter (
    .ckr        (ckr),
    .rst_n      (core_rst_n),
    .kdco       (kdco),
    .preset     (preset),
    .preset_fine(preset_fine),
    .update     (update),
    .error      (loop_error),
    .code       (code),
    .ready      (filter_ready)
  );

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  always_ff @(negedge ckr or negedge core_rst_n) begin
    if (!core_rst_n) begin
      band        <= RESET_BAND;
      fine        <= RESET_FINE;
      phase_error <= '0;
    end else begin
      phase_error <= phase;
      if (preset) begin
        band <= preset_band;
        fine <= preset_fine;
      end else if (load && !preset_mode) begin
        band <= RESET_BAND;
        fine <= RESET_FINE;
      end else if (update) begin
        fine <= code;
      end
    end
  end

  assign lock  = 1'b0;
  assign error = 1'b0;

endmodule
