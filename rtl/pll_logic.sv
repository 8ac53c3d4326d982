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
  input  logic [1:0]  wrap,
  input  logic        reg_clk,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [23:0] reg_wdata,
  input  logic        reg_load,
  output logic [23:0] reg_rdata,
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

  // Loads outside these are refused: FCW 14.4 to 19.2, and kdco in use at
  // least 0.05 MHz a code, the least gain of the DCO
  localparam logic [20:0] FCW_LOW            = 21'd943718;
  localparam logic [20:0] FCW_HIGH           = 21'd1258291;
  localparam logic [15:0] KDCO_LOW           = 16'd1049;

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
  logic [15:0] kdco_register;
  logic        kdco_override;
  logic [12:0] phase_offset;
  logic [12:0] preset_phase;
  logic        load;
  logic        preset;
  logic        refused;
  logic        lost_sticky;
  logic [2:0]  state_code;
  logic [15:0] kdco;

  register_block #(
    .RESET_FCW         (RESET_FCW),
    .RESET_BAND        (RESET_BAND),
    .RESET_FINE        (RESET_FINE),
    .RESET_HIGH        (RESET_HIGH),
    .RESET_LOW         (RESET_LOW),
    .RESET_KDCO        (RESET_KDCO),
    .RESET_PHASE_OFFSET(RESET_PHASE_OFFSET),
    .FCW_LOW           (FCW_LOW),
    .FCW_HIGH          (FCW_HIGH),
    .KDCO_LOW          (KDCO_LOW)
  ) registers (
    .ckr          (ckr),
    .rst_n        (rst_n),
    .core_rst_n   (core_rst_n),
    .reg_clk      (reg_clk),
    .reg_write    (reg_write),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_load     (reg_load),
    .reg_rdata    (reg_rdata),
    .status_lock  (lock),
    .status_lost  (lost_sticky),
    .status_error (error),
    .status_state (state_code),
    .status_band  (band),
    .status_fine  (fine),
    .status_kdco  (kdco),
    .fcw          (fcw),
    .preset_mode  (preset_mode),
    .preset_band  (preset_band),
    .preset_fine  (preset_fine),
    .preset_high  (preset_high),
    .preset_low   (preset_low),
    .kdco         (kdco_register),
    .kdco_override(kdco_override),
    .phase_offset (phase_offset),
    .preset_phase (preset_phase),
    .load         (load),
    .preset       (preset),
    .refused      (refused)
  );

  // --------------------------------------------------------------------------
  // Sample capture
  // --------------------------------------------------------------------------

  logic [39:0] q_sample;
  logic [4:0]  cnt_sample;
  logic [1:0]  wrap_sample;
  logic        sample_valid;

  always_ff @(negedge ckr or negedge core_rst_n) begin
    if (!core_rst_n) begin
      q_sample     <= '0;
      cnt_sample   <= '0;
      wrap_sample  <= '0;
      sample_valid <= 1'b0;
    end else begin
      q_sample     <= q;
      cnt_sample   <= cnt;
      wrap_sample  <= wrap;
      sample_valid <= 1'b1;
    end
  end

  // --------------------------------------------------------------------------
  // TDC decoder and period estimate
  // --------------------------------------------------------------------------

  logic [13:0]        rise_high;
  logic               derived;
  logic [16:0]        deviation;
  logic [14:0]        rise_delay;
  logic               falling_newer;
  logic               both_seen;
  logic [5:0]         edge_spacing;
  logic [19:0]        inverse_period;
  logic               period_ready;
  logic               period_fresh;
  logic               sweeping;
  logic               measuring;
  logic               trim;
  logic signed [20:0] phase_step;
  logic [14:0]        previous_rise;
  logic signed [15:0] rise_step;

  tdc_decoder decoder (
    .ckr          (ckr),
    .rst_n        (core_rst_n),
    .q            (q_sample),
    .high_time    (rise_high),
    .rise_delay   (rise_delay),
    .falling_newer(falling_newer),
    .both_seen    (both_seen),
    .derived      (derived),
    .edge_spacing (edge_spacing)
  );

  assign sweeping = (fcw[15:0] >= SWEEP_LOW) && (fcw[15:0] <= SWEEP_HIGH);

  // Fractions within 1/64 of k / m for m up to 8 (14.4, 18.5, 19.2) leave the
  // reference edge on a few DCO phases. The quantization of those few
  // readings then biases the 1/T_V trim by several percent, so the trim
  // runs only on wider lattices and T_V otherwise stays as calibrated.
  logic small_lattice;
  logic trim_allowed;

  logic [15:0] fraction;
  logic [15:0] multiple [2:8];

  assign fraction = fcw[15:0];

  always_comb begin
    small_lattice = 1'b0;
    for (int denominator = 2; denominator <= 8; denominator++) begin
      multiple[denominator] = 16'(fraction * 16'(denominator));
      if (multiple[denominator] < SWEEP_LOW || multiple[denominator] > SWEEP_HIGH) small_lattice = 1'b1;
    end
  end

  assign trim_allowed = sweeping && !small_lattice;

  always_ff @(negedge ckr or negedge core_rst_n) begin
    if (!core_rst_n) previous_rise <= '0;
    else             previous_rise <= rise_delay;
  end

  assign rise_step = $signed({1'b0, rise_delay}) - $signed({1'b0, previous_rise});

  period_estimate #(
    .RESET_HIGH(RESET_HIGH),
    .RESET_LOW (RESET_LOW)
  ) period (
    .ckr           (ckr),
    .rst_n         (core_rst_n),
    .measuring     (measuring),
    .preset        (preset),
    .preset_high   (preset_high),
    .preset_low    (preset_low),
    .both_seen     (both_seen),
    .falling_newer (falling_newer),
    .edge_spacing  (edge_spacing),
    .trim          (trim),
    .phase_step    (phase_step),
    .rise_step     (rise_step),
    .derived       (derived),
    .deviation     (deviation),
    .rise_high     (rise_high),
    .inverse_period(inverse_period),
    .ready         (period_ready),
    .fresh         (period_fresh)
  );

  // --------------------------------------------------------------------------
  // Frequency meter, band search and gain estimate
  // --------------------------------------------------------------------------

  logic        meter_start;
  logic        meter_long;
  logic        meter_done;
  logic [22:0] meter_frequency;
  logic        search_enable;
  logic        search_start;
  logic        search_meter_start;
  logic        search_meter_long;
  logic [4:0]  search_band;
  logic [22:0] search_frequency;
  logic [22:0] search_step;
  logic [23:0] search_pair_sum;
  logic        search_done;
  logic        gain_enable;
  logic        gain_start;
  logic [7:0]  gain_centre;
  logic        gain_meter_start;
  logic        gain_measuring;
  logic [7:0]  gain_fine;
  logic [15:0] gain_kdco;
  logic [22:0] gain_frequency;
  logic        gain_done;

  assign meter_start = search_meter_start || gain_meter_start;
  assign meter_long  = search_meter_long || gain_meter_start;
  assign measuring   = gain_measuring;

  frequency_meter meter (
    .ckr           (ckr),
    .rst_n         (core_rst_n),
    .sample_valid  (sample_valid),
    .count         (cnt_sample),
    .wrap          (wrap_sample),
    .falling_newer (falling_newer),
    .rise_delay    (rise_delay),
    .inverse_period(inverse_period),
    .fcw           (fcw),
    .phase_step    (phase_step),
    .start         (meter_start),
    .long_window   (meter_long),
    .phase_window  (gain_meter_start),
    .frequency     (meter_frequency),
    .done          (meter_done)
  );

  band_search search (
    .ckr            (ckr),
    .rst_n          (core_rst_n),
    .enable         (search_enable),
    .start          (search_start),
    .fcw            (fcw),
    .meter_done     (meter_done),
    .meter_frequency(meter_frequency),
    .meter_start    (search_meter_start),
    .meter_long     (search_meter_long),
    .band           (search_band),
    .band_frequency (search_frequency),
    .band_step      (search_step),
    .pair_sum       (search_pair_sum),
    .done           (search_done)
  );

  gain_estimate gain (
    .ckr             (ckr),
    .rst_n           (core_rst_n),
    .enable          (gain_enable),
    .start           (gain_start),
    .centre          (gain_centre),
    .period_fresh    (period_fresh),
    .meter_done      (meter_done),
    .meter_frequency (meter_frequency),
    .meter_start     (gain_meter_start),
    .measuring       (gain_measuring),
    .fine            (gain_fine),
    .kdco            (gain_kdco),
    .centre_frequency(gain_frequency),
    .done            (gain_done)
  );

  // --------------------------------------------------------------------------
  // Phase detector, loop filter and lock detector
  // --------------------------------------------------------------------------

  logic               align;
  logic               update;
  logic               filter_ready;
  logic               filter_start;
  logic [7:0]         start_fine;
  logic               shift;
  logic signed [9:0]  shift_codes;
  logic [23:0]        inverse_gain;
  logic [16:0]        phase;
  logic [16:0]        loop_error;
  logic [7:0]         code;
  logic               lock_clear;
  logic               lock_hold_off;
  logic               lost;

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
    .deviation     (deviation),
    .error         (loop_error),
    .phase_step    (phase_step)
  );

  loop_filter filter (
    .ckr         (ckr),
    .rst_n       (core_rst_n),
    .kdco        (kdco),
    .preset      (filter_start),
    .preset_fine (start_fine),
    .update      (update),
    .error       (loop_error),
    .shift       (shift),
    .shift_codes (shift_codes),
    .code        (code),
    .inverse_gain(inverse_gain),
    .ready       (filter_ready)
  );

  lock_detector lock_check (
    .ckr         (ckr),
    .rst_n       (core_rst_n),
    .clear       (lock_clear),
    .hold_off    (lock_hold_off),
    .clear_sticky(load),
    .update      (update),
    .deviation   (deviation),
    .lock        (lock),
    .lost        (lost),
    .lost_sticky (lost_sticky)
  );

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  sequencer control (
    .ckr             (ckr),
    .rst_n           (core_rst_n),
    .load            (load),
    .preset          (preset),
    .refused         (refused),
    .preset_mode     (preset_mode),
    .preset_band     (preset_band),
    .preset_fine     (preset_fine),
    .fcw             (fcw),
    .kdco_register   (kdco_register),
    .kdco_override   (kdco_override),
    .search_band     (search_band),
    .search_frequency(search_frequency),
    .search_step     (search_step),
    .search_pair_sum (search_pair_sum),
    .search_done     (search_done),
    .gain_fine       (gain_fine),
    .gain_kdco       (gain_kdco),
    .gain_frequency  (gain_frequency),
    .gain_done       (gain_done),
    .search_enable   (search_enable),
    .search_start    (search_start),
    .gain_enable     (gain_enable),
    .gain_start      (gain_start),
    .gain_centre     (gain_centre),
    .period_ready    (period_ready),
    .filter_ready    (filter_ready),
    .inverse_gain    (inverse_gain),
    .code            (code),
    .sweeping        (trim_allowed),
    .locked          (lock),
    .lost            (lost),
    .kdco            (kdco),
    .filter_start    (filter_start),
    .start_fine      (start_fine),
    .align           (align),
    .update          (update),
    .trim            (trim),
    .shift           (shift),
    .shift_codes     (shift_codes),
    .lock_clear      (lock_clear),
    .lock_hold_off   (lock_hold_off),
    .band            (band),
    .fine            (fine),
    .error           (error),
    .state_code      (state_code)
  );

  // --------------------------------------------------------------------------
  // Phase error output
  // --------------------------------------------------------------------------

  always_ff @(negedge ckr or negedge core_rst_n) begin
    if (!core_rst_n) phase_error <= '0;
    else             phase_error <= phase;
  end

endmodule
