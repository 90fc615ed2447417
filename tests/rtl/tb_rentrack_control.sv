// Self-checking testbench of the registers, the drift flag and the lock detector.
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
  wire  [3:0] pull_in_shift, tracking_shift, balance_window, spread_window;
  wire        divide_written;
  wire        refused;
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
    .spread_window(spread_window),
    .divide_written(divide_written),
    .locked(status_in[0]),
    .cal_fail(status_in[1]),
    .timed_out(status_in[2]),
    .drift(status_in[3]),
    .codes_valid(status_in[4]),
    .busy(status_in[6]),
    .band(band_in),
    .code(code_in),
    .refused(refused)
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

  // LOCK DETECTOR
  logic       active = 1'b0;
  logic       early = 1'b0;
  logic [9:0] lock_code = 10'd512;
  logic [3:0] balance = 4'd8;
  logic [3:0] spread = 4'd4;
  wire        locked;
  wire        lock_lost;
  int lost_pulses = 0;

  rentrack_lock_detect lock_detect (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .active(active),
    .early(early),
    .code(lock_code),
    .balance_window(balance),
    .spread_window(spread),
    .locked(locked),
    .lock_lost(lock_lost)
  );

  always @(posedge ref_clk)
    if (lock_lost === 1'b1)
      lost_pulses++;

  // early pattern: period cycles long, ones of them high
  task automatic pattern(input int count, input int period, input int ones, input int code_swing);
    for (int i = 0; i < count; i++) begin
      @(negedge ref_clk);
      early = (i % period) < ones;
      lock_code = 10'd512 + ((i % 2) ? code_swing : 0);
    end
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
    check(value === 8'h64, "Ki resets to 1/16 pull-in, 1/64 tracking");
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
    check(balance_window === 4'hc && spread_window === 4'h5, "lock windows");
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

    // lock: alternating early and a still code lock after two windows
    active = 1'b1;
    pattern(100, 2, 1, 0);
    check(!locked, "no lock after one window");
    pattern(100, 2, 1, 0);
    check(locked === 1'b1, "lock after two balanced windows");

    // loss of lock: early stuck high for two windows
    pattern(64, 1, 1, 0);
    check(locked === 1'b1, "lock kept through one bad window");
    pattern(100, 1, 1, 0);
    check(!locked && lost_pulses == 1, "lock lost after two bad windows");

    // imbalance just inside and just outside the window (8 of 64)
    pattern(256, 64, 32 + 8, 0);
    check(locked === 1'b1, "imbalance of 8 locks");
    pattern(256, 64, 32 + 9, 0);
    check(!locked, "imbalance of 9 loses lock");

    // code spread just inside and just outside the window (4 codes)
    pattern(256, 2, 1, 4);
    check(locked === 1'b1, "spread of 4 locks");
    pattern(256, 2, 1, 5);
    check(!locked && lost_pulses == 3, "spread of 5 loses lock");

    // inactive clears lock
    pattern(256, 2, 1, 0);
    check(locked === 1'b1, "relock");
    active = 1'b0;
    @(negedge ref_clk);
    check(!locked && lost_pulses == 3, "inactive clears lock without a loss pulse");

    report_and_finish();
  end

endmodule
