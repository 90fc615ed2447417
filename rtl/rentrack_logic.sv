// Control pieces of the loop logic: band search, registers, drift, lock and sequencer.
`timescale 1ns / 1ps

module rentrack_band_search #(
  parameter int SETTLE_CYCLES = 16,   // ring settling after each band or code change
  parameter int TIMEOUT_CYCLES = 64,  // from start to done
  parameter int MID_CODE = 512
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       run,        // one-cycle request
  input  logic       abort,      // back to idle without a result
  input  logic [9:0] half_step,  // half a band step in DAC codes
  input  logic       faster,     // from the comparator, asynchronous
  input  logic       done,       // from the FVC, asynchronous
  output logic [3:0] band,
  output logic [9:0] code,
  output logic       start,      // one-cycle conversion request to the FVC
  output logic       busy,
  output logic       finished,   // one-cycle pulse at the end of a search
  output logic       cal_fail,
  output logic       timed_out
);

  localparam logic [9:0] MID = MID_CODE[9:0];

  typedef enum logic [2:0] {
    BINARY,      // four decisions at mid-code
    LOW_CHECK,   // band 0 at mid-code, never tried by the binary steps
    LOW_END,     // band 0 at code 0
    HIGH_END,    // band 15 at full code
    NEAREST      // band above at half a band step below mid-code
  } decision_t;

  typedef enum logic [1:0] {IDLE, SETTLE, CONVERT} state_t;

  state_t state;
  decision_t decision;
  logic [1:0] bit_index;
  logic [3:0] result;
  logic [6:0] count;

  // SYNCHRONIZERS
  // done passes one flop more than faster, so faster has settled when done is seen.
  logic [3:0] done_sync;
  logic [1:0] faster_sync;
  logic done_rise;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      done_sync <= '0;
      faster_sync <= '0;
    end else begin
      done_sync <= {done_sync[2:0], done};
      faster_sync <= {faster_sync[0], faster};
    end
  end

  assign done_rise = done_sync[2] & ~done_sync[3];

  // TRIAL SETTINGS
  logic [3:0] trial_band;
  logic [9:0] trial_code;

  always_comb begin
    trial_band = result;
    trial_code = MID;
    case (decision)
      BINARY:    trial_band = result | (4'b1000 >> bit_index);
      LOW_CHECK: trial_band = 4'd0;
      LOW_END: begin
        trial_band = 4'd0;
        trial_code = 10'd0;
      end
      HIGH_END: begin
        trial_band = 4'd15;
        trial_code = 10'd1023;
      end
      NEAREST: begin
        trial_band = result + 4'd1;
        trial_code = (half_step > MID) ? 10'd0 : MID - half_step;
      end
      default: ;
    endcase
  end

  // SEARCH
  // A request restarts the search from any state.
  logic fast;
  assign fast = faster_sync[1];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      decision <= BINARY;
      bit_index <= '0;
      result <= '0;
      count <= '0;
      start <= 1'b0;
      busy <= 1'b0;
      finished <= 1'b0;
      cal_fail <= 1'b0;
      timed_out <= 1'b0;
    end else if (abort) begin
      state <= IDLE;
      start <= 1'b0;
      busy <= 1'b0;
      finished <= 1'b0;
    end else if (run) begin
      state <= SETTLE;
      decision <= BINARY;
      bit_index <= '0;
      result <= '0;
      count <= '0;
      start <= 1'b0;
      busy <= 1'b1;
      finished <= 1'b0;
      cal_fail <= 1'b0;
      timed_out <= 1'b0;
    end else begin
      start <= 1'b0;
      finished <= 1'b0;

      case (state)
        SETTLE: begin
          if (count == 7'(SETTLE_CYCLES)) begin
            state <= CONVERT;
            count <= '0;
            start <= 1'b1;
          end else
            count <= count + 7'd1;
        end

        CONVERT: begin
          if (done_rise) begin
            state <= SETTLE;
            count <= '0;
            case (decision)
              BINARY: begin
                if (!fast)
                  result <= trial_band;
                if (bit_index != 2'd3)
                  bit_index <= bit_index + 2'd1;
                else if (!fast && trial_band == 4'd15)
                  decision <= HIGH_END;
                else if (fast && trial_band == 4'd1)
                  decision <= LOW_CHECK;
                else
                  decision <= NEAREST;
              end

              LOW_CHECK:
                if (fast)
                  decision <= LOW_END;
                else
                  decision <= NEAREST;

              LOW_END, HIGH_END: begin
                state <= IDLE;
                cal_fail <= (decision == LOW_END) ? fast : !fast;
                busy <= 1'b0;
                finished <= 1'b1;
              end

              default: begin
                state <= IDLE;
                if (!fast)
                  result <= trial_band;
                busy <= 1'b0;
                finished <= 1'b1;
              end
            endcase
          end else if (count == 7'(TIMEOUT_CYCLES - 1)) begin
            state <= IDLE;
            cal_fail <= 1'b1;
            timed_out <= 1'b1;
            busy <= 1'b0;
            finished <= 1'b1;
          end else
            count <= count + 7'd1;
        end

        default: ;
      endcase
    end
  end

  // OUTPUTS
  // Registered, so the trial setting reaches the ring one cycle into settling.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= '0;
      code <= MID;
    end else begin
      band <= busy ? trial_band : result;
      code <= busy ? trial_code : MID;
    end
  end

endmodule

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
  output logic [3:0] spread_window,
  output logic       divide_written,  // pulse on every accepted write to N

  // STATUS
  input  logic       locked,
  input  logic       cal_fail,
  input  logic       timed_out,
  input  logic       drift,
  input  logic       codes_valid,
  input  logic       busy,
  input  logic [3:0] band,
  input  logic [9:0] code,
  output logic       refused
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
      tracking_shift <= 4'd6;
      balance_window <= 4'd8;
      spread_window <= 4'd4;
      divide_written <= 1'b0;
      refused <= 1'b0;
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
          LOCK: {spread_window, balance_window} <= write_data;
          BAND: override_band <= write_data[3:0];
          STATUS: if (write_data[5]) refused <= 1'b0;
          default: refused <= 1'b1;
        endcase
      end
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
      LOCK:      read_data = {spread_window, balance_window};
      BAND:      read_data = {4'd0, override_band};
      STATUS:    read_data = {1'b0, busy, refused, codes_valid, drift, timed_out, cal_fail, locked};
      BAND_READ: read_data = {4'd0, band};
      CODE_HIGH: read_data = code_high;
      CODE_LOW:  read_data = code_low;
      default:   read_data = 8'd0;
    endcase
  end

endmodule

module rentrack_lock_detect #(
  parameter int WINDOW_BITS = 6  // 64 reference cycles a window
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       active,          // loop closed
  input  logic       early,
  input  logic [9:0] code,
  input  logic [3:0] balance_window,  // allowed |early count - half window|
  input  logic [3:0] spread_window,   // allowed code max - min in a window
  output logic       locked,
  output logic       lock_lost        // one-cycle pulse when lock drops
);

  localparam int HALF = 1 << (WINDOW_BITS - 1);

  logic [WINDOW_BITS-1:0] cycle;
  logic [WINDOW_BITS:0] early_count;
  logic [9:0] code_min;
  logic [9:0] code_max;
  logic [1:0] good_run;
  logic [1:0] bad_run;

  // WINDOW VERDICT
  // Judged on the counts including the window's last cycle.
  logic [WINDOW_BITS:0] final_count;
  logic [9:0] final_min;
  logic [9:0] final_max;
  logic [WINDOW_BITS:0] imbalance;
  logic good;

  assign final_count = early_count + (WINDOW_BITS + 1)'(early);
  assign final_min = (code < code_min) ? code : code_min;
  assign final_max = (code > code_max) ? code : code_max;
  assign imbalance = (final_count > (WINDOW_BITS + 1)'(HALF)) ? final_count - (WINDOW_BITS + 1)'(HALF)
                                                               : (WINDOW_BITS + 1)'(HALF) - final_count;
  assign good = imbalance <= (WINDOW_BITS + 1)'(balance_window)
             && final_max - final_min <= {6'd0, spread_window};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      early_count <= '0;
      code_min <= 10'd1023;
      code_max <= 10'd0;
      good_run <= '0;
      bad_run <= '0;
      locked <= 1'b0;
      lock_lost <= 1'b0;
    end else if (!active) begin
      cycle <= '0;
      early_count <= '0;
      code_min <= 10'd1023;
      code_max <= 10'd0;
      good_run <= '0;
      bad_run <= '0;
      locked <= 1'b0;
      lock_lost <= 1'b0;
    end else begin
      lock_lost <= 1'b0;
      if (cycle == '1) begin
        cycle <= '0;
        early_count <= '0;
        code_min <= 10'd1023;
        code_max <= 10'd0;
        if (good) begin
          bad_run <= '0;
          if (good_run != 2'd2)
            good_run <= good_run + 2'd1;
          if (good_run >= 2'd1)
            locked <= 1'b1;
        end else begin
          good_run <= '0;
          if (bad_run != 2'd2)
            bad_run <= bad_run + 2'd1;
          if (bad_run >= 2'd1 && locked) begin
            locked <= 1'b0;
            lock_lost <= 1'b1;
          end
        end
      end else begin
        cycle <= cycle + 1'b1;
        early_count <= final_count;
        code_min <= final_min;
        code_max <= final_max;
      end
    end
  end

endmodule

module rentrack_sequencer #(
  parameter int BIAS_CYCLES = 480,       // bias core and gate-line filters, 12 us
  parameter int FAST_START_CYCLES = 440, // filter resistors shorted, from the start of the bias wait, 11 us
  parameter int RING_CYCLES = 16,       // ring start
  parameter int WAKE_RING_CYCLES = 12,  // ring restart from standby, 300 ns
  parameter int RELEASE_CYCLES = 2      // divider release to its first edge
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic enable,
  input  logic standby,
  input  logic divide_written,
  input  logic search_finished,
  input  logic search_cal_fail,
  output logic bias_enable,
  output logic fast_start,       // cold start only
  output logic ring_enable,
  output logic divider_reset,
  output logic loop_enable,      // PFD, pump and accumulator
  output logic search_run,
  output logic search_abort,     // leaves an unfinished search for standby
  output logic codes_valid
);

  typedef enum logic [2:0] {OFF, BIAS, RING, RELEASE, SEARCH, CLOSED, FAILED} state_t;

  state_t state;
  logic [8:0] count;
  logic short_wake;  // wake with valid codes, bias wait skipped
  logic asleep;
  logic wait_over;

  assign asleep = !enable || standby;
  assign wait_over = (state == BIAS && count == 9'(BIAS_CYCLES - 1))
                  || (state == RING && !short_wake && count == 9'(RING_CYCLES - 1))
                  || (state == RING && short_wake && count == 9'(WAKE_RING_CYCLES - 1))
                  || (state == RELEASE && count == 9'(RELEASE_CYCLES - 1));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
      short_wake <= 1'b0;
      search_run <= 1'b0;
      codes_valid <= 1'b0;
    end else begin
      search_run <= 1'b0;

      // A search that does not finish leaves the codes invalid.
      if (divide_written || search_run)
        codes_valid <= 1'b0;
      else if (search_finished && !search_cal_fail && state == SEARCH)
        codes_valid <= 1'b1;

      if (asleep) begin
        state <= OFF;
        count <= '0;
      end else begin
        case (state)
          // A wake with valid codes skips the bias wait, because the bias core stays on in standby.
          OFF: begin
            count <= '0;
            if (codes_valid && !divide_written) begin
              state <= RING;
              short_wake <= 1'b1;
            end else begin
              state <= BIAS;
              short_wake <= 1'b0;
            end
          end

          BIAS, RING, RELEASE: begin
            if (wait_over) begin
              count <= '0;
              case (state)
                BIAS: state <= RING;
                RING: state <= RELEASE;
                default: begin
                  if (codes_valid && !divide_written)
                    state <= CLOSED;
                  else begin
                    state <= SEARCH;
                    search_run <= 1'b1;
                  end
                end
              endcase
            end else
              count <= count + 9'd1;
          end

          SEARCH: begin
            if (divide_written)
              search_run <= 1'b1;
            else if (search_finished && search_cal_fail)
              state <= FAILED;
            else if (search_finished)
              state <= CLOSED;
          end

          CLOSED, FAILED: begin
            if (divide_written) begin
              state <= SEARCH;
              search_run <= 1'b1;
            end
          end

          default: state <= OFF;
        endcase
      end
    end
  end

  // OUTPUTS
  // Registered from the state, one cycle behind it, so the analog enables never glitch.
  // fast_start rises with bias_enable and falls BIAS_CYCLES - FAST_START_CYCLES cycles
  // before the ring is enabled, so the switches' charge steps settle first.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_enable <= 1'b0;
      fast_start <= 1'b0;
      ring_enable <= 1'b0;
      divider_reset <= 1'b1;
      loop_enable <= 1'b0;
      search_abort <= 1'b0;
    end else begin
      bias_enable <= state != OFF;
      fast_start <= state == BIAS && count < 9'(FAST_START_CYCLES);
      ring_enable <= state != OFF && state != BIAS;
      divider_reset <= state == OFF || state == BIAS || state == RING;
      loop_enable <= state == CLOSED;
      search_abort <= asleep && state == SEARCH;
    end
  end

endmodule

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
  logic [3:0] pull_in_shift, tracking_shift, balance_window, spread_window;
  logic divide_written;
  logic refused;
  logic locked, lock_lost, drift;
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
    .spread_window(spread_window),
    .divide_written(divide_written),
    .locked(locked),
    .cal_fail(cal_fail),
    .timed_out(timed_out),
    .drift(drift),
    .codes_valid(codes_valid),
    .busy(search_busy),
    .band(band),
    .code(code),
    .refused(refused)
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
  // and mid-code is loaded as it finishes.
  localparam logic [9:0] MID = 10'd512;

  logic integral_load;
  logic [9:0] load_code;
  logic integral_hold;
  logic [3:0] ki_shift;

  assign integral_load = search_busy || search_finished;
  assign load_code = search_busy ? search_code : MID;

  assign integral_hold = !loop_enable || hold;
  assign ki_shift = locked ? tracking_shift : pull_in_shift;

  rentrack_integral integral (
    .ref_clk(\ref ),
    .rst_n(rst_n),
    .early(early),
    .hold(integral_hold),
    .ki_shift(ki_shift),
    .load(integral_load),
    .load_level({load_code, 10'd0}),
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
    .code(code),
    .balance_window(balance_window),
    .spread_window(spread_window),
    .locked(locked),
    .lock_lost(lock_lost)
  );

  // The ring's filtered lines would hold a code step or a wake for their 200 us, so they are
  // shorted everywhere but in lock, where the tracking Ki moves the code slowly.
  assign line_short = !locked;

  rentrack_drift drift_flag (
    .ref_clk(\ref ),
    .rst_n(rst_n),
    .code(code),
    .drift(drift)
  );

endmodule
