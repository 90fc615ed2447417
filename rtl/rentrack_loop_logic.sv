// Loop logic for the transistor loop bench: fixed band and the integral path.
`timescale 1ns / 1ps

// ref is a SystemVerilog keyword, so that port is an escaped identifier.
module rentrack_loop_logic #(
  parameter int PRESET_CODE = 512,
  parameter int PRESET_BAND = 8,
  parameter int KI_SHIFT = 4
) (
  input  logic        \ref ,
  input  logic        rst_n,
  input  logic        early,
  output logic [3:0]  band,
  output logic [30:0] therm,
  output logic [4:0]  bin
);

  localparam logic [3:0] BAND_BITS = PRESET_BAND[3:0];
  localparam logic [3:0] SHIFT_BITS = KI_SHIFT[3:0];

  assign band = BAND_BITS;

  logic [19:0] level;
  logic [9:0] code;

  rentrack_integral #(
    .RESET_CODE(PRESET_CODE)
  ) integral (
    .ref_clk(\ref ),
    .rst_n(rst_n),
    .early(early),
    .hold(1'b0),
    .ki_shift(SHIFT_BITS),
    .load(1'b0),
    .load_level(20'd0),
    .level(level),
    .code(code),
    .therm(therm),
    .bin(bin)
  );

endmodule
