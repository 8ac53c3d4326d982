// ============================================================================
// front_end_model.sv      Behavioural DCO, TDC, counter and retimer
// ============================================================================

`timescale 1ns / 1fs

module front_end_model #(
  parameter int SAMPLES = 20000
) (
  input  logic [4:0]  band,
  input  logic [7:0]  fine,
  output logic        ckr,
  output logic [39:0] q,
  output logic [4:0]  cnt,
  output logic [1:0]  wrap
);

  // --------------------------------------------------------------------------
  // Settings (the bench may change them before start)
  // --------------------------------------------------------------------------

  real step_ps       = 45.0;
  real duty          = 0.5;
  real gain_mhz      = 0.28;
  real band16_mhz    = 897.3;
  real band_step_mhz = 20.0;
  real start_phase   = 0.0;
  real window_ps     = 0.0;
  int  forced_count  = 0;
  int  seed          = 1;
  bit  running       = 1'b0;
  real reference_ns  = 20.0;

  // Open loop when above zero
  real fixed_mhz     = 0.0;

  // Fitted corner (load_fit), band table at fine code 128
  bit  use_table      = 1'b0;
  bit  fine_dead      = 1'b0;
  real band_mhz [0:31];
  real gain2_mhz      = 0.0;
  int  fit_band       = 16;
  real fit_centre_mhz = 897.3;
  real retimer_ps     = 0.0;

  // Supply, moving the DCO and the TDC step
  real nominal_vdd    = 1.2;
  real vdd            = 1.2;
  real push_per_volt  = 0.0;
  real step_per_volt  = 0.0;

  // Drift at held codes (load_drift), frequency ratios to the fit's own
  // temperature and supply at fine codes 0, 128 and 255 of each band
  real drift_ratio    [0:95];
  real drift_start    [0:95];
  real drift_end      [0:95];
  real drift_progress = 0.0;
  bit  drift_loaded   = 1'b0;
  bit  drifting       = 1'b0;

  `include "front_end_fits.svh"
  `include "front_end_drift.svh"

  // --------------------------------------------------------------------------
  // DCO phase in cycles, rising edges at integers
  // --------------------------------------------------------------------------

  real     phase;
  real     frequency_mhz;
  realtime last_time;
  int      sample = -1;
  int      count_errors = 0;

  real true_phase      [0:SAMPLES-1];
  real true_rise_steps [0:SAMPLES-1];
  int  count_error     [0:SAMPLES-1];

  task automatic set_drift(input int band_code, input real at_zero, input real at_middle, input real at_top);
    drift_ratio[3 * band_code]     = at_zero;
    drift_ratio[3 * band_code + 1] = at_middle;
    drift_ratio[3 * band_code + 2] = at_top;
  endtask

  function automatic real drift_between(input bit at_end, input int band_code, input int fine_code);
    int  index = 3 * band_code;
    real low   = at_end ? drift_end[index]     : drift_start[index];
    real mid   = at_end ? drift_end[index + 1] : drift_start[index + 1];
    real high  = at_end ? drift_end[index + 2] : drift_start[index + 2];
    if (fine_code <= 128) return low + (mid - low) * fine_code / 128.0;
    return mid + (high - mid) * (fine_code - 128) / 127.0;
  endfunction

  // The period moves linearly from the start condition to the end one.
  function automatic real drift_factor(input logic [4:0] band_code, input logic [7:0] fine_code);
    if (!drifting) return 1.0;
    return 1.0 / ((1.0 - drift_progress) / drift_between(1'b0, int'(band_code), int'(fine_code))
                  + drift_progress / drift_between(1'b1, int'(band_code), int'(fine_code)));
  endfunction

  // The fine bank's gain follows f^2 from band to band.
  function automatic real dco_mhz(input logic [4:0] band_code, input logic [7:0] fine_code);
    real base;
    real scale;
    real offset;
    if (fixed_mhz > 0.0)                       return fixed_mhz;
    if ((^{band_code, fine_code}) === 1'bx)    return band16_mhz;
    offset = fine_dead ? 0.0 : $itor(int'(fine_code)) - 128.0;
    if (use_table) begin
      base  = band_mhz[band_code];
      scale = (base / fit_centre_mhz) * (base / fit_centre_mhz);
      return (base + scale * (gain_mhz * offset + gain2_mhz * offset * offset))
           * (1.0 + push_per_volt * (vdd - nominal_vdd)) * drift_factor(band_code, fine_code);
    end
    return band16_mhz + band_step_mhz * ($itor(int'(band_code)) - 16.0) + gain_mhz * offset;
  endfunction

  function automatic real step_now_ps;
    return step_ps * (1.0 + step_per_volt * (vdd - nominal_vdd));
  endfunction

  task automatic use_fit(input string corner);
    load_fit(corner);
    use_table = 1'b1;
    vdd       = nominal_vdd;
  endtask

  // Supply moved in 10 ns steps
  task automatic ramp_supply(input real target, input real duration_ns);
    int  steps = $rtoi(duration_ns / 10.0);
    real start = vdd;
    for (int index = 1; index <= steps; index++) begin
      #10.0;
      advance();
      vdd           = start + (target - start) * index / steps;
      frequency_mhz = dco_mhz(band, fine);
    end
  endtask

  // Ratios of one condition into drift_ratio; "fit" is the fit's own
  task automatic load_condition(input string corner, input string condition);
    for (int index = 0; index < 96; index++) drift_ratio[index] = 1.0;
    if (condition == "fit") return;
    load_drift(corner, condition);
    if (!drift_loaded) $display("FAIL no drift %s at corner %s", condition, corner);
  endtask

  task automatic use_drift(input string corner, input string from, input string to);
    load_condition(corner, from);
    for (int index = 0; index < 96; index++) drift_start[index] = drift_ratio[index];
    load_condition(corner, to);
    for (int index = 0; index < 96; index++) drift_end[index] = drift_ratio[index];
    drift_progress = 0.0;
    drifting       = 1'b1;
  endtask

  // Drift moved in 10 ns steps
  task automatic ramp_drift(input real duration_ns);
    int steps = $rtoi(duration_ns / 10.0);
    for (int index = 1; index <= steps; index++) begin
      #10.0;
      advance();
      drift_progress = $itor(index) / steps;
      frequency_mhz  = dco_mhz(band, fine);
    end
  endtask

  task automatic advance;
    phase     = phase + frequency_mhz * 1.0e-3 * ($realtime - last_time);
    last_time = $realtime;
  endtask

  task automatic set_fixed(input real mhz);
    advance();
    fixed_mhz     = mhz;
    frequency_mhz = dco_mhz(band, fine);
  endtask

  // Codes change only on a ckr fall.
  always @(band or fine) begin
    advance();
    frequency_mhz = dco_mhz(band, fine);
  end

  function automatic real fraction(input real cycles);
    return cycles - $floor(cycles);
  endfunction

  // --------------------------------------------------------------------------
  // Reference cycle
  // --------------------------------------------------------------------------

  real         next_edge;
  real         first_fall;
  real         sample_phase;
  real         ckr_phase;
  real         before_ps;
  real         after_ps;
  real         step_used;
  int          error_now;
  longint      edges_now;
  longint      edges_before = 0;
  logic [39:0] word;

  initial begin
    ckr           = 1'b0;
    q             = '0;
    cnt           = '0;
    wrap          = '0;
    phase         = 0.0;
    last_time     = 0.0;
    frequency_mhz = band16_mhz;
    wait (running);
    advance();
    phase         = start_phase;
    frequency_mhz = dco_mhz(band, fine);
    next_edge     = $realtime + 5.0;
    forever begin
      #(next_edge - $realtime);

      // fref rises
      advance();
      sample = sample + 1;
      true_phase[sample]      = phase;
      step_used = step_now_ps();
      true_rise_steps[sample] = fraction(phase) / frequency_mhz * 1.0e6 / step_used;

      // TDC taps, later taps older
      for (int tap = 0; tap < 40; tap++) begin
        sample_phase = phase - tap * step_used * frequency_mhz * 1.0e-6;
        word[tap]    = (fraction(sample_phase) < duty) ^ (tap % 2 == 0);
      end
      q <= #1.0 word;

      // Retimer on the third ckv fall, with an optional decision window
      first_fall = $floor(phase - duty) + 1.0 + duty;
      before_ps  = (first_fall - phase) / frequency_mhz * 1.0e6;
      after_ps   = (phase - (first_fall - 1.0)) / frequency_mhz * 1.0e6;
      error_now  = 0;
      if (window_ps > 0.0) begin
        if (before_ps < window_ps && ($random(seed) & 1) == 1)     error_now = 1;
        else if (after_ps < window_ps && ($random(seed) & 1) == 1) error_now = -1;
      end
      error_now            = error_now + forced_count;
      forced_count         = 0;
      count_error[sample]  = error_now;
      if (error_now != 0) count_errors = count_errors + 1;
      ckr_phase = first_fall + 2.0 + error_now;
      #((ckr_phase - phase) / frequency_mhz * 1.0e3);
      advance();
      ckr       = 1'b1;
      edges_now = longint'($floor(ckr_phase));
      cnt       = 5'(edges_now % 32);
      wrap      = (edges_now / 32 - edges_before / 32 > 3) ? 2'd3 : 2'(edges_now / 32 - edges_before / 32);
      edges_before = edges_now;

      // fref falls, ckr follows on the third ckv fall
      #(next_edge + reference_ns / 2.0 - $realtime);
      advance();
      first_fall = $floor(phase - duty) + 1.0 + duty;
      #((first_fall + 2.0 - phase) / frequency_mhz * 1.0e3);
      ckr = 1'b0;

      next_edge = next_edge + reference_ns;
    end
  end

endmodule
