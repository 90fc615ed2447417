// Drives the loop bench's probe from an edge before its first reset, as the transistor run does.
`timescale 1ns / 1ps

module tb_loop_probe;

  logic ref_clk = 1'b1;
  logic rst_n = 1'b0;
  logic early = 1'b0;
  logic div = 1'b0;
  logic [3:0] band;
  logic [30:0] therm;
  logic [4:0] bin;
  logic [2:0] fine;

  loop_probe #(.PRESET_CODE(457), .PRESET_BAND(5)) probe (
    .\ref (ref_clk),
    .rst_n(rst_n),
    .early(early),
    .div(div),
    .band(band),
    .therm(therm),
    .bin(bin),
    .fine(fine)
  );

  // the first falling edge comes at 0.2 ns, before any rising edge has applied the reset
  initial begin
    #0.2 ref_clk = 1'b0;
    repeat (12) begin
      #12.5 ref_clk = 1'b1;
      #12.5 ref_clk = 1'b0;
    end
    $finish;
  end

  initial begin
    #40 rst_n = 1'b1;
  end

  always @(posedge ref_clk)
    early <= ~early;

endmodule
