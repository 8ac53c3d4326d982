// ============================================================================
// count_bench.sv      Count errors of one near the retimer decision
// ============================================================================

`timescale 1ns / 1fs

module count_bench;

  localparam int SAMPLES = 3000;

  logic_harness #(.SAMPLES(SAMPLES)) h ();

  // --------------------------------------------------------------------------
  // Phase error against the true DCO phase
  // --------------------------------------------------------------------------

  // In open loop at FCW 18.0, phi_E moves exactly opposite to the DCO
  // phase, so phi_E + phase - 18 k stays constant apart from TDC steps.
  int  first_sample = -1;
  real first_sum;
  real worst_offset = 0.0;
  real worst_step   = 0.0;
  real last_phase_error;
  real sum_now;
  real offset;
  real step_now;
  int  errored  = 0;
  int  observed = 0;
  int  index;
  bit  watching = 1'b0;

  function automatic real cycles(input logic [16:0] value);
    return $itor($signed(value)) / 4096.0;
  endfunction

  always @(negedge h.ckr) begin
    #0.5;
    index = h.front.sample - 1;
    if (watching && index >= 0) begin
      sum_now = cycles(h.phase_error) + h.front.true_phase[index] - 18.0 * index;
      if (first_sample < 0) begin
        first_sample     = index;
        first_sum        = sum_now;
        last_phase_error = cycles(h.phase_error);
      end
      offset = sum_now - first_sum;
      offset = offset - 32.0 * $floor(offset / 32.0 + 0.5);
      if (offset < 0.0) offset = -offset;
      if (offset > worst_offset) worst_offset = offset;
      step_now = cycles(h.phase_error) - last_phase_error;
      if (step_now < 0.0) step_now = -step_now;
      if (step_now > worst_step) worst_step = step_now;
      last_phase_error = cycles(h.phase_error);
      observed = observed + 1;
      if (h.front.count_error[index] != 0) errored = errored + 1;
    end
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  int  start_sample;
  int  fine_before;
  int  fine_worst;

  initial begin
    h.rst_n             = 1'b0;
    h.front.step_ps     = 45.0;
    h.front.window_ps   = 30.0;
    h.front.seed        = 7;

    // 900.05 MHz drifts the reference across the falling edge at 0.5 cycle
    // in about 100 cycles.
    h.front.fixed_mhz   = 900.05;
    h.front.start_phase = 0.85;
    h.front.running     = 1'b1;
    #110.0;
    h.rst_n = 1'b1;

    // Normal mode: the loop is open and phi_E runs on its own
    wait (h.front.sample == 40);
    watching = 1'b1;
    wait (h.front.sample == 360);
    watching = 1'b0;
    h.log.check(errored >= 10,
      $sformatf("open loop: %0d of %0d samples carry a count error of one", errored, observed));
    h.log.check(worst_offset < 0.06,
      $sformatf("open loop: phi_E follows the true phase within %.4f cycle (limit 0.06)", worst_offset));
    h.log.check(worst_step < 0.06,
      $sformatf("open loop: largest step of phi_E between samples %.4f cycle (limit 0.06)", worst_step));

    // Closed loop: errors forced in both directions while tracking
    h.front.window_ps = 0.0;
    h.front.set_fixed(0.0);
    h.host.write(4'd3, 24'd138);
    h.host.write(4'd1, 24'd1);
    h.host.load();
    wait (h.dut.align);
    start_sample = h.front.sample;
    wait (h.front.sample == start_sample + 400);
    fine_before = int'(h.fine);
    fine_worst  = 0;
    worst_step  = 0.0;
    last_phase_error = cycles(h.phase_error);
    for (int repeat_index = 0; repeat_index < 20; repeat_index++) begin
      @(posedge h.ckr);
      h.front.forced_count = (repeat_index % 2 == 0) ? 1 : -1;
      repeat (5) begin
        @(negedge h.ckr);
        #0.5;
        step_now = cycles(h.phase_error) - last_phase_error;
        if (step_now < 0.0) step_now = -step_now;
        if (step_now > worst_step) worst_step = step_now;
        last_phase_error = cycles(h.phase_error);
        if (int'(h.fine) - fine_before > fine_worst)  fine_worst = int'(h.fine) - fine_before;
        if (fine_before - int'(h.fine) > fine_worst)  fine_worst = fine_before - int'(h.fine);
      end
    end
    h.log.check(worst_step < 0.06,
      $sformatf("closed loop: 20 forced count errors, largest step of phi_E %.4f cycle (limit 0.06)", worst_step));
    h.log.check(fine_worst <= 3,
      $sformatf("closed loop: fine code moved at most %0d codes (limit 3)", fine_worst));
    h.log.finish();
  end

  initial begin
    #100000.0;
    $display("FAIL bench timed out");
    h.log.finish();
  end

endmodule
