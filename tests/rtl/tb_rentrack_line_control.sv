// Self-checking testbench of the line control and of its load when the loop logic drops lock.
`timescale 1ns / 1ps

module tb_rentrack_line_control;

  `include "checks.svh"

  localparam int WINDOW = 64;
  localparam int TAU_CYCLES = 52429;    // 2^18 / 5
  localparam real SETTLED = 0.6321206;  // 1 - 1/e

  function automatic string failure_state;
    return $sformatf(" at %0t ns", $time);
  endfunction

  // LINE CONTROL ALONE
  logic        locked = 1'b0;
  logic [19:0] level = 20'd512 << 10;
  wire         line_short;
  wire  [19:0] seen_level;

  rentrack_line_control control (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .locked(locked),
    .level(level),
    .line_short(line_short),
    .seen_level(seen_level)
  );

  // LOOP LOGIC
  // Held in reset until its own cases, so its accumulator starts at the preset code.
  logic        loop_rst_n = 1'b1;
  logic        early = 1'b0;
  logic        div = 1'b0;
  wire  [3:0]  band;
  wire  [30:0] therm;
  wire  [4:0]  bin;
  wire  [2:0]  fine;
  wire         loop_short;

  rentrack_loop_logic loop_logic (
    .\ref (ref_clk),
    .rst_n(loop_rst_n),
    .early(early),
    .div(div),
    .band(band),
    .therm(therm),
    .bin(bin),
    .fine(fine),
    .line_short(loop_short)
  );

  function automatic int dac_code;
    return 32 * $countones(therm) + bin;
  endfunction

  // Every load on a dropping edge must take the level the ring saw just before it.
  int loads = 0;
  int wrong_loads = 0;

  always @(posedge ref_clk) begin
    logic was_dropping;
    logic [19:0] expected;
    was_dropping = loop_logic.dropping;
    expected = loop_logic.seen_level;
    #0.1;
    if (was_dropping === 1'b1) begin
      loads++;
      if (loop_logic.level !== expected)
        wrong_loads++;
    end
  end

  // STIMULUS
  int seed = 5;

  `include "divider_pulses.svh"

  task automatic window(input int ones, input int slip_edges = 1);
    for (int i = 0; i < WINDOW; i++) begin
      @(negedge ref_clk);
      early = i < ones;
      pulses(i == 20 ? slip_edges : 1);
    end
    @(posedge ref_clk);
    #1;
  endtask

  // CASES
  int first_seen;
  real fraction;
  logic [19:0] before_edge;
  logic [19:0] loaded;
  int code_before;
  int windows_run;

  initial begin
    #1 rst_n = 1'b0;
    loop_rst_n = 1'b0;
    #10;
    check(line_short === 1'b1 && loop_short === 1'b1, "reset: lines shorted");
    check(seen_level === 20'd512 << 10, "reset: seen at the reset code");
    @(posedge ref_clk);
    #1 rst_n = 1'b1;

    // shorted, seen follows the level at once
    level = 20'd700 << 10;
    @(posedge ref_clk);
    #1 check(seen_level === level, "shorted lines follow the level");

    // the short opens on the falling edge after lock, which comes on a rising edge
    @(posedge ref_clk);
    #0.1 locked = 1'b1;
    #1 check(line_short === 1'b1, "short held to the falling edge");
    @(negedge ref_clk);
    #0.1 check(line_short === 1'b0, "short opens on the falling edge");

    // a step of 100 codes: 1/32 passes at once, 1 - 1/e after the time constant
    @(negedge ref_clk);
    level = 20'd800 << 10;
    #0.1;
    check(seen_level - (20'd700 << 10) === (20'd100 << 10) >> 5, "1/32 of a step passes the filters at once");
    repeat (TAU_CYCLES) @(posedge ref_clk);
    #0.1 fraction = (real'(control.seen) - (700 << 10)) / (100 << 10);
    check(fraction > 0.99 * SETTLED && fraction < 1.01 * SETTLED,
          $sformatf("up step: %.4f after the time constant", fraction));
    $display("up step: %.5f of the step after %0d cycles", fraction, TAU_CYCLES);

    // and a step down from where it is
    @(negedge ref_clk);
    first_seen = control.seen;
    level = 20'd600 << 10;
    repeat (TAU_CYCLES) @(posedge ref_clk);
    #0.1 fraction = (first_seen - real'(control.seen)) / (first_seen - (600 << 10));
    check(fraction > 0.99 * SETTLED && fraction < 1.01 * SETTLED,
          $sformatf("down step: %.4f after the time constant", fraction));
    check(seen_level < control.seen && seen_level > level, "seen level between seen and level");

    // the short closes on the falling edge after lock drops
    @(posedge ref_clk);
    #0.1 locked = 1'b0;
    #1 check(line_short === 1'b0, "short held open to the falling edge");
    @(negedge ref_clk);
    #0.1 check(line_short === 1'b1, "short closes on the falling edge");
    @(posedge ref_clk);
    #1 check(seen_level === level, "shorted again, seen follows the level");

    // LOOP LOGIC: lock, a slow rise of the level, then a slip
    @(posedge ref_clk);
    #1 loop_rst_n = 1'b1;
    windows_run = 0;
    while (loop_logic.locked !== 1'b1 && windows_run < 8) begin
      window(32);
      windows_run++;
    end
    check(loop_logic.locked === 1'b1, $sformatf("loop logic locked after %0d windows", windows_run));
    repeat (200) window(24);
    check(loop_logic.locked === 1'b1 && loop_short === 1'b0, "lock held through the rise");
    check(loop_logic.level - loop_logic.seen_level > 20'd3 << 10,
          $sformatf("level %0d ahead of seen level %0d", loop_logic.level, loop_logic.seen_level));
    code_before = dac_code();

    for (int i = 0; i < WINDOW - 1; i++) begin
      @(negedge ref_clk);
      early = i < 32;
      pulses(i == 20 ? 0 : 1);
    end
    @(negedge ref_clk);
    early = 1'b0;
    pulses(1);
    #1 check(loop_logic.dropping === 1'b1, "dropping in the slip window's last cycle");
    before_edge = loop_logic.seen_level;
    @(posedge ref_clk);
    #0.1 loaded = loop_logic.level;
    check(loaded === before_edge, "seen level loaded on the dropping edge");
    $display("slip: DAC code %0d, level loaded %.3f codes", code_before, loaded / 1024.0);
    check(!loop_logic.locked && loop_short === 1'b0, "lines still open after the rising edge");
    check(dac_code() == code_before || dac_code() == code_before + 1 || dac_code() == code_before - 1,
          "DAC word held to the falling edge");
    @(negedge ref_clk);
    #0.1 check(loop_short === 1'b1, "lines shorted on the next falling edge");
    check(dac_code() >= loaded[19:10] && dac_code() <= loaded[19:10] + 1,
          $sformatf("DAC code %0d on the loaded level %0d on that edge", dac_code(), loaded[19:10]));
    check(code_before - dac_code() >= 3, $sformatf("DAC code moved from %0d to %0d", code_before, dac_code()));

    // lock again, then eight far windows load the same way
    windows_run = 0;
    while (loop_logic.locked !== 1'b1 && windows_run < 8) begin
      window(32);
      windows_run++;
    end
    repeat (7) window(62);
    check(loop_logic.locked === 1'b1, "seven far windows keep the loop logic's lock");
    window(62);
    check(!loop_logic.locked, "eight far windows lose the loop logic's lock");
    check(loads == 2 && wrong_loads == 0, $sformatf("%0d loads, %0d wrong", loads, wrong_loads));

    report_and_finish();
  end

  initial watchdog(20ms);

endmodule
