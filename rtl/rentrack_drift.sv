// Drift flag: the code in the top or bottom fifth of the DAC.
`timescale 1ns / 1ps

module rentrack_drift #(
  parameter int LOW_LIMIT = 204,   // codes 0..204 are the bottom 20%
  parameter int HIGH_LIMIT = 819   // codes 819..1023 are the top 20%
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [9:0] code,
  output logic       drift
);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      drift <= 1'b0;
    else
      drift <= (code <= 10'(LOW_LIMIT)) || (code >= 10'(HIGH_LIMIT));
  end

endmodule
