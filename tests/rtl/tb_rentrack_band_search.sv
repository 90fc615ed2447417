// Self-checking testbench of the band search against a ring and FVC model.
`timescale 1ns / 1ps

module tb_rentrack_band_search;

  `include "checks.svh"

  localparam real BAND_RATIO = 1.07;
  localparam real DAC_SPAN = 0.29;       // of the frequency at mid-code
  localparam int HALF_STEP = 124;        // half of ln(1.07) / (0.29 / 1024) codes
  localparam int CONVERSION_CYCLES = 36;

  logic       run = 1'b0;
  logic       abort = 1'b0;
  logic       faster = 1'b0;
  logic       done = 1'b0;
  wire  [3:0] band;
  wire  [9:0] code;
  wire        start;
  wire        busy;
  wire        finished;
  wire        cal_fail;
  wire        timed_out;

  rentrack_band_search dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .run(run),
    .abort(abort),
    .half_step(10'(HALF_STEP)),
    .faster(faster),
    .done(done),
    .band(band),
    .code(code),
    .start(start),
    .busy(busy),
    .finished(finished),
    .cal_fail(cal_fail),
    .timed_out(timed_out)
  );

  function automatic string failure_state;
    return $sformatf(" at %0t ns: band %0d code %0d cal_fail %b timed_out %b",
                     $time, band, code, cal_fail, timed_out);
  endfunction

  // RING AND FVC MODEL
  real target = 1.0;
  bit fvc_stalled = 1'b0;
  bit done_stuck = 1'b0;
  int conversions = 0;

  function automatic real frequency(input int b, input int c);
    return (BAND_RATIO ** b) * (1.0 + DAC_SPAN * (c - 512) / 1024.0);
  endfunction

  function automatic real needed_code(input int b);
    return 512.0 + (target / frequency(b, 512) - 1.0) * 1024.0 / DAC_SPAN;
  endfunction

  always @(posedge ref_clk) begin
    if (start) begin
      conversions++;
      if (!done_stuck)
        done <= 1'b0;
      if (!fvc_stalled)
        fork
          begin
            repeat (CONVERSION_CYCLES) @(posedge ref_clk);
            #3.3 faster = frequency(band, code) > target;
            #0.7 done = 1'b1;
          end
        join_none
    end
  end

  // SEARCH
  task automatic search(output int cycles);
    @(negedge ref_clk);
    run = 1'b1;
    @(negedge ref_clk);
    run = 1'b0;
    cycles = 1;
    while (!finished && cycles < 2000) begin
      @(negedge ref_clk);
      cycles++;
    end
    @(negedge ref_clk);
  endtask

  int cycles;
  int in_range = 0;
  int out_of_range = 0;
  real low_limit;
  real high_limit;
  real needed;
  real worst = 0.0;

  initial begin
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    check(band === 4'd0 && code === 10'd512 && !busy && !cal_fail, "reset state");

    low_limit = frequency(0, 0);
    high_limit = frequency(15, 1023);

    // sweep the target across and beyond the range
    for (int i = 0; i < 200; i++) begin
      target = 0.78 + i * 0.01273;
      conversions = 0;
      search(cycles);
      check(!busy && !timed_out, $sformatf("search ends, target %.4f", target));
      check(conversions == 5 || conversions == 6, $sformatf("%0d conversions", conversions));
      check(code === 10'd512, "mid-code after the search");
      if (target > low_limit && target < high_limit) begin
        in_range++;
        needed = needed_code(band);
        if (band != 4'd0 && band != 4'd15 && (needed - 512.0 > worst || 512.0 - needed > worst))
          worst = (needed > 512.0) ? needed - 512.0 : 512.0 - needed;
        check(!cal_fail, $sformatf("reachable target %.4f", target));
        check(needed >= 0.0 && needed <= 1023.0, $sformatf("code in range, target %.4f", target));
        if (band != 4'd0)
          check(needed >= 512.0 - HALF_STEP - 2, $sformatf("nearest band from above, target %.4f", target));
        if (band != 4'd15)
          check(needed <= 512.0 + HALF_STEP + 2, $sformatf("nearest band from below, target %.4f", target));
      end else begin
        out_of_range++;
        check(cal_fail === 1'b1, $sformatf("unreachable target %.4f", target));
        check(band === ((target < low_limit) ? 4'd0 : 4'd15), "nearest end band on failure");
      end
    end
    check(in_range > 150 && out_of_range > 4, "sweep covered both cases");
    $display("targets in range %0d, out of range %0d, worst distance from mid-code %.1f codes",
             in_range, out_of_range, worst);

    // stalled divider: no conversion ever completes
    target = 1.5;
    fvc_stalled = 1'b1;
    search(cycles);
    check(cal_fail === 1'b1 && timed_out === 1'b1, "timeout raises cal_fail");
    check(cycles <= 16 + 64 + 4, $sformatf("timeout after %0d cycles", cycles));

    // done stuck high counts as stalled
    fvc_stalled = 1'b0;
    done_stuck = 1'b1;
    done = 1'b1;
    search(cycles);
    check(cal_fail === 1'b1 && timed_out === 1'b1, "done stuck high times out");
    done_stuck = 1'b0;

    // abort leaves the search without a result
    target = 2.0;
    @(negedge ref_clk);
    run = 1'b1;
    @(negedge ref_clk);
    run = 1'b0;
    repeat (70) @(negedge ref_clk);
    abort = 1'b1;
    @(negedge ref_clk);
    abort = 1'b0;
    check(!busy && !finished && !cal_fail && !timed_out, "abort ends the search quietly");
    repeat (100) @(negedge ref_clk);
    check(!busy, "aborted search stays idle");

    // a new request restarts a search that is under way
    target = 2.0;
    @(negedge ref_clk);
    run = 1'b1;
    @(negedge ref_clk);
    run = 1'b0;
    repeat (70) @(negedge ref_clk);
    target = 1.2;
    conversions = 0;
    search(cycles);
    check(!cal_fail && !timed_out, "restarted search succeeds");
    needed = needed_code(band);
    check(needed > 512.0 - HALF_STEP - 2 && needed < 512.0 + HALF_STEP + 2, "restarted search result");

    report_and_finish();
  end

  initial watchdog(20ms);

endmodule
