// Register block: settings, status and code readback over the byte bus.
`timescale 1ns / 1ps

module rentrack_registers (
  input  logic       ref_clk,
  input  logic       rst_n,

  // BUS
  input  logic       write,
  input  logic [3:0] address,
  input  logic [7:0] write_data,
  output logic [7:0] read_data,

  // SETTINGS
  output logic       enable,
  output logic       standby,
  output logic       hold,
  output logic       band_override,
  output logic [3:0] override_band,
  output logic [4:0] divide,          // N, 13..18
  output logic [3:0] pull_in_shift,   // Ki = 2^-shift LSB, 4..10
  output logic [3:0] tracking_shift,
  output logic [3:0] balance_window,
  output logic [3:0] far_window,
  output logic       divide_written,  // pulse on every accepted write to N

  // STATUS
  input  logic       locked,
  input  logic       lock_lost,
  input  logic       cal_fail,
  input  logic       timed_out,
  input  logic       drift,
  input  logic       codes_valid,
  input  logic       busy,
  input  logic [3:0] band,
  input  logic [9:0] code,
  output logic       refused,
  output logic       lost            // lock dropped since last cleared
);

  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] DIVIDE = 4'd1;
  localparam logic [3:0] KI = 4'd2;
  localparam logic [3:0] LOCK = 4'd3;
  localparam logic [3:0] BAND = 4'd4;
  localparam logic [3:0] STATUS = 4'd5;
  localparam logic [3:0] BAND_READ = 4'd6;
  localparam logic [3:0] CODE_HIGH = 4'd7;
  localparam logic [3:0] CODE_LOW = 4'd8;

  logic divide_ok;
  logic ki_ok;

  assign divide_ok = write_data >= 8'd13 && write_data <= 8'd18;
  assign ki_ok = write_data[3:0] >= 4'd4 && write_data[3:0] <= 4'd10
              && write_data[7:4] >= 4'd4 && write_data[7:4] <= 4'd10;

  // WRITES
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0;
      standby <= 1'b0;
      hold <= 1'b0;
      band_override <= 1'b0;
      override_band <= 4'd8;
      divide <= 5'd16;
      pull_in_shift <= 4'd4;
      tracking_shift <= 4'd4;
      balance_window <= 4'd8;
      far_window <= 4'd4;
      divide_written <= 1'b0;
      refused <= 1'b0;
      lost <= 1'b0;
    end else begin
      divide_written <= 1'b0;
      if (write) begin
        case (address)
          CONTROL: {band_override, hold, standby, enable} <= write_data[3:0];
          DIVIDE: begin
            if (divide_ok) begin
              divide <= write_data[4:0];
              divide_written <= 1'b1;
            end else
              refused <= 1'b1;
          end
          KI: begin
            if (ki_ok)
              {tracking_shift, pull_in_shift} <= write_data;
            else
              refused <= 1'b1;
          end
          LOCK: {far_window, balance_window} <= write_data;
          BAND: override_band <= write_data[3:0];
          STATUS: begin
            if (write_data[5])
              refused <= 1'b0;
            if (write_data[7])
              lost <= 1'b0;
          end
          default: refused <= 1'b1;
        endcase
      end

      // A loss in the cycle of a clearing write stays flagged.
      if (lock_lost)
        lost <= 1'b1;
    end
  end

  // READBACK
  logic [7:0] code_high;
  logic [7:0] code_low;

  assign code_high = code[9:2];
  assign code_low = {6'd0, code[1:0]};

  always_comb begin
    case (address)
      CONTROL:   read_data = {4'd0, band_override, hold, standby, enable};
      DIVIDE:    read_data = {3'd0, divide};
      KI:        read_data = {tracking_shift, pull_in_shift};
      LOCK:      read_data = {far_window, balance_window};
      BAND:      read_data = {4'd0, override_band};
      STATUS:    read_data = {lost, busy, refused, codes_valid, drift, timed_out, cal_fail, locked};
      BAND_READ: read_data = {4'd0, band};
      CODE_HIGH: read_data = code_high;
      CODE_LOW:  read_data = code_low;
      default:   read_data = 8'd0;
    endcase
  end

endmodule
