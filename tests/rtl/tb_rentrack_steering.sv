// Self-checking testbench of the loop logic's slip steering outside lock.
`timescale 1ns / 1ps

module tb_rentrack_steering;

  `include "checks.svh"

  localparam int WINDOW = 64;
  localparam int CODE = 1024;           // one DAC code in level units
  localparam int PULL_STEP = 64;        // Ki 1/16 while pulling in
  localparam int TRACK_STEP = 64;       // and once locked
  localparam logic [19:0] LEVEL_MAX = '1;

  logic        early = 1'b0;
  logic        div = 1'b0;
  wire  [3:0]  band;
  wire  [30:0] therm;
  wire  [4:0]  bin;
  wire  [2:0]  fine;
  wire         line_short;

  rentrack_loop_logic #(.PRESET_CODE(512)) dut (
    .\ref (ref_clk),
    .rst_n(rst_n),
    .early(early),
    .div(div),
    .band(band),
    .therm(therm),
    .bin(bin),
    .fine(fine),
    .line_short(line_short)
  );

  function automatic string failure_state;
    return $sformatf(" at %0t ns: level %.4f codes, locked %b, cycle %0d", $time, dut.level / 1024.0,
                     dut.locked, dut.lock_detect.cycle);
  endfunction

  // STIMULUS
  int seed = 3;

  `include "divider_pulses.svh"

  // The window's last rising edge is the one after the task returns. Early is ones of the
  // window's decisions, and last sets the decision taken on that edge.
  task automatic window_to_end(input int ones, input logic last, input int slip_edges = 1,
                               input int slip_cycles = 1, input int slip_start = 20);
    for (int i = 0; i < WINDOW; i++) begin
      @(negedge ref_clk);
      early = (i == WINDOW - 1) ? last : i < ones;
      pulses((i >= slip_start && i < slip_start + slip_cycles) ? slip_edges : 1);
    end
    #1;
  endtask

  task automatic window(input int ones, input int slip_edges = 1, input int slip_cycles = 1,
                        input int slip_start = 20);
    window_to_end(ones, ones == WINDOW, slip_edges, slip_cycles, slip_start);
    @(posedge ref_clk);
    #1;
  endtask

  function automatic logic [19:0] saturated(input longint value);
    if (value < 0)
      return 20'd0;
    if (value > LEVEL_MAX)
      return LEVEL_MAX;
    return value[19:0];
  endfunction

  // One window to its end with early low on that edge; the edge must move the level by the
  // step and codes of steering.
  task automatic moved_by(input int slip_edges, input int slip_cycles, input int codes, input string what,
                          input int slip_start = 20);
    longint start_level;
    logic [19:0] expected;
    window_to_end(32, 1'b0, slip_edges, slip_cycles, slip_start);
    check(dut.lock_detect.cycle === '1, {what, ": window end"});
    start_level = dut.level;
    expected = saturated(start_level + PULL_STEP + codes * CODE);
    @(posedge ref_clk);
    #1 check(dut.level === expected, $sformatf("%s: level %.4f from %.4f, expected %.4f", what,
                                                  dut.level / 1024.0, start_level / 1024.0, expected / 1024.0));
  endtask

  // CASES
  longint start_level;
  logic [19:0] expected;

  initial begin
    #1 rst_n = 1'b0;
    #10;
    @(posedge ref_clk);
    #1 rst_n = 1'b1;

    // the first window is only counted out, so its slip steers nothing
    moved_by(0, 1, 0, "63 edges in the first window");

    // steering while unlocked
    moved_by(0, 1, 32, "63 edges");
    moved_by(2, 1, -32, "65 edges");
    moved_by(0, 2, 64, "62 edges");
    moved_by(3, 2, -128, "68 edges");
    moved_by(1, 1, 0, "64 edges");

    // with early high on the window's last edge the step is down
    window_to_end(32, 1'b1, 0, 1);
    start_level = dut.level;
    @(posedge ref_clk);
    #1 check(dut.level === saturated(start_level - PULL_STEP + 32 * CODE), "63 edges with a step down");

    // saturation at the top, then at the bottom; the synchroniser's delay needs a window first
    window(32, 0, WINDOW, 0);
    moved_by(0, WINDOW, WINDOW * 32, "no divider edge", 0);
    check(dut.level === LEVEL_MAX, "no divider edge saturates at the top");
    window(32, 3, WINDOW, 0);
    moved_by(3, WINDOW, -2 * WINDOW * 32, "three divider edges a cycle", 0);
    check(dut.level === 20'd0, "three edges a cycle saturate at the bottom");

    // no steering in lock, and none on the edge where a slip drops it
    window(32);
    window(32);
    window_to_end(32, 1'b0);
    check(dut.locked === 1'b0 && dut.lock_detect.declare === 1'b1, "lock declared on the coming edge");
    start_level = dut.level;
    @(posedge ref_clk);
    #1 check(dut.locked === 1'b1 && dut.level === saturated(start_level + PULL_STEP), "the declaring edge steps at pull-in Ki");
    window_to_end(32, 1'b0);
    start_level = dut.level;
    @(posedge ref_clk);
    #1 check(dut.level === saturated(start_level + TRACK_STEP), "an exact window in lock steps only");
    window_to_end(32, 1'b0, 0, 1);
    check(dut.dropping === 1'b1, "a slip in lock drops it");
    expected = dut.seen_level;
    @(posedge ref_clk);
    #1 check(!dut.locked && dut.level === expected, "the dropping edge loads the seen level, no steering");

    // steering resumes in the next window
    moved_by(0, 1, 32, "63 edges after the drop");

    // a reset starts again with a window that is only counted out
    @(negedge ref_clk);
    rst_n = 1'b0;
    @(posedge ref_clk);
    #1 rst_n = 1'b1;
    moved_by(2, 1, 0, "65 edges in the first window after reset");
    moved_by(2, 1, -32, "65 edges in the second");

    report_and_finish();
  end

  initial watchdog(2ms);

endmodule
