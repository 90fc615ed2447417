// Drives the lock detector with a stimulus file and prints its verdicts for the loop model's comparison.
`timescale 1ns / 1ps

module tb_rentrack_lock_model;

  `include "checks.svh"

  localparam int MAX_CYCLES = 1 << 16;

  logic       active = 1'b0;
  logic       early = 1'b0;
  logic       div = 1'b0;
  wire        locked;
  wire        lock_lost;
  wire        dropping;
  wire        steer;
  wire signed [8:0] edge_error;

  rentrack_lock_detect dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .active(active),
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

  function automatic string failure_state;
    return $sformatf(" at %0t ns", $time);
  endfunction

  // STIMULUS
  // One word a cycle: bit 2 the early decision for the coming rising edge, bits 1:0 the
  // divider edges after the falling edge that starts the cycle.
  logic [2:0] stimulus [MAX_CYCLES];
  int cycles;
  int seed = 17;

  `include "divider_pulses.svh"

  // VERDICTS
  // Printed for each rising edge: the flag after it, and what was due on it.
  int printed = 0;

  always @(posedge ref_clk) begin
    logic was_dropping;
    logic was_steer;
    int was_error;
    if (active) begin
      was_dropping = dropping;
      was_steer = steer;
      was_error = edge_error;
      #0.1;
      $display("verdict %0d %b %b %b %0d", printed, locked, was_dropping, was_steer, was_steer ? was_error : 0);
      printed++;
    end
  end

  initial begin
    stimulus[0] = 3'bxxx;
    $readmemh("stimulus.hex", stimulus);
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1 || cycles > MAX_CYCLES || $isunknown(stimulus[0])
        || $isunknown(stimulus[cycles - 1])) begin
      $display("FAIL missing or short stimulus");
      failed++;
      report_and_finish();
    end

    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    @(posedge ref_clk);
    #1 active = 1'b1;
    for (int k = 0; k < cycles; k++) begin
      @(negedge ref_clk);
      early = stimulus[k][2];
      pulses(stimulus[k][1:0]);
    end
    @(posedge ref_clk);
    #1;
    check(printed == cycles, $sformatf("%0d verdicts for %0d cycles", printed, cycles));
    report_and_finish();
  end

endmodule
