// Checks the loop logic's parameters when they are set on the iverilog command line.
`timescale 1ns / 1ps

// Compiled beside rentrack_loop_logic as a second root, so that -P reaches it.
module tb_rentrack_parameters;

  `define OWN_REF_CLOCK
  `include "checks.svh"

  int expected_code;
  int expected_band;
  int expected_shift;
  int code;

  function automatic string failure_state;
    return $sformatf(": band %0d therm %b bin %0d",
                     rentrack_loop_logic.band, rentrack_loop_logic.therm, rentrack_loop_logic.bin);
  endfunction

  // one divider edge a cycle, so the windows are exact and steer nothing
  task automatic cycle;
    #12.5 force rentrack_loop_logic.\ref  = 1'b1;
    #3 force rentrack_loop_logic.div = 1'b1;
    #2 force rentrack_loop_logic.div = 1'b0;
    #7.5 force rentrack_loop_logic.\ref  = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("code=%d", expected_code) || !$value$plusargs("band=%d", expected_band)
        || !$value$plusargs("shift=%d", expected_shift)) begin
      $display("FAIL missing plusargs");
      failed++;
      report_and_finish();
    end

    // reset
    force rentrack_loop_logic.\ref  = 1'b0;
    force rentrack_loop_logic.early = 1'b0;
    force rentrack_loop_logic.div = 1'b0;
    force rentrack_loop_logic.rst_n = 1'b1;
    #1 force rentrack_loop_logic.rst_n = 1'b0;
    #1;
    code = 32 * $countones(rentrack_loop_logic.therm) + rentrack_loop_logic.bin;
    check(code == expected_code, "preset code");
    check(rentrack_loop_logic.band == expected_band, "preset band");
    #10 force rentrack_loop_logic.rst_n = 1'b1;

    // one LSB of steps up at the set Ki, then the code must read one higher
    repeat (1 << expected_shift) cycle;
    check(rentrack_loop_logic.integral.level == (expected_code + 1) * 1024, "Ki from KI_SHIFT");

    report_and_finish();
  end

endmodule
