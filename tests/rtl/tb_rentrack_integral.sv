// Self-checking testbench of the integral path.
`timescale 1ns / 1ps

module tb_rentrack_integral;

  `include "checks.svh"

  localparam logic [19:0] LEVEL_MAX = 20'hfffff;
  localparam logic [12:0] WORD_MAX = 13'h1fff;

  logic        early = 1'b0;
  logic        hold = 1'b0;
  logic [3:0]  ki_shift = 4'd4;
  logic signed [23:0] nudge = '0;
  logic        load = 1'b0;
  logic [19:0] load_level = '0;
  wire  [19:0] level;
  wire  [9:0]  code;
  wire  [30:0] therm;
  wire  [4:0]  bin;
  wire  [2:0]  fine;

  rentrack_integral #(.RESET_CODE(512)) dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .early(early),
    .hold(hold),
    .ki_shift(ki_shift),
    .nudge(nudge),
    .load(load),
    .load_level(load_level),
    .level(level),
    .code(code),
    .therm(therm),
    .bin(bin),
    .fine(fine)
  );

  // HELPERS
  function automatic string failure_state;
    return $sformatf(" at %0t ns: level %h code %0d therm %b bin %0d fine %0d", $time, level, code, therm, bin,
                     fine);
  endfunction

  function automatic int word;
    return 8 * (32 * $countones(therm) + bin) + fine;
  endfunction

  // early moves just after the falling edge, as the retime flop does.
  task automatic run(input int count, input logic value);
    @(negedge ref_clk);
    #1 early = value;
    repeat (count) @(posedge ref_clk);
    #1;
  endtask

  task automatic load_with(input logic [19:0] value);
    @(negedge ref_clk);
    #1 load = 1'b1;
    load_level = value;
    @(posedge ref_clk);
    #1 load = 1'b0;
  endtask

  task automatic next_fall;
    @(negedge ref_clk);
    #1;
  endtask

  function automatic logic [19:0] fixed(input int integer_part, input int fraction);
    return {integer_part[9:0], fraction[9:0]};
  endfunction

  // One rising edge with a nudge of codes on top of the step; the nudge is gone after it.
  task automatic nudged(input logic value, input int codes);
    @(negedge ref_clk);
    #1 early = value;
    nudge = 24'(codes * 1024);
    @(posedge ref_clk);
    #1 nudge = '0;
  endtask

  // EDGE MONITOR
  // Every DAC output change must land on a falling edge of ref_clk.
  time last_fall = 0;
  int output_changes = 0;
  int off_edge_changes = 0;

  always @(negedge ref_clk)
    last_fall = $time;

  always @(therm or bin or fine or code) begin
    if (rst_n === 1'b1) begin
      output_changes++;
      if (ref_clk !== 1'b0 || $time != last_fall) begin
        off_edge_changes++;
        $display("off-edge output change at %0t ns", $time);
      end
    end
  end

  // SEQUENCE
  int step;
  int word_sum;
  int ones;
  bit held;
  logic [19:0] previous;
  logic [9:0] value;

  initial begin
    // reset state
    #1 rst_n = 1'b0;
    #4;
    check(level === fixed(512, 0), "reset level");
    check(code === 10'd512, "reset code");
    check(therm === 31'h0000ffff && bin === 5'd0 && fine === 3'd0, "reset split");
    #25 rst_n = 1'b1;

    // one step for every Ki
    for (int k = 4; k <= 10; k++) begin
      ki_shift = k[3:0];
      step = 1 << (10 - k);
      load_with(fixed(512, 0));
      run(1, 1'b0);
      check(level === fixed(512, 0) + step, $sformatf("step up k=%0d", k));
      run(2, 1'b1);
      check(level === fixed(512, 0) - step, $sformatf("step down k=%0d", k));
    end

    // 16 steps of 1/16 make one LSB
    ki_shift = 4'd4;
    load_with(fixed(300, 0));
    run(16, 1'b0);
    check(level === fixed(301, 0), "16 steps up at k=4");
    run(32, 1'b1);
    check(level === fixed(299, 0), "32 steps down at k=4");

    // out-of-range shifts are held to the nearest end
    ki_shift = 4'd2;
    load_with(fixed(512, 0));
    run(1, 1'b0);
    check(level === fixed(512, 64), "k=2 acts as k=4");
    ki_shift = 4'd13;
    load_with(fixed(512, 0));
    run(1, 1'b0);
    check(level === fixed(512, 1), "k=13 acts as k=10");

    // early high only across the rising edge still counts as early
    ki_shift = 4'd4;
    load_with(fixed(512, 0));
    @(negedge ref_clk);
    #1 early = 1'b1;
    @(posedge ref_clk);
    #1 early = 1'b0;
    check(level === fixed(511, 960), "early sampled on the rising edge");

    // saturation at the top
    load_with(fixed(1021, 0));
    previous = level;
    for (int i = 0; i < 100; i++) begin
      run(1, 1'b0);
      if (level < previous)
        check(1'b0, "no wrap at the top");
      previous = level;
    end
    check(level === LEVEL_MAX, "top saturation level");
    held = 1'b1;
    repeat (70) begin
      next_fall;
      if (word() != WORD_MAX || code !== 10'd1023)
        held = 1'b0;
    end
    check(held, "word held at 1023 + 7/8 while the modulator carries");
    check(therm === {31{1'b1}} && bin === 5'd31 && fine === 3'd7, "top saturation split");
    run(1, 1'b1);
    check(level === fixed(1023, 959), "step down from the top");

    // saturation at the bottom
    load_with(fixed(2, 0));
    previous = level;
    for (int i = 0; i < 100; i++) begin
      run(1, 1'b1);
      if (level > previous)
        check(1'b0, "no wrap at the bottom");
      previous = level;
    end
    check(level === 20'd0, "bottom saturation level");
    next_fall;
    check(code === 10'd0, "bottom saturation code");
    check(therm === 31'd0 && bin === 5'd0 && fine === 3'd0, "bottom saturation split");
    run(1, 1'b0);
    check(level === fixed(0, 64), "step up from the bottom");

    // NUDGE
    // added to the step in either direction, then saturated as one sum
    ki_shift = 4'd4;
    load_with(fixed(512, 0));
    nudged(1'b0, 32);
    check(level === fixed(544, 64), "nudge of 32 codes with a step up");
    nudged(1'b1, 32);
    check(level === fixed(576, 0), "nudge of 32 codes with a step down");
    nudged(1'b0, -64);
    check(level === fixed(512, 64), "nudge of -64 codes with a step up");
    nudged(1'b1, -1);
    check(level === fixed(511, 0), "nudge of -1 code with a step down");
    ki_shift = 4'd10;
    nudged(1'b0, 191 * 32);
    check(level === LEVEL_MAX, "191 x 32 codes up saturate at the top");
    nudged(1'b1, -191 * 32);
    check(level === 20'd0, "191 x 32 codes down saturate at the bottom");
    load_with(fixed(40, 0));
    nudged(1'b0, -40);
    check(level === fixed(0, 1), "a nudge to the bottom keeps the step up");
    nudged(1'b1, 1);
    check(level === fixed(1, 0), "a nudge from the bottom with a step down");
    load_with(fixed(1000, 0));
    nudged(1'b0, 23);
    check(level === fixed(1023, 1), "a nudge to the top keeps the step");
    nudged(1'b1, 64 * 32);
    check(level === LEVEL_MAX, "64 x 32 codes from near the top saturate");
    nudged(1'b1, -(1 << 13));
    check(level === 20'd0, "the most negative nudge saturates at the bottom");
    nudged(1'b0, (1 << 13) - 1);
    check(level === LEVEL_MAX, "the largest nudge saturates at the top");

    // a load wins, and hold keeps the level
    ki_shift = 4'd4;
    @(negedge ref_clk);
    #1 load = 1'b1;
    load_level = fixed(300, 0);
    nudge = 24'(32 * 1024);
    @(posedge ref_clk);
    #1 load = 1'b0;
    nudge = '0;
    check(level === fixed(300, 0), "a load ignores the nudge");
    hold = 1'b1;
    nudged(1'b0, 32);
    check(level === fixed(300, 0), "hold ignores the nudge");
    hold = 1'b0;

    // full scale loads as it is
    load_with(20'hfffff);
    check(level === LEVEL_MAX, "load of full scale");

    // hold
    load_with(fixed(600, 512));
    hold = 1'b1;
    run(20, 1'b0);
    check(level === fixed(600, 512), "hold with early low");
    run(20, 1'b1);
    check(level === fixed(600, 512), "hold with early high");
    hold = 1'b0;

    // thermometer and binary split at every MSB boundary
    hold = 1'b1;
    for (int m = 0; m <= 32; m++) begin
      for (int offset = -1; offset <= 1; offset++) begin
        if (32 * m + offset >= 0 && 32 * m + offset <= 1023) begin
          value = 32 * m + offset;
          load_with(fixed(value, 0));
          next_fall;
          ones = $countones(therm);
          check(code === value, $sformatf("code %0d", value));
          check(ones == value[9:5] && therm === (31'h7fffffff >> (31 - value[9:5])),
                $sformatf("thermometer at code %0d", value));
          check(bin === value[4:0], $sformatf("binary at code %0d", value));
          check(32 * ones + bin == value, $sformatf("DAC weight at code %0d", value));
        end
      end
    end

    // fine bits: 1/2, 1/4 and 1/8 LSB, with no carry from the zero residue input
    for (int f = 0; f < 8; f++) begin
      load_with(fixed(700, 128 * f));
      held = 1'b1;
      repeat (8) begin
        next_fall;
        if (fine !== f[2:0] || code !== 10'd700)
          held = 1'b0;
      end
      check(held, $sformatf("fine bits for %0d/8 LSB", f));
    end

    // modulator over 64 cycles: exactly level[6:1] carries of 1/8 LSB, whatever the residue
    for (int f6 = 0; f6 < 64; f6++) begin
      for (int base = 0; base < 2; base++) begin
        value = base ? 10'd1022 : 10'd500;
        load_with(fixed(value, 16 * f6 + (7 * f6) % 16));
        word_sum = 0;
        repeat (64) begin
          next_fall;
          word_sum += word() - 8 * value;
        end
        check(word_sum == 64 * level[9:7] + level[6:1],
              $sformatf("modulator sum %0d for fraction %0d/1024 at %0d", word_sum, level[9:0], value));
      end
    end
    hold = 1'b0;

    check(off_edge_changes == 0, "outputs change on the falling edge only");
    check(output_changes > 1000, "edge monitor saw the outputs move");

    report_and_finish();
  end

  initial watchdog(2ms);

endmodule
