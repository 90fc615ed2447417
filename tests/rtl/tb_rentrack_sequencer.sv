// Self-checking testbench of the sequencer, standby and the codes-valid flag.
`timescale 1ns / 1ps

module tb_rentrack_sequencer;

  `include "checks.svh"

  localparam int SEARCH_CYCLES = 100;
  localparam int BIAS = 480;  // the sequencer's defaults
  localparam int FAST = 440;

  logic enable = 1'b0;
  logic standby = 1'b0;
  logic divide_written = 1'b0;
  logic search_finished = 1'b0;
  logic search_cal_fail = 1'b0;
  wire  bias_enable;
  wire  fast_start;
  wire  ring_enable;
  wire  divider_reset;
  wire  loop_enable;
  wire  search_run;
  wire  search_abort;
  wire  codes_valid;

  rentrack_sequencer dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .enable(enable),
    .standby(standby),
    .divide_written(divide_written),
    .search_finished(search_finished),
    .search_cal_fail(search_cal_fail),
    .bias_enable(bias_enable),
    .fast_start(fast_start),
    .ring_enable(ring_enable),
    .divider_reset(divider_reset),
    .loop_enable(loop_enable),
    .search_run(search_run),
    .search_abort(search_abort),
    .codes_valid(codes_valid)
  );

  function automatic string failure_state;
    return $sformatf(" at %0t ns: bias %b fast_start %b ring %b divider_reset %b loop %b codes_valid %b",
                     $time, bias_enable, fast_start, ring_enable, divider_reset, loop_enable, codes_valid);
  endfunction

  // SEARCH STAND-IN
  // Finishes SEARCH_CYCLES after each request, with the failure the test sets.
  bit fail_next = 1'b0;
  bit ignore_abort = 1'b0;
  int runs = 0;
  int aborts = 0;
  int remaining = 0;

  always @(posedge ref_clk) begin
    search_finished <= 1'b0;
    if (search_run) begin
      runs++;
      remaining = SEARCH_CYCLES;
    end else if (search_abort && !ignore_abort) begin
      aborts++;
      remaining = 0;
    end else if (remaining > 0) begin
      remaining--;
      if (remaining == 0) begin
        search_finished <= 1'b1;
        search_cal_fail <= fail_next;
      end
    end
  end

  // ORDER OF THE ENABLES
  time bias_at, ring_at, release_at, run_at, loop_at;

  always @(posedge bias_enable) bias_at = $time;
  always @(posedge ring_enable) ring_at = $time;
  always @(negedge divider_reset) release_at = $time;
  always @(posedge search_run) run_at = $time;
  always @(posedge loop_enable) loop_at = $time;

  // FAST START
  // High only inside the bias wait, where the bias is on and the ring still off.
  time fast_at, fast_end;
  int fast_rises = 0;
  int stray_fast = 0;

  always @(posedge fast_start) begin
    fast_rises++;
    fast_at = $time;
  end
  always @(negedge fast_start) fast_end = $time;
  always @(negedge ref_clk)
    if (fast_start !== 1'b0 && rst_n === 1'b1 && (fast_start !== 1'b1 || bias_enable !== 1'b1 || ring_enable !== 1'b0))
      stray_fast++;

  function automatic logic cold_fast_start(input int rises);
    return fast_rises == rises && fast_at == bias_at && fast_end - fast_at == FAST * 25 && ring_at - fast_end == (BIAS - FAST) * 25;
  endfunction

  task automatic wait_cycles(input int count);
    repeat (count) @(negedge ref_clk);
  endtask

  task automatic write_divide;
    @(negedge ref_clk);
    divide_written = 1'b1;
    @(negedge ref_clk);
    divide_written = 1'b0;
  endtask

  function automatic logic all_off;
    return !bias_enable && !ring_enable && divider_reset && !loop_enable;
  endfunction

  initial begin
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    check(all_off() && !codes_valid && fast_start === 1'b0, "reset state");

    // power-up runs a search, then closes the loop
    enable = 1'b1;
    wait_cycles(BIAS + 16 + 2 + 5);
    check(runs == 1, "search requested at power-up");
    check(!loop_enable, "loop open during the search");
    wait_cycles(SEARCH_CYCLES + 5);
    check(loop_enable && codes_valid, "loop closed with valid codes");
    check(bias_at < ring_at && ring_at < release_at && release_at < run_at && run_at < loop_at,
          "bias, ring, divider, search, loop in order");
    check(ring_at - bias_at == BIAS * 25 && release_at - ring_at == 16 * 25, "cold start: bias wait, ring 16 cycles");
    check(cold_fast_start(1), "cold start: fast_start with the bias, ending 40 cycles before the ring");

    // standby keeps the codes and wakes without a search
    standby = 1'b1;
    wait_cycles(3);
    check(all_off(), "standby turns everything off");
    check(codes_valid === 1'b1, "standby keeps the codes valid");
    standby = 1'b0;
    wait_cycles(12 + 2 + 3);
    check(runs == 1 && loop_enable, "wake with valid codes closes the loop without a search");
    check(ring_at == bias_at && release_at - ring_at == 12 * 25 && loop_at - release_at == 2 * 25,
          "short wake: ring with the bias, release 12 cycles later, loop 2 after that");
    check(fast_rises == 1, "short wake keeps fast_start low");

    // a write to N while locked starts a new search
    write_divide();
    wait_cycles(3);
    check(runs == 2 && !codes_valid && !loop_enable, "write to N restarts the search");
    wait_cycles(SEARCH_CYCLES + 5);
    check(loop_enable && codes_valid, "closed again after the new search");

    // a write to N during a search restarts it
    write_divide();
    wait_cycles(30);
    write_divide();
    wait_cycles(3);
    check(runs == 4 && !codes_valid, "write to N during a search restarts it");
    wait_cycles(SEARCH_CYCLES + 5);
    check(loop_enable && codes_valid, "closed after the restarted search");
    check(fast_rises == 1, "a search restart keeps fast_start low");

    // standby during a search leaves the codes invalid, and wake searches
    write_divide();
    wait_cycles(30);
    standby = 1'b1;
    wait_cycles(3);
    check(aborts == 1 && all_off() && !codes_valid, "standby aborts an unfinished search");
    wait_cycles(SEARCH_CYCLES + 5);
    check(!codes_valid, "aborted search never validates the codes");

    // a search that ends while asleep does not validate the codes either
    standby = 1'b0;
    wait_cycles(BIAS + 16 + 2 + 5);
    ignore_abort = 1'b1;
    standby = 1'b1;
    wait_cycles(SEARCH_CYCLES + 5);
    check(!codes_valid, "search ending in standby ignored");
    ignore_abort = 1'b0;
    standby = 1'b0;
    wait_cycles(BIAS + 16 + 2 + 5);
    check(runs == 7, "wake after an unfinished search searches");
    check(cold_fast_start(3), "wake after an unfinished search: fast_start as on a cold start");
    wait_cycles(SEARCH_CYCLES + 5);
    check(loop_enable && codes_valid, "closed after the wake search");

    // a write to N in standby makes the wake search
    standby = 1'b1;
    wait_cycles(3);
    write_divide();
    check(!codes_valid, "write to N in standby clears codes valid");
    standby = 1'b0;
    wait_cycles(BIAS + 16 + 2 + 5);
    check(runs == 8, "wake after a write to N searches");
    check(ring_at - bias_at == BIAS * 25 && release_at - ring_at == 16 * 25,
          "wake after a write to N: bias wait, ring 16 cycles");
    check(cold_fast_start(4), "wake after a write to N: fast_start as on a cold start");
    wait_cycles(SEARCH_CYCLES + 5);

    // a failed search keeps the loop open
    fail_next = 1'b1;
    write_divide();
    wait_cycles(SEARCH_CYCLES + 8);
    check(!loop_enable && !codes_valid && bias_enable && ring_enable, "failed search leaves the loop open");
    fail_next = 1'b0;
    write_divide();
    wait_cycles(SEARCH_CYCLES + 8);
    check(loop_enable && codes_valid && runs == 10, "a write to N retries after a failure");

    // disable is the same as standby
    enable = 1'b0;
    wait_cycles(3);
    check(all_off() && codes_valid, "disable turns everything off and keeps the codes");

    // enable with valid codes takes the short wake
    enable = 1'b1;
    wait_cycles(12 + 2 + 3);
    check(loop_enable && runs == 10 && ring_at == bias_at && release_at - ring_at == 12 * 25,
          "enable with valid codes: short wake");
    check(fast_rises == 4, "failed search, retry and short wake keep fast_start low");

    // a write to N on the wake's own edge takes the full path
    standby = 1'b1;
    wait_cycles(3);
    @(negedge ref_clk);
    standby = 1'b0;
    divide_written = 1'b1;
    @(negedge ref_clk);
    divide_written = 1'b0;
    wait_cycles(BIAS + 16 + 2 + 5);
    check(runs == 11 && ring_at - bias_at == BIAS * 25 && release_at - ring_at == 16 * 25,
          "write to N on the wake edge: full path and a search");
    check(cold_fast_start(5), "write to N on the wake edge: fast_start as on a cold start");
    check(stray_fast == 0, $sformatf("fast_start outside the bias wait in %0d cycles", stray_fast));

    report_and_finish();
  end

endmodule
