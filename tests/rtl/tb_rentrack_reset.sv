// Reset test: every input starts unknown, and no output may stay unknown after reset.
`timescale 1ns / 1ps

module tb_rentrack_reset;

  logic        ref_clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        early = 1'bx;
  logic        div = 1'bx;
  logic        hold = 1'bx;
  logic [3:0]  ki_shift = 4'bx;
  logic [23:0] nudge = 'x;
  logic        load = 1'bx;
  logic [19:0] load_level = 'x;

  wire  [3:0]  band;
  wire  [30:0] therm;
  wire  [4:0]  bin;
  wire  [2:0]  fine;
  wire         line_short;
  wire  [19:0] level;
  wire  [9:0]  code;
  wire  [30:0] integral_therm;
  wire  [4:0]  integral_bin;
  wire  [2:0]  integral_fine;

  logic       write = 1'bx;
  logic [3:0] address = 4'bx;
  logic [7:0] write_data = 8'bx;
  logic       faster = 1'bx;
  logic       done = 1'bx;
  wire  [7:0]  read_data;
  wire  [3:0]  logic_band;
  wire  [30:0] logic_therm;
  wire  [4:0]  logic_bin;
  wire  [2:0]  logic_fine;
  wire  [2:0]  swallow;
  wire  [7:0]  enables;

  int unknowns = 0;
  int checks = 0;

  rentrack_loop_logic loop_logic (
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

  rentrack_integral integral (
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
    .therm(integral_therm),
    .bin(integral_bin),
    .fine(integral_fine)
  );

  rentrack_logic whole (
    .\ref (ref_clk),
    .rst_n(rst_n),
    .write(write),
    .address(address),
    .write_data(write_data),
    .read_data(read_data),
    .early(early),
    .div(div),
    .faster(faster),
    .done(done),
    .band(logic_band),
    .therm(logic_therm),
    .bin(logic_bin),
    .fine(logic_fine),
    .swallow(swallow),
    .bias_enable(enables[0]),
    .fast_start(enables[6]),
    .ring_enable(enables[1]),
    .divider_reset(enables[2]),
    .loop_enable(enables[3]),
    .fvc_enable(enables[4]),
    .fvc_start(enables[5]),
    .line_short(enables[7])
  );

  function automatic int unknown_bits(input logic [127:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic sample(input string when);
    int count;
    count = unknown_bits(band, 4) + unknown_bits(therm, 31) + unknown_bits(bin, 5) + unknown_bits(fine, 3) + unknown_bits(line_short, 1)
          + unknown_bits(level, 20) + unknown_bits(code, 10)
          + unknown_bits(integral_therm, 31) + unknown_bits(integral_bin, 5) + unknown_bits(integral_fine, 3)
          + unknown_bits(logic_band, 4) + unknown_bits(logic_therm, 31) + unknown_bits(logic_bin, 5)
          + unknown_bits(logic_fine, 3) + unknown_bits(swallow, 3) + unknown_bits(enables, 8);
    // read_data follows the address, so it is counted once the bus inputs are known.
    if (address !== 4'bx)
      count += unknown_bits(read_data, 8);
    if (count != 0)
      $display("%0d unknown output bits %s at %0t ns", count, when, $time);
    unknowns += count;
    checks++;
  endtask

  initial begin
    // unknown inputs, clock still
    #100;

    // reset asserted with the clock and data still unknown
    rst_n = 1'b0;
    #10 sample("in reset, clock unknown");

    // clock starts under reset
    ref_clk = 1'b0;
    repeat (8) #12.5 ref_clk = ~ref_clk;
    sample("in reset, clock running");

    // release with known inputs
    early = 1'b0;
    div = 1'b0;
    hold = 1'b0;
    ki_shift = 4'd4;
    nudge = '0;
    load = 1'b0;
    load_level = '0;
    write = 1'b0;
    address = 4'd5;
    write_data = 8'd0;
    faster = 1'b0;
    done = 1'b0;
    #3 rst_n = 1'b1;
    repeat (40) begin
      #12.5 ref_clk = ~ref_clk;
      sample("after release");
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
