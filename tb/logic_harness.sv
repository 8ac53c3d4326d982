// ============================================================================
// logic_harness.sv      PLL logic around the front-end model
// ============================================================================

`timescale 1ns / 1fs

module logic_harness #(
  parameter int SAMPLES        = 4000,
  parameter int RELEASE_CYCLES = 4
);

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

  pll_logic #(.RELEASE_CYCLES(RELEASE_CYCLES)) dut (.*);
  front_end_model #(.SAMPLES(SAMPLES)) front (.band(band), .fine(fine), .ckr(ckr), .q(q), .cnt(cnt), .wrap(wrap));
  register_host host (.*);
  check_log log ();

  // --------------------------------------------------------------------------
  // Per-sample record
  // --------------------------------------------------------------------------

  // At each ckr fall phase_error takes the result of the previous sample.
  real phase_record [0:SAMPLES-1];
  real true_record  [0:SAMPLES-1];
  real reading_miss [0:SAMPLES-1];
  int  fine_record  [0:SAMPLES-1];
  int  band_record  [0:SAMPLES-1];
  bit  lock_record  [0:SAMPLES-1];
  int  first_tracking = -1;
  int  index_now;

  // The true phase error is R_R less the model's DCO phase at the reference
  // edge. It differs from the logic's reading by the miss of the variable
  // phase, which the detector forms from the sample just captured, taken
  // modulo one cycle so that count offsets drop out.
  function automatic real nearest_fraction(input real cycles);
    return cycles - $floor(cycles + 0.5);
  endfunction

  always @(negedge ckr) begin
    #0.5;
    if (front.sample >= 0 && front.sample < SAMPLES)
      reading_miss[front.sample] = nearest_fraction($itor(dut.detector.variable_phase) / 65536.0
                                                    - front.true_phase[front.sample]);
    index_now = front.sample - 1;
    if (index_now >= 0 && index_now < SAMPLES) begin
      phase_record[index_now] = $itor($signed(phase_error)) / 4096.0;
      true_record[index_now]  = phase_record[index_now] + reading_miss[index_now];
      fine_record[index_now]  = int'(fine);
      band_record[index_now]  = int'(band);
      lock_record[index_now]  = lock;
    end
    if (dut.align && first_tracking < 0) first_tracking = front.sample;
  end

  task automatic wait_samples(input int count);
    int start = front.sample;
    wait (front.sample >= start + count);
  endtask

  task automatic start(input real phase);
    rst_n             = 1'b0;
    front.start_phase = phase;
    front.running     = 1'b1;
    #110.0;
    rst_n = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Measures over a window of samples
  // --------------------------------------------------------------------------

  // Either the logic's own reading or the model's true phase error
  function automatic real recorded(input bit true_phase, input int index);
    return true_phase ? true_record[index] : phase_record[index];
  endfunction

  function automatic real deviation_of(input bit true_phase, input int first, input int last,
                                       input real target);
    real worst = 0.0;
    real size;
    for (int index = first; index <= last; index++) begin
      size = recorded(true_phase, index) - target;
      if (size < 0.0) size = -size;
      if (size > worst) worst = size;
    end
    return worst;
  endfunction

  function automatic int settled_of(input bit true_phase, input int first, input int last,
                                    input real target, input real band_width);
    int settled = first;
    for (int index = first; index <= last; index++)
      if ((recorded(true_phase, index) - target > band_width) ||
          (target - recorded(true_phase, index) > band_width))
        settled = index + 1;
    return settled;
  endfunction

  function automatic real worst_deviation(input int first, input int last, input real target);
    return deviation_of(1'b0, first, last, target);
  endfunction

  function automatic real worst_true_deviation(input int first, input int last, input real target);
    return deviation_of(1'b1, first, last, target);
  endfunction

  function automatic int settle_sample(input int first, input int last, input real target, input real band_width);
    return settled_of(1'b0, first, last, target, band_width);
  endfunction

  function automatic int true_settle_sample(input int first, input int last, input real target,
                                            input real band_width);
    return settled_of(1'b1, first, last, target, band_width);
  endfunction

  // A reading of offset places the rising edge (1 - offset) T_V before the
  // reference edge, with T_V the period in use. Where that differs from the
  // model's period (at integer FCW no trim corrects a wrong preset), the
  // true phase holds at the point given here.
  function automatic real true_lock_point(input real offset, input real fcw_value);
    real used = 1073741824.0 / $itor(dut.inverse_period) / 256.0;
    real truth = 1.0e6 / (fcw_value * 1000.0 / front.reference_ns) / front.step_now_ps();
    return 1.0 - (1.0 - offset) * used / truth;
  endfunction

  function automatic real frequency_ppm(input int first, input int last, input real fcw_value);
    real cycles = front.true_phase[last] - front.true_phase[first];
    return (cycles / (last - first) / fcw_value - 1.0) * 1.0e6;
  endfunction

  // Slope of a least-squares line through the DCO phase at the reference edges
  function automatic real fitted_ppm(input int first, input int last, input real fcw_value);
    real count = $itor(last - first + 1);
    real mean_index = 0.0;
    real mean_phase = 0.0;
    real covariance = 0.0;
    real variance   = 0.0;
    for (int index = first; index <= last; index++) begin
      mean_index += $itor(index) / count;
      mean_phase += front.true_phase[index] / count;
    end
    for (int index = first; index <= last; index++) begin
      covariance += ($itor(index) - mean_index) * (front.true_phase[index] - mean_phase);
      variance   += ($itor(index) - mean_index) * ($itor(index) - mean_index);
    end
    return (covariance / variance / fcw_value - 1.0) * 1.0e6;
  endfunction

  // Largest tone of the true DCO phase error against a fitted line, from
  // fR / 64 to fR / 2, in dBc (a sine of peak a cycles gives a / 2 * 2 pi).
  real tone_mhz;

  function automatic real largest_tone_dbc(input int first, input int count);
    real residual [];
    real mean_index = 0.0;
    real mean_phase = 0.0;
    real covariance = 0.0;
    real variance   = 0.0;
    real slope;
    real best = 0.0;
    real real_part;
    real imaginary_part;
    real power;
    residual = new[count];
    for (int index = 0; index < count; index++) begin
      mean_index += $itor(index) / count;
      mean_phase += front.true_phase[first + index] / count;
    end
    for (int index = 0; index < count; index++) begin
      covariance += ($itor(index) - mean_index) * (front.true_phase[first + index] - mean_phase);
      variance   += ($itor(index) - mean_index) * ($itor(index) - mean_index);
    end
    slope = covariance / variance;
    for (int index = 0; index < count; index++)
      residual[index] = front.true_phase[first + index] - mean_phase - slope * ($itor(index) - mean_index);
    tone_mhz = 0.0;
    for (int bin = count / 64; bin <= count / 2; bin++) begin
      real_part      = 0.0;
      imaginary_part = 0.0;
      for (int index = 0; index < count; index++) begin
        real_part      += residual[index] * $cos(2.0 * 3.141592653589793 * bin * index / count);
        imaginary_part -= residual[index] * $sin(2.0 * 3.141592653589793 * bin * index / count);
      end
      power = (real_part * real_part + imaginary_part * imaginary_part) / (count * count);
      if (bin != count / 2) power = 4.0 * power;
      if (power > best) begin
        best     = power;
        tone_mhz = 1000.0 / front.reference_ns * bin / count;
      end
    end
    // best is the squared peak amplitude in cycles; dBc of a phase sine of
    // peak 2 pi a radians is 20 log10(pi a).
    if (best <= 0.0) return -200.0;
    return 20.0 * $log10(3.141592653589793 * $sqrt(best));
  endfunction

endmodule
