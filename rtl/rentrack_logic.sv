// Loop logic: registers, sequencer, band search, integral path, lock detector and line control.
`timescale 1ns / 1ps

// ref is a SystemVerilog keyword, so that port is an escaped identifier.
module rentrack_logic #(
  parameter int HALF_STEP = 124,     // half a band step in DAC codes
  parameter int BIAS_CYCLES = 480,
  parameter int FAST_START_CYCLES = 440,
  parameter int RING_CYCLES = 16,
  parameter int WAKE_RING_CYCLES = 12,
  parameter int RELEASE_CYCLES = 2
) (
  input  logic        \ref ,
  input  logic        rst_n,

  // BUS
  input  logic        write,
  input  logic [3:0]  address,
  input  logic [7:0]  write_data,
  output logic [7:0]  read_data,

  // LOOP
  input  logic        early,
  input  logic        div,           // divider output, for the lock detector
  input  logic        faster,
  input  logic        done,
  output logic [3:0]  band,
  output logic [30:0] therm,
  output logic [4:0]  bin,
  output logic [2:0]  fine,          // 1/2, 1/4 and 1/8 LSB
  output logic [2:0]  swallow,       // S = N - 12
  output logic        bias_enable,
  output logic        fast_start,    // shorts the tuning filters' resistors
  output logic        ring_enable,
  output logic        divider_reset,
  output logic        loop_enable,   // PFD and pump
  output logic        fvc_enable,
  output logic        fvc_start,
  output logic        line_short     // ring's line filters shorted, high outside lock
);

  // REGISTERS
  logic enable, standby, hold, band_override;
  logic [3:0] override_band;
  logic [4:0] divide;
  logic [3:0] pull_in_shift, tracking_shift, balance_window, far_window;
  logic divide_written;
  logic refused;
  logic locked, lock_lost, dropping, lost, drift;
  logic codes_valid;
  logic search_busy, search_finished, cal_fail, timed_out;
  logic [3:0] search_band;
  logic [9:0] search_code;
  logic [19:0] level;
  logic [9:0] code;

  rentrack_registers registers (
    .ref_clk(\ref ),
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
    .locked(locked),
    .lock_lost(lock_lost),
    .cal_fail(cal_fail),
    .timed_out(timed_out),
    .drift(drift),
    .codes_valid(codes_valid),
    .busy(search_busy),
    .band(band),
    .code(code),
    .refused(refused),
    .lost(lost)
  );

  assign swallow = 3'(divide - 5'd12);

  // SEQUENCER
  logic search_run, search_abort;

  rentrack_sequencer #(
    .BIAS_CYCLES(BIAS_CYCLES),
    .FAST_START_CYCLES(FAST_START_CYCLES),
    .RING_CYCLES(RING_CYCLES),
    .WAKE_RING_CYCLES(WAKE_RING_CYCLES),
    .RELEASE_CYCLES(RELEASE_CYCLES)
  ) sequencer (
    .ref_clk(\ref ),
    .rst_n(rst_n),
    .enable(enable),
    .standby(standby),
    .divide_written(divide_written),
    .search_finished(search_finished),
    .search_cal_fail(cal_fail),
    .bias_enable(bias_enable),
    .fast_start(fast_start),
    .ring_enable(ring_enable),
    .divider_reset(divider_reset),
    .loop_enable(loop_enable),
    .search_run(search_run),
    .search_abort(search_abort),
    .codes_valid(codes_valid)
  );

  // BAND SEARCH
  rentrack_band_search band_search (
    .ref_clk(\ref ),
    .rst_n(rst_n),
    .run(search_run),
    .abort(search_abort),
    .half_step(10'(HALF_STEP)),
    .faster(faster),
    .done(done),
    .band(search_band),
    .code(search_code),
    .start(fvc_start),
    .busy(search_busy),
    .finished(search_finished),
    .cal_fail(cal_fail),
    .timed_out(timed_out)
  );

  assign fvc_enable = search_busy;
  assign band = band_override ? override_band : search_band;

  // INTEGRAL PATH
  // The search's trial code is loaded every cycle while it runs, so the DAC follows it,
  // and mid-code is loaded as it finishes. When lock drops, the level the ring saw through
  // its filtered lines is loaded, so the ring keeps its current as the lines are shorted.
  // Outside lock a window with missing divider edges raises the level, and one with extra
  // edges lowers it, since the bang-bang decisions of a slipping ring can pull the wrong way.
  localparam logic [9:0] MID = 10'd512;
  localparam int STEER_CODES = 32;  // codes a missing or extra divider edge moves the level

  logic integral_load;
  logic [19:0] load_level;
  logic [19:0] seen_level;
  logic integral_hold;
  logic [3:0] ki_shift;
  logic steer;
  logic signed [8:0] edge_error;
  logic signed [23:0] nudge;

  assign integral_load = search_busy || search_finished || dropping;
  assign load_level = search_busy ? {search_code, 10'd0}
                    : search_finished ? {MID, 10'd0}
                    : seen_level;

  assign integral_hold = !loop_enable || hold;
  assign ki_shift = locked ? tracking_shift : pull_in_shift;
  assign nudge = steer ? 24'(edge_error * STEER_CODES) <<< 10 : '0;

  rentrack_integral integral (
    .ref_clk(\ref ),
    .rst_n(rst_n),
    .early(early),
    .hold(integral_hold),
    .ki_shift(ki_shift),
    .nudge(nudge),
    .load(integral_load),
    .load_level(load_level),
    .level(level),
    .code(),
    .therm(therm),
    .bin(bin),
    .fine(fine)
  );

  assign code = level[19:10];

  // LOCK AND DRIFT
  rentrack_lock_detect lock_detect (
    .ref_clk(\ref ),
    .rst_n(rst_n),
    .active(loop_enable),
    .early(early),
    .div(div),
    .balance_window(balance_window),
    .far_window(far_window),
    .locked(locked),
    .lock_lost(lock_lost),
    .dropping(dropping),
    .steer(steer),
    .edge_error(edge_error)
  );

  // LINE FILTERS
  // The ring's filtered lines would hold a code step or a wake for over a millisecond, so they
  // are shorted everywhere but in lock, where the tracking Ki moves the code slowly.
  rentrack_line_control line_control (
    .ref_clk(\ref ),
    .rst_n(rst_n),
    .locked(locked),
    .level(level),
    .line_short(line_short),
    .seen_level(seen_level)
  );

  rentrack_drift drift_flag (
    .ref_clk(\ref ),
    .rst_n(rst_n),
    .code(code),
    .drift(drift)
  );

endmodule
