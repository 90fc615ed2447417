// Lock detector: divider edges and early decisions counted over windows of reference cycles.
`timescale 1ns / 1ps

module rentrack_lock_detect #(
  parameter int WINDOW_BITS = 6,      // 64 reference cycles a window
  parameter int DECLARE_WINDOWS = 2,  // exact and balanced windows in a row that declare lock
  parameter int LOSS_WINDOWS = 8      // far windows in a row that lose it
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       active,          // loop closed
  input  logic       early,
  input  logic       div,             // divider output, asynchronous
  input  logic [3:0] balance_window,  // allowed |early count - half window|
  input  logic [3:0] far_window,      // early count this near either end of the window
  output logic       locked,
  output logic       lock_lost,       // one-cycle pulse when lock drops
  output logic       dropping,        // the coming rising edge clears locked
  output logic       steer,           // the coming rising edge ends a window off its count outside lock
  output logic signed [WINDOW_BITS+2:0] edge_error  // window length less its divider edges
);

  localparam int WINDOW = 1 << WINDOW_BITS;
  localparam int HALF = WINDOW / 2;
  localparam int EARLY_BITS = WINDOW_BITS + 1;
  localparam int EDGE_BITS = WINDOW_BITS + 2;  // three edges a cycle at most
  localparam int DECLARE_BITS = $clog2(DECLARE_WINDOWS + 1);
  localparam int LOSS_BITS = $clog2(LOSS_WINDOWS + 1);

  function automatic logic [1:0] gray_to_binary(input logic [1:0] gray);
    gray_to_binary = {gray[1], gray[1] ^ gray[0]};
  endfunction

  // DIVIDER EDGE COUNTER
  logic [1:0] div_gray;

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n)
      div_gray <= '0;
    else
      div_gray <= {div_gray[0], ~div_gray[1]};
  end

  // SYNCHRONISER
  // The Gray count is sampled on the falling edge, half a period from the divider edges
  // in lock, and passes two rising-edge flops before it is differenced.
  logic [1:0] gray_sample;
  logic [1:0] gray_first;
  logic [1:0] gray_second;
  logic [1:0] count_before;
  logic [1:0] new_edges;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      gray_sample <= '0;
    else
      gray_sample <= div_gray;
  end

  // count_before follows while the loop is open too, so closing it adds no stale edges.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_first <= '0;
      gray_second <= '0;
      count_before <= '0;
    end else begin
      gray_first <= gray_sample;
      gray_second <= gray_first;
      count_before <= gray_to_binary(gray_second);
    end
  end

  assign new_edges = gray_to_binary(gray_second) - count_before;

  // WINDOW VERDICT
  // Judged on the counts including the window's last cycle. The first window after the loop
  // closes holds the divider's start, so it is only counted out.
  logic [WINDOW_BITS-1:0] cycle;
  logic primed;
  logic [EARLY_BITS-1:0] early_count;
  logic [EDGE_BITS-1:0] edge_count;
  logic [DECLARE_BITS-1:0] declare_run;
  logic [LOSS_BITS-1:0] far_run;

  logic [EARLY_BITS-1:0] final_early;
  logic [EDGE_BITS-1:0] final_edges;
  logic [EARLY_BITS-1:0] imbalance;
  logic window_end;
  logic judged;
  logic exact;
  logic balanced;
  logic far;
  logic declare;
  logic lose;

  assign final_early = early_count + EARLY_BITS'(early);
  assign final_edges = edge_count + EDGE_BITS'(new_edges);
  assign imbalance = (final_early > EARLY_BITS'(HALF)) ? final_early - EARLY_BITS'(HALF)
                                                       : EARLY_BITS'(HALF) - final_early;

  assign window_end = cycle == '1;
  assign judged = window_end && primed;
  assign exact = final_edges == EDGE_BITS'(WINDOW);
  assign balanced = imbalance <= EARLY_BITS'(balance_window);
  assign far = final_early <= EARLY_BITS'(far_window)
            || final_early >= EARLY_BITS'(WINDOW) - EARLY_BITS'(far_window);

  // A slip loses lock at once; a far early count must last LOSS_WINDOWS windows.
  assign declare = exact && balanced && declare_run == DECLARE_BITS'(DECLARE_WINDOWS - 1);
  assign lose = !exact || (far && !balanced && far_run == LOSS_BITS'(LOSS_WINDOWS - 1));
  assign dropping = locked && (!active || (judged && lose));

  // STEERING
  // Built with an if, so a count left unknown by a divider counter that missed its reset
  // keeps the strobe low in simulation instead of carrying the unknown into the accumulator.
  always_comb begin
    steer = 1'b0;
    if (active && judged && !locked && !exact)
      steer = 1'b1;
  end

  assign edge_error = $signed({1'b0, EDGE_BITS'(WINDOW)}) - $signed({1'b0, final_edges});

  // RUNS AND LOCK
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      early_count <= '0;
      edge_count <= '0;
      declare_run <= '0;
      far_run <= '0;
      primed <= 1'b0;
      locked <= 1'b0;
      lock_lost <= 1'b0;
    end else if (!active) begin
      cycle <= '0;
      early_count <= '0;
      edge_count <= '0;
      declare_run <= '0;
      far_run <= '0;
      primed <= 1'b0;
      locked <= 1'b0;
      lock_lost <= 1'b0;
    end else begin
      lock_lost <= 1'b0;
      cycle <= cycle + 1'b1;
      if (window_end) begin
        early_count <= '0;
        edge_count <= '0;
        if (!primed)
          primed <= 1'b1;
        else if (locked && lose) begin
          locked <= 1'b0;
          lock_lost <= 1'b1;
          declare_run <= '0;
          far_run <= '0;
        end else if (exact && balanced) begin
          far_run <= '0;
          if (declare)
            locked <= 1'b1;
          else
            declare_run <= declare_run + 1'b1;
        end else if (exact && far) begin
          declare_run <= '0;
          if (far_run != LOSS_BITS'(LOSS_WINDOWS - 1))
            far_run <= far_run + 1'b1;
        end else begin
          declare_run <= '0;
          far_run <= '0;
        end
      end else begin
        early_count <= final_early;
        edge_count <= final_edges;
      end
    end
  end

endmodule
