// Starts the loop logic as the transistor loop deck does and counts unknown output bits.
`timescale 1ns / 1ps

module tb_rentrack_loop_start;

  `define OWN_REF_CLOCK
  `include "checks.svh"

  localparam real PERIOD = 25.0;
  localparam real DIV_PERIOD = 25.3;   // a slow ring, so windows fall short and steer
  localparam real DIV_RELEASE = 10.0;
  localparam int CYCLES = 8 * 64;

  // rst_n is low from time zero with no falling edge, as the deck's source holds it
  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic early = 1'b0;
  logic div = 1'b0;
  wire  [3:0]  band;
  wire  [30:0] therm;
  wire  [4:0]  bin;
  wire  [2:0]  fine;
  wire         line_short;

  rentrack_loop_logic #(.PRESET_CODE(457), .PRESET_BAND(5)) dut (
    .\ref (ref_clk),
    .rst_n(rst_n),
    .early(early),
    .div(div),
    .band(band),
    .therm(therm),
    .bin(bin),
    .fine(fine),
    .line_short(line_short)
  );

  function automatic string failure_state;
    return $sformatf(" at %0t ns", $time);
  endfunction

  // REFERENCE
  // A short pulse at 0.3 ns, whose falling edge gives the logic its reset values, then
  // rising edges a period apart.
  initial begin
    #0.3 ref_clk = 1'b1;
    #2.0 ref_clk = 1'b0;
    #(PERIOD - 2.3);
    repeat (CYCLES) begin
      ref_clk = 1'b1;
      #(PERIOD / 2) ref_clk = 1'b0;
      #(PERIOD / 2);
    end
    report();
  end

  always @(posedge ref_clk)
    early <= ~early;

  // DIVIDER AND RESET
  // The divider runs from its release, and rst_n rises 2 ns after its third edge. With
  // +late_divider it starts only after rst_n rises, so its Gray count misses the reset.
  real divider_start;
  real reset_release;

  initial begin
    if ($test$plusargs("late_divider")) begin
      reset_release = DIV_RELEASE + 2.0 * DIV_PERIOD + 2.0;
      divider_start = reset_release + 5.0;
    end else begin
      divider_start = DIV_RELEASE;
      reset_release = DIV_RELEASE + 2.0 * DIV_PERIOD + 2.0;
    end
    fork
      begin
        #(reset_release) rst_n = 1'b1;
      end
      begin
        #(divider_start);
        forever begin
          div = 1'b1;
          #(DIV_PERIOD / 2) div = 1'b0;
          #(DIV_PERIOD / 2);
        end
      end
    join_none
  end

  // UNKNOWN OUTPUTS
  // Counted after every falling edge from the first, which sets the outputs' reset values.
  int unknowns = 0;
  int samples = 0;
  int steers = 0;
  int highest_code = 0;

  function automatic int unknown_bits(input logic [63:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        count++;
    return count;
  endfunction

  always @(negedge ref_clk) begin
    int count;
    #0.2;
    count = unknown_bits(band, 4) + unknown_bits(therm, 31) + unknown_bits(bin, 5) + unknown_bits(fine, 3)
          + unknown_bits(line_short, 1) + unknown_bits(dut.level, 20);
    if (count != 0 && unknowns == 0)
      $display("%0d unknown bits first at %0t ns", count, $time);
    unknowns += count;
    samples++;
    if (count == 0 && dut.level[19:10] > highest_code)
      highest_code = dut.level[19:10];
  end

  always @(posedge ref_clk)
    if (dut.steer === 1'b1)
      steers++;

  task automatic report;
    $display("start_unknowns = %0d", unknowns);
    check(samples == CYCLES + 1, $sformatf("%0d falling edges sampled", samples));
    check(unknowns == 0, $sformatf("%0d unknown output bits", unknowns));
    check(dut.locked === 1'b0, "no lock with a slipping divider");
    if ($test$plusargs("late_divider")) begin
      check($isunknown(dut.lock_detect.div_gray), "the divider's count missed its reset");
      check(steers == 0, $sformatf("no steering without a known count, %0d strobes", steers));
    end else begin
      check(!$isunknown(dut.lock_detect.div_gray), "the divider's count reset before the release");
      check(steers >= 4 && highest_code >= 457 + 32,
            $sformatf("%0d steering strobes raised the code to %0d", steers, highest_code));
    end
    report_and_finish();
  endtask

endmodule
