// Sequencer: bias, ring, divider release, band search and loop closure.
`timescale 1ns / 1ps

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
