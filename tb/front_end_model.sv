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
  output logic [4:0]  cnt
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

  // Open loop when above zero
  real fixed_mhz     = 0.0;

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

  function automatic real dco_mhz(input logic [4:0] band_code, input logic [7:0] fine_code);
    if (fixed_mhz > 0.0)                   return fixed_mhz;
    if ((^{band_code, fine_code}) === 1'bx)    return band16_mhz;
    return band16_mhz + band_step_mhz * ($itor(int'(band_code)) - 16.0)
         + gain_mhz * ($itor(int'(fine_code)) - 128.0);
  endfunction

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

  function automatic real wrap(input real cycles);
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
  int          error_now;
  logic [39:0] word;

  initial begin
    ckr           = 1'b0;
    q             = '0;
    cnt           = '0;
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
      true_rise_steps[sample] = wrap(phase) / frequency_mhz * 1.0e6 / step_ps;

      // TDC taps, later taps older
      for (int tap = 0; tap < 40; tap++) begin
        sample_phase = phase - tap * step_ps * frequency_mhz * 1.0e-6;
        word[tap]    = (wrap(sample_phase) < duty) ^ (tap % 2 == 0);
      end
      q <= #1.0 word;

      // Retimer on the second ckv fall, with an optional decision window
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
      ckr_phase = first_fall + 1.0 + error_now;
      #((ckr_phase - phase) / frequency_mhz * 1.0e3);
      advance();
      ckr = 1'b1;
      cnt = 5'($rtoi($floor(ckr_phase)) % 32);

      // fref falls, ckr follows on the second ckv fall
      #(next_edge + 10.0 - $realtime);
      advance();
      first_fall = $floor(phase - duty) + 1.0 + duty;
      #((first_fall + 1.0 - phase) / frequency_mhz * 1.0e3);
      ckr = 1'b0;

      next_edge = next_edge + 20.0;
    end
  end

endmodule
