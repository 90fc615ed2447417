// Bench wrapper that runs the loop logic and prints its DAC word each reference cycle.
`timescale 1ns / 1ps

module loop_probe #(
  parameter int PRESET_CODE = 512,
  parameter int PRESET_BAND = 8,
  parameter int KI_SHIFT = 4
) (
  input  logic        \ref ,
  input  logic        rst_n,
  input  logic        early,
  input  logic        div,
  output logic [3:0]  band,
  output logic [30:0] therm,
  output logic [4:0]  bin,
  output logic [2:0]  fine,
  output logic        line_short
);

  rentrack_loop_logic #(
    .PRESET_CODE(PRESET_CODE),
    .PRESET_BAND(PRESET_BAND),
    .KI_SHIFT(KI_SHIFT)
  ) logic_under_test (
    .\ref (\ref ),
    .rst_n(rst_n),
    .early(early),
    .div(div),
    .band(band),
    .therm(therm),
    .bin(bin),
    .fine(fine),
    .line_short(line_short)
  );

  // printed after the falling edge has registered the new word, from the first edge at which
  // the accumulator is known (the logic's first reset); the lock flag is printed as 1 only when set
  always @(negedge \ref )
    #0.2 if (!$isunknown(logic_under_test.level))
      $display("dac_code %0.3f %0d %0d %0d %0d %0d %0d", $realtime, $countones(therm) * 32 + bin, early, rst_n,
               logic_under_test.level, logic_under_test.locked === 1'b1, fine);

endmodule
