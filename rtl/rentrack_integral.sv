// Integral path: bang-bang accumulator, sigma-delta dither and the DAC word split.
`timescale 1ns / 1ps

module rentrack_integral #(
  parameter int RESET_CODE = 512  // integer part at reset, zero fraction
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,       // retimed on ref_clk's falling edge
  input  logic        hold,
  input  logic [3:0]  ki_shift,    // Ki = 2^-ki_shift LSB, 4..10
  input  logic signed [23:0] nudge,  // added to the step, 10.10 fixed point
  input  logic        load,
  input  logic [19:0] load_level,  // 10.10 fixed point
  output logic [19:0] level,       // 10.10 fixed point
  output logic [9:0]  code,        // integer part of the DAC word
  output logic [30:0] therm,
  output logic [4:0]  bin,
  output logic [2:0]  fine         // 1/2, 1/4 and 1/8 LSB
);

  localparam int WORD_BITS = 13;
  localparam int WORD_SHIFT = 20 - WORD_BITS;
  localparam int MODULATOR_BITS = 6;
  localparam logic [19:0] LEVEL_MAX = '1;  // 1023 + 1023/1024, so the word reaches 1023 + 7/8
  localparam logic signed [25:0] LEVEL_TOP = {6'd0, LEVEL_MAX};
  localparam logic [9:0] RESET_CODE_BITS = RESET_CODE[9:0];

  // a shift rather than a loop, which Icarus runs several times faster
  function automatic logic [30:0] thermometer(input logic [4:0] count);
    thermometer = ~(31'h7fff_ffff << count);
  endfunction

  // STEP SIZE
  logic [3:0] shift;
  logic [10:0] step;

  always_comb begin
    if (ki_shift < 4'd4)
      shift = 4'd4;
    else if (ki_shift > 4'd10)
      shift = 4'd10;
    else
      shift = ki_shift;
    step = 11'd1 << (4'd10 - shift);
  end

  // ACCUMULATOR
  // early is sampled on the rising edge, half a cycle after the retime flop moved it, so it
  // only picks between two sums formed beforehand. Each adds the nudge to the step and
  // saturates at either end of the level.
  function automatic logic [19:0] saturated(input logic signed [25:0] value);
    if (value < 0)
      saturated = 20'd0;
    else if (value > LEVEL_TOP)
      saturated = LEVEL_MAX;
    else
      saturated = value[19:0];
  endfunction

  logic signed [25:0] wide_level;
  logic signed [25:0] wide_step;
  logic signed [25:0] wide_nudge;
  logic signed [25:0] raised;
  logic signed [25:0] lowered;

  assign wide_level = $signed({6'd0, level});
  assign wide_step = $signed({15'd0, step});
  assign wide_nudge = $signed({{2{nudge[23]}}, nudge});
  assign raised = wide_level + wide_nudge + wide_step;
  assign lowered = wide_level + wide_nudge - wide_step;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      level <= {RESET_CODE_BITS, 10'd0};
    else if (load)
      level <= load_level;
    else if (!hold)
      level <= early ? saturated(lowered) : saturated(raised);
  end

  // MODULATOR AND DAC WORD
  // Runs on the falling edge so the DAC moves away from the phase detectors' edge. The
  // 13-bit word is level[19:7], and the residue takes level[6:1], so the dither is 1/8 LSB.
  logic [MODULATOR_BITS-1:0] residue;
  logic [MODULATOR_BITS:0] sum;
  logic [WORD_BITS:0] carried;
  logic [WORD_BITS-1:0] next_word;

  assign sum = {1'b0, residue} + {1'b0, level[WORD_SHIFT-1 -: MODULATOR_BITS]};
  assign carried = {1'b0, level[19:WORD_SHIFT]} + {{WORD_BITS{1'b0}}, sum[MODULATOR_BITS]};
  assign next_word = carried[WORD_BITS] ? {WORD_BITS{1'b1}} : carried[WORD_BITS-1:0];

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= '0;
      code <= RESET_CODE_BITS;
      therm <= thermometer(RESET_CODE_BITS[9:5]);
      bin <= RESET_CODE_BITS[4:0];
      fine <= '0;
    end else begin
      residue <= sum[MODULATOR_BITS-1:0];
      code <= next_word[12:3];
      therm <= thermometer(next_word[12:8]);
      bin <= next_word[7:3];
      fine <= next_word[2:0];
    end
  end

endmodule
