// ============================================================================
// integer_spur_bench.sv      Long locked record near an integer FCW
// ============================================================================

`timescale 1ns / 1fs

module integer_spur_bench;

  localparam int SAMPLES = 40000;

  logic_harness #(.SAMPLES(SAMPLES), .RELEASE_CYCLES(64)) h ();

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  string corner       = "tt";
  int    fcw_code     = 1179648;
  int    settle       = 2000;
  int    cycles       = 32768;
  string record       = "record.txt";
  int    fine_dead    = 0;
  int    open_at_lock = 0;
  real   lock_limit_ns = 25000.0;

  // --------------------------------------------------------------------------
  // Sequencer state at each sample, indexed as the harness records
  // --------------------------------------------------------------------------

  int state_record [0:SAMPLES-1];

  always @(negedge h.ckr) begin
    #0.5;
    if (h.front.sample >= 1 && h.front.sample <= SAMPLES)
      state_record[h.front.sample - 1] = int'(h.dut.state_code);
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  real release_time;
  int  lock_sample;
  int  first;
  int  file;

  // Waits run as tasks, as in model_bench.sv.
  task automatic wait_lock(input real limit_ns);
    fork
      wait (h.lock);
      #(limit_ns);
    join_any
    disable fork;
  endtask

  initial begin
    void'($value$plusargs("corner=%s", corner));
    void'($value$plusargs("fcw_code=%d", fcw_code));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("record=%s", record));
    void'($value$plusargs("fine_dead=%d", fine_dead));
    void'($value$plusargs("open_at_lock=%d", open_at_lock));

    // Cold start at the fitted front end
    h.rst_n = 1'b0;
    h.front.use_fit(corner);
    h.front.fine_dead   = fine_dead != 0;
    h.front.start_phase = 0.37;
    h.front.running     = 1'b1;
    #110.0;
    h.rst_n      = 1'b1;
    release_time = $realtime;
    if (fcw_code != 1179648) begin
      h.host.write(4'd0, 24'(fcw_code));
      h.host.load();
    end

    wait_lock(lock_limit_ns);
    if (h.lock !== 1'b1) begin
      $display("no_lock within %.1f us of release (error flag %b, state %0d)",
               lock_limit_ns / 1000.0, h.error, h.dut.state_code);
      $finish;
    end
    lock_sample = h.front.sample;
    $display("lock_sample %0d at %.3f us", lock_sample, ($realtime - release_time) / 1000.0);

    // Held DCO, for the bench's own fault case
    if (open_at_lock != 0) h.front.set_fixed(h.front.frequency_mhz);

    // Record of the settled loop
    first = lock_sample + settle;
    if (first + cycles + 2 > SAMPLES) begin
      $display("FAIL record of %0d samples from sample %0d exceeds the bench's %0d", cycles, first, SAMPLES);
      $finish;
    end
    wait (h.front.sample >= first + cycles + 2);
    file = $fopen(record, "w");
    $fdisplay(file, "# corner %s fcw_code %0d first %0d cycles %0d", corner, fcw_code, first, cycles);
    $fdisplay(file, "# sample true_phase_cycles reading_cycles lock state");
    for (int index = first; index < first + cycles; index++)
      $fdisplay(file, "%0d %.17g %.17g %0d %0d", index, h.front.true_phase[index], h.phase_record[index],
                h.lock_record[index], state_record[index]);
    $fdisplay(file, "# end");
    $fclose(file);
    $display("record_written %0d", cycles);
    $finish;
  end

  // Watchdog in simulated time
  initial begin
    #1.0;
    #(lock_limit_ns + (settle + cycles + 100) * h.front.reference_ns);
    $display("FAIL bench timed out");
    $finish;
  end

endmodule
