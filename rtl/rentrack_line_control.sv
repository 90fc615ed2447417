// Line control: the ring's line-filter short and a digital copy of the filtered lines.
`timescale 1ns / 1ps

module rentrack_line_control #(
  parameter int RESET_CODE = 512  // the accumulator's reset code
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        locked,
  input  logic [19:0] level,       // accumulator, 10.10 fixed point
  output logic        line_short,  // ring's line filters shorted
  output logic [19:0] seen_level   // level the ring sees through its filters
);

  localparam int FRACTION_BITS = 18;  // time constant 2^18 / RATE cycles, 1.31 ms at 40 MHz
  localparam int RATE = 5;
  localparam int PASS_SHIFT = 5;      // about 2.7% of a step passes the filters at once
  localparam logic [9:0] RESET_CODE_BITS = RESET_CODE[9:0];

  // SHORT
  // Moved on the falling edge with the DAC word, so a level loaded on the edge that
  // clears locked reaches the ring as the lines close.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      line_short <= 1'b1;
    else
      line_short <= !locked;
  end

  // FILTERED COPY
  logic [20+FRACTION_BITS-1:0] seen_fine;
  logic [19:0] seen;
  logic signed [20:0] gap;
  logic signed [23:0] pull;

  assign seen = seen_fine[20+FRACTION_BITS-1:FRACTION_BITS];
  assign gap = $signed({1'b0, level}) - $signed({1'b0, seen});
  assign pull = 24'(RATE) * 24'(gap);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      seen_fine <= {RESET_CODE_BITS, 10'd0, FRACTION_BITS'(0)};
    else if (line_short)
      seen_fine <= {level, FRACTION_BITS'(0)};
    else
      seen_fine <= seen_fine + (20+FRACTION_BITS)'(pull);
  end

  // LEVEL AT THE RING
  logic signed [20:0] passed;

  assign passed = gap >>> PASS_SHIFT;
  assign seen_level = 20'($signed({1'b0, seen}) + passed);

endmodule
