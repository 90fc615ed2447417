// Counters, checks and closing line shared by the self-checking testbenches.

// REFERENCE CLOCK
// A bench that drives its own clock defines OWN_REF_CLOCK before the include.
`ifndef OWN_REF_CLOCK
  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;

  always #12.5 ref_clk = ~ref_clk;
`endif

  // COUNTS
  int passed = 0;
  int failed = 0;

  // The bench supplies failure_state(), the text after the check's name on a FAIL line.
  // An unknown condition counts as a failure.
  task automatic check(input logic condition, input string what);
    if (condition === 1'b1)
      passed++;
    else begin
      failed++;
      $display("FAIL %s%s", what, failure_state());
    end
  endtask

  // CLOSING LINE
  task automatic report_and_finish;
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  endtask

  task automatic watchdog(input realtime limit);
    #limit;
    $display("FAIL timeout");
    failed++;
    report_and_finish();
  endtask
