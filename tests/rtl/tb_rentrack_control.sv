// Self-checking testbench of the registers and the drift flag.
`timescale 1ns / 1ps

module tb_rentrack_control;

  `include "checks.svh"

  function automatic string failure_state;
    return $sformatf(" at %0t ns", $time);
  endfunction

  // DRIFT
  logic [9:0] drift_code = 10'd512;
  wire        drift;

  rentrack_drift drift_flag (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .code(drift_code),
    .drift(drift)
  );

  // REGISTERS
  logic       write = 1'b0;
  logic [3:0] address = 4'd0;
  logic [7:0] write_data = 8'd0;
  wire  [7:0] read_data;
  wire        enable, standby, hold, band_override;
  wire  [3:0] override_band;
  wire  [4:0] divide;
  wire  [3:0] pull_in_shift, tracking_shift, balance_window, far_window;
  wire        divide_written;
  wire        refused;
  wire        lost;
  logic       lock_lost = 1'b0;
  logic [7:0] status_in = 8'd0;
  logic [3:0] band_in = 4'd0;
  logic [9:0] code_in = 10'd0;

  rentrack_registers registers (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .write(write),
    .address(address),
    .write_data(write_data),
    .read_data(read_data),
    .enable(enable),
    .standby(standby),
    .hold(hold),
    .band_override(band_override),
    .override_band(override_band),
    .divide(divide),
    .pull_in_shift(pull_in_shift),
    .tracking_shift(tracking_shift),
    .balance_window(balance_window),
    .far_window(far_window),
    .divide_written(divide_written),
    .locked(status_in[0]),
    .lock_lost(lock_lost),
    .cal_fail(status_in[1]),
    .timed_out(status_in[2]),
    .drift(status_in[3]),
    .codes_valid(status_in[4]),
    .busy(status_in[6]),
    .band(band_in),
    .code(code_in),
    .refused(refused),
    .lost(lost)
  );

  int divide_pulses = 0;

  always @(posedge ref_clk)
    if (divide_written === 1'b1)
      divide_pulses++;

  task automatic bus_write(input logic [3:0] where, input logic [7:0] value);
    @(negedge ref_clk);
    write = 1'b1;
    address = where;
    write_data = value;
    @(negedge ref_clk);
    write = 1'b0;
  endtask

  task automatic bus_read(input logic [3:0] where, output logic [7:0] value);
    @(negedge ref_clk);
    address = where;
    #1 value = read_data;
  endtask

  // CASES
  logic [9:0] drift_code_cases [8] = '{10'd0, 10'd204, 10'd205, 10'd512, 10'd818, 10'd819, 10'd1023, 10'd300};
  logic drift_expected [8] = '{1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0};
  logic [7:0] bad_divides [5] = '{8'd12, 8'd19, 8'd0, 8'd255, 8'd50};
  logic [7:0] value;

  initial begin
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;

    // drift edges
    foreach (drift_code_cases[i]) begin
      @(negedge ref_clk);
      drift_code = drift_code_cases[i];
      @(negedge ref_clk);
      check(drift === drift_expected[i], $sformatf("drift at code %0d", drift_code));
    end

    // register reset values
    bus_read(4'd1, value);
    check(value === 8'd16, "N resets to 16");
    bus_read(4'd2, value);
    check(value === 8'h44, "Ki resets to 1/16 in pull-in and tracking");
    bus_read(4'd3, value);
    check(value === 8'h48 && far_window === 4'd4 && balance_window === 4'd8, "lock windows reset to far 4, balance 8");
    bus_read(4'd5, value);
    check(value === 8'h00 && !lost, "status clear after reset");
    check(!refused, "no refusal after reset");

    // N in range is taken, every one of them
    for (int n = 13; n <= 18; n++) begin
      bus_write(4'd1, n[7:0]);
      bus_read(4'd1, value);
      check(value === n[7:0] && divide === n[4:0], $sformatf("N = %0d taken", n));
    end
    check(!refused, "in-range N not refused");
    check(divide_pulses == 6, "one write pulse for each accepted N");

    // N out of range is refused and flagged
    foreach (bad_divides[i]) begin
      bus_write(4'd1, bad_divides[i]);
      check(divide === 5'd18, $sformatf("N = %0d refused", bad_divides[i]));
    end
    check(refused === 1'b1, "refusal flagged");
    check(divide_pulses == 6, "refused N gives no write pulse");
    bus_read(4'd5, value);
    check(value[5] === 1'b1, "refusal in status");
    bus_write(4'd5, 8'h20);
    check(refused === 1'b0, "refusal cleared");

    // Ki range, both fields
    bus_write(4'd2, 8'hA4);
    check(pull_in_shift === 4'd4 && tracking_shift === 4'd10 && !refused, "Ki 1/16 and 1/1024 taken");
    bus_write(4'd2, 8'h34);
    check(tracking_shift === 4'd10 && refused === 1'b1, "tracking Ki 1/8 refused");
    bus_write(4'd5, 8'h20);
    bus_write(4'd2, 8'h6B);
    check(pull_in_shift === 4'd4 && refused === 1'b1, "pull-in Ki 1/2048 refused");
    bus_write(4'd5, 8'h20);

    // a write to a read-only or missing address is refused
    bus_write(4'd7, 8'h55);
    check(refused === 1'b1, "read-only address refused");
    bus_write(4'd5, 8'h20);
    bus_write(4'd12, 8'h55);
    check(refused === 1'b1, "missing address refused");
    bus_write(4'd5, 8'h20);

    // control, windows and override
    bus_write(4'd0, 8'h0d);
    check(enable && !standby && hold && band_override, "control bits");
    bus_write(4'd3, 8'h5c);
    check(balance_window === 4'hc && far_window === 4'h5, "lock windows");
    bus_read(4'd3, value);
    check(value === 8'h5c, "lock windows readback");
    bus_write(4'd4, 8'h03);
    check(override_band === 4'd3, "override band");

    // status and readback
    status_in = 8'b0101_1011;
    band_in = 4'd11;
    code_in = 10'd677;
    bus_read(4'd5, value);
    check(value === 8'b0101_1011, "status bits");
    bus_read(4'd6, value);
    check(value === 8'd11, "band readback");
    bus_read(4'd7, value);
    check(value === 8'(677 >> 2), "code readback, high bits");
    bus_read(4'd8, value);
    check(value === 8'(677 & 3), "code readback, low bits");

    // lost: set by a loss pulse, kept, cleared by bit 7 alone
    @(negedge ref_clk);
    lock_lost = 1'b1;
    @(negedge ref_clk);
    lock_lost = 1'b0;
    repeat (5) @(negedge ref_clk);
    status_in = 8'd0;
    bus_read(4'd5, value);
    check(value === 8'h80 && lost === 1'b1, "lost set by a loss pulse and kept");
    bus_write(4'd5, 8'h20);
    check(lost === 1'b1, "writing bit 5 leaves lost");
    bus_write(4'd5, 8'h80);
    bus_read(4'd5, value);
    check(value === 8'h00, "lost cleared by writing bit 7");

    // a loss in the cycle of the clearing write stays flagged
    @(negedge ref_clk);
    write = 1'b1;
    address = 4'd5;
    write_data = 8'h80;
    lock_lost = 1'b1;
    @(negedge ref_clk);
    write = 1'b0;
    lock_lost = 1'b0;
    check(lost === 1'b1, "loss beside a clearing write kept");
    bus_write(4'd5, 8'h80);
    check(lost === 1'b0, "then cleared");

    report_and_finish();
  end

endmodule
