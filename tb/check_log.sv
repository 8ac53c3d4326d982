// ============================================================================
// check_log.sv      Pass and fail tally of a bench
// ============================================================================

`timescale 1ns / 1fs

module check_log;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string text);
    if (ok) begin
      passed = passed + 1;
      $display("PASS %s", text);
    end else begin
      failed = failed + 1;
      $display("FAIL %s", text);
    end
  endtask

  task automatic finish;
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  endtask

endmodule
