// Prints the DAC word after each falling edge with the accumulator held at +level, for the model.
`timescale 1ns / 1ps

module tb_rentrack_modulator;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        load = 1'b0;
  logic        hold = 1'b1;
  logic [19:0] load_level = '0;
  wire  [19:0] level;
  wire  [9:0]  code;
  wire  [30:0] therm;
  wire  [4:0]  bin;
  wire  [2:0]  fine;

  rentrack_integral dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .early(1'b0),
    .hold(hold),
    .ki_shift(4'd4),
    .load(load),
    .load_level(load_level),
    .level(level),
    .code(code),
    .therm(therm),
    .bin(bin),
    .fine(fine)
  );

  always #12.5 ref_clk = ~ref_clk;

  int value;
  int cycles;

  // Reset clears the residue, and the level is loaded on the first rising edge, before any
  // falling edge has run the modulator.
  initial begin
    if (!$value$plusargs("level=%d", value) || !$value$plusargs("cycles=%d", cycles)) begin
      $display("FAIL no +level or +cycles");
      $finish;
    end
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    load = 1'b1;
    load_level = value[19:0];
    @(posedge ref_clk);
    #1 load = 1'b0;
    repeat (cycles) begin
      @(negedge ref_clk);
      #1 $display("word %0d %0d", 8 * (32 * $countones(therm) + bin) + fine, code);
    end
    $display("level %0d", level);
    $finish;
  end

endmodule
