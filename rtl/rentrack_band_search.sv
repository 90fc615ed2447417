// Band search: binary steps over the bands by the FVC's sign, then the range ends and the nearest band.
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
