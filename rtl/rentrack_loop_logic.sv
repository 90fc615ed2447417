// Loop logic for the transistor loop bench: fixed band, the integral path, lock detector and line control.
`timescale 1ns / 1ps

// ref is a SystemVerilog keyword, so that port is an escaped identifier.
module rentrack_loop_logic #(
  parameter int PRESET_CODE = 512,
  parameter int PRESET_BAND = 8,
  parameter int KI_SHIFT = 4,     // pull-in
  parameter int TRACK_SHIFT = 4   // once lock is flagged, as the logic's reset KI register
) (
  input  logic        \ref ,
  input  logic        rst_n,
  input  logic        early,
  input  logic        div,
  output logic [3:0]  band,
  output logic [30:0] therm,
  output logic [4:0]  bin,
  output logic [2:0]  fine,
  output logic        line_short  // ring's line filters, shorted outside lock
);

  localparam logic [3:0] BAND_BITS = PRESET_BAND[3:0];
  localparam logic [3:0] SHIFT_BITS = KI_SHIFT[3:0];
  localparam logic [3:0] TRACK_BITS = TRACK_SHIFT[3:0];
  localparam int STEER_CODES = 32;  // codes a missing or extra divider edge moves the level

  assign band = BAND_BITS;

  logic [19:0] level;
  logic [9:0] code;
  logic locked;
  logic lock_lost;
  logic dropping;
  logic steer;
  logic signed [8:0] edge_error;
  logic signed [23:0] nudge;
  logic [19:0] seen_level;

  assign nudge = steer ? 24'(edge_error * STEER_CODES) <<< 10 : '0;

  rentrack_integral #(
    .RESET_CODE(PRESET_CODE)
  ) integral (
    .ref_clk(\ref ),
    .rst_n(rst_n),
    .early(early),
    .hold(1'b0),
    .ki_shift(locked ? TRACK_BITS : SHIFT_BITS),
    .nudge(nudge),
    .load(dropping),
    .load_level(seen_level),
    .level(level),
    .code(code),
    .therm(therm),
    .bin(bin),
    .fine(fine)
  );

  // LOCK
  // The logic's reset windows: early count within 8 of half to declare, within 4 of an end to lose.
  rentrack_lock_detect lock_detect (
    .ref_clk(\ref ),
    .rst_n(rst_n),
    .active(1'b1),
    .early(early),
    .div(div),
    .balance_window(4'd8),
    .far_window(4'd4),
    .locked(locked),
    .lock_lost(lock_lost),
    .dropping(dropping),
    .steer(steer),
    .edge_error(edge_error)
  );

  // LINE FILTERS
  rentrack_line_control #(
    .RESET_CODE(PRESET_CODE)
  ) line_control (
    .ref_clk(\ref ),
    .rst_n(rst_n),
    .locked(locked),
    .level(level),
    .line_short(line_short),
    .seen_level(seen_level)
  );

endmodule
