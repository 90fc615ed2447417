// Self-checking testbench of the whole logic around a ring, divider and FVC model.
`timescale 1ns / 1ps

module tb_rentrack_logic;

  `include "checks.svh"

  localparam real BAND_RATIO = 1.07;
  localparam real DAC_SPAN = 0.29;
  localparam int CONVERSION_CYCLES = 36;

  // REGISTER MAP
  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] DIVIDE = 4'd1;
  localparam logic [3:0] KI = 4'd2;
  localparam logic [3:0] STATUS = 4'd5;
  localparam logic [3:0] BAND_READ = 4'd6;
  localparam logic [3:0] CODE_HIGH = 4'd7;
  localparam int LOCKED = 0;
  localparam int CAL_FAIL = 1;
  localparam int TIMED_OUT = 2;
  localparam int DRIFT = 3;
  localparam int CODES_VALID = 4;
  localparam int REFUSED = 5;
  localparam int LOST = 7;

  logic        write = 1'b0;
  logic [3:0]  address = 4'd0;
  logic [7:0]  write_data = 8'd0;
  wire  [7:0]  read_data;
  logic        early = 1'b0;
  logic        div = 1'b0;
  logic        faster = 1'b0;
  logic        done = 1'b0;
  wire  [3:0]  band;
  wire  [30:0] therm;
  wire  [4:0]  bin;
  wire  [2:0]  fine;
  wire  [2:0]  swallow;
  wire         bias_enable, fast_start, ring_enable, divider_reset, loop_enable, fvc_enable, fvc_start, line_short;

  rentrack_logic dut (
    .\ref (ref_clk),
    .rst_n(rst_n),
    .write(write),
    .address(address),
    .write_data(write_data),
    .read_data(read_data),
    .early(early),
    .div(div),
    .faster(faster),
    .done(done),
    .band(band),
    .therm(therm),
    .bin(bin),
    .fine(fine),
    .swallow(swallow),
    .bias_enable(bias_enable),
    .fast_start(fast_start),
    .ring_enable(ring_enable),
    .divider_reset(divider_reset),
    .loop_enable(loop_enable),
    .fvc_enable(fvc_enable),
    .fvc_start(fvc_start),
    .line_short(line_short)
  );

  function automatic string failure_state;
    return $sformatf(" at %0t ns: band %0d code %0d", $time, band, dac_code());
  endfunction

  // LOOP MODEL
  // The proportional path is taken as fast, so early is the sign of the frequency error.
  real target = 1.3;       // ring frequency wanted at N = 16, in units of band 0 at mid-code
  int divide = 16;
  bit fvc_stalled = 1'b0;
  int conversions = 0;

  function automatic int dac_code;
    return 32 * $countones(therm) + bin;
  endfunction

  function automatic real frequency(input int b, input int c);
    return (BAND_RATIO ** b) * (1.0 + DAC_SPAN * (c - 512) / 1024.0);
  endfunction

  function automatic real wanted;
    return target * divide / 16.0;
  endfunction

  function automatic real needed_code(input int b);
    return 512.0 + (wanted() / frequency(b, 512) - 1.0) * 1024.0 / DAC_SPAN;
  endfunction

  always @(negedge ref_clk)
    #2 early <= loop_enable && ring_enable && frequency(band, dac_code()) > wanted();

  // DIVIDER
  // The proportional path holds the divider's phase once the ring is within HOLD of the wanted
  // frequency, so the divider gives one edge a cycle there and slips at the difference outside it.
  // Its edges come just after the rising edge, away from the detector's falling-edge sample.
  localparam real HOLD = 0.005;
  real div_phase = 0.0;

  always @(posedge ref_clk) begin
    real ratio;
    int edges;
    ratio = frequency(band, dac_code()) / wanted();
    if (!ring_enable || divider_reset) begin
      div_phase = 0.0;
      edges = 0;
    end else if (loop_enable && ratio > 1.0 - HOLD && ratio < 1.0 + HOLD)
      edges = 1;
    else begin
      div_phase += ratio;
      edges = int'($floor(div_phase));
      div_phase -= edges;
    end
    #1;
    repeat (edges) begin
      div = 1'b1;
      #2 div = 1'b0;
      #1;
    end
  end

  // LOADS WHEN LOCK DROPS
  // The search's loads come first; otherwise a dropping edge loads the level the ring saw,
  // and the lines are shorted on the next falling edge.
  int drop_loads = 0;
  int wrong_loads = 0;
  int late_shorts = 0;

  always @(posedge ref_clk) begin
    logic taken;
    logic [19:0] expected;
    taken = dut.dropping && !dut.search_busy && !dut.search_finished;
    expected = dut.seen_level;
    #0.1;
    if (taken === 1'b1) begin
      drop_loads++;
      if (dut.level !== expected)
        wrong_loads++;
      @(negedge ref_clk);
      #0.1;
      if (line_short !== 1'b1)
        late_shorts++;
    end
  end

  // STEERING
  // Outside lock a window off its divider count moves the level by 32 codes an edge on top
  // of the step, unless the edge loads or holds the level.
  int steered = 0;
  int wrong_steers = 0;

  always @(posedge ref_clk) begin
    logic taken;
    longint expected;
    taken = dut.steer && !dut.integral_load && !dut.integral_hold;
    expected = longint'(dut.level) + (dut.early ? -1 : 1) * (1 << (10 - dut.integral.shift))
             + longint'(dut.edge_error) * 32 * 1024;
    if (expected < 0)
      expected = 0;
    if (expected > 20'hfffff)
      expected = 20'hfffff;
    #0.1;
    if (taken === 1'b1) begin
      steered++;
      if (dut.level !== expected[19:0])
        wrong_steers++;
    end
  end

  always @(posedge ref_clk) begin
    if (fvc_start) begin
      conversions++;
      done <= 1'b0;
      if (!fvc_stalled)
        fork
          begin
            repeat (CONVERSION_CYCLES) @(posedge ref_clk);
            #3.3 faster = frequency(band, dac_code()) > wanted();
            #0.7 done = 1'b1;
          end
        join_none
    end
  end

  // BUS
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

  task automatic wait_for_status(input int bit_index, input logic level, input int limit,
                                 output int cycles);
    logic [7:0] value;
    cycles = 0;
    bus_read(STATUS, value);
    while (value[bit_index] !== level && cycles < limit) begin
      bus_read(STATUS, value);
      cycles++;
    end
  endtask

  task automatic average_code(output real average);
    int sum = 0;
    repeat (64) begin
      @(negedge ref_clk);
      #1 sum += dac_code();
    end
    average = sum / 64.0;
  endtask

  // SEQUENCE
  logic [7:0] value;
  int cycles;
  int starts;
  real average;
  real needed;
  logic [3:0] kept_band;
  logic [19:0] kept_level;
  bit kept = 1'b1;

  initial begin
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    check(!bias_enable && !ring_enable && divider_reset && !loop_enable, "reset: all off");
    check(dac_code() == 512 && band == 4'd0, "reset codes");
    check(line_short === 1'b1, "reset: line filters shorted");
    bus_read(KI, value);
    check(value === 8'h44, "Ki resets to 1/16 in pull-in and tracking");

    // power-up at N = 16
    bus_write(DIVIDE, 8'd16);
    check(swallow == 3'd4, "S = N - 12");
    bus_write(CONTROL, 8'h01);
    wait_for_status(CODES_VALID, 1'b1, 2000, cycles);
    check(cycles < 2000, "search finished");
    check(dac_code() >= 511 && dac_code() <= 513, $sformatf("search leaves mid-code, %0d", dac_code()));
    check(conversions == 5 || conversions == 6, "five or six conversions");
    @(negedge ref_clk);
    check(loop_enable === 1'b1, "loop closed after the search");
    check(line_short === 1'b1, "line filters shorted through pull-in");
    needed = needed_code(band);
    check(needed > 512.0 - 126 && needed < 512.0 + 126, $sformatf("band %0d needs code %.1f", band, needed));

    // pull-in and lock
    wait_for_status(LOCKED, 1'b1, 20000, cycles);
    check(cycles < 20000, $sformatf("lock after %0d cycles", cycles));
    $display("pull-in to lock: %0d reference cycles", cycles);
    check(dut.integral.ki_shift === 4'd4, "the reset's tracking Ki once locked");
    bus_write(KI, 8'h64);
    @(negedge ref_clk);
    check(dut.integral.ki_shift === 4'd6, "tracking Ki from the register once locked");
    check(line_short === 1'b0, "line filters open once locked");
    average_code(average);
    check(average > needed - 2.0 && average < needed + 2.0,
          $sformatf("locked code %.2f for %.2f", average, needed));
    $display("locked code %.2f, needed %.2f, band %0d", average, needed, band);
    bus_read(BAND_READ, value);
    check(value === {4'd0, band}, "band readback");
    bus_read(CODE_HIGH, value);
    check(value === dut.code[9:2], "code readback");
    bus_read(STATUS, value);
    check(!value[CAL_FAIL] && !value[DRIFT] && !value[REFUSED] && !value[LOST], "status clean in lock");

    // standby keeps band and code, and wake needs no search
    // The modulator still dithers the DAC by one LSB while the accumulator holds.
    bus_write(CONTROL, 8'h03);
    starts = conversions;
    repeat (3) @(negedge ref_clk);
    kept_band = band;
    kept_level = dut.level;
    check(!bias_enable && !ring_enable && divider_reset && !loop_enable, "standby: all off");
    // The short follows locked on the falling edge, the one that this check shares.
    #0.1 check(line_short === 1'b1, "standby: line filters shorted");
    repeat (500) begin
      @(negedge ref_clk);
      if (band !== kept_band || dut.level !== kept_level || dac_code() < kept_level[19:10]
          || dac_code() > kept_level[19:10] + 1)
        kept = 1'b0;
    end
    check(kept, "band and code kept in standby");
    bus_write(CONTROL, 8'h01);
    repeat (80) @(negedge ref_clk);
    check(loop_enable === 1'b1 && conversions == starts, "wake closes the loop without a search");
    check(band === kept_band, "wake keeps the band");
    wait_for_status(LOCKED, 1'b1, 2000, cycles);
    check(cycles < 2000, $sformatf("relock after %0d cycles", cycles));
    $display("relock after wake: %0d reference cycles", cycles);

    // drift: the ring slows until the code is in its top fifth
    target = frequency(band, 900) * 16.0 / divide;
    wait_for_status(DRIFT, 1'b1, 40000, cycles);
    check(cycles < 40000, $sformatf("drift flagged after %0d cycles", cycles));
    wait_for_status(LOCKED, 1'b1, 40000, cycles);
    average_code(average);
    check(average > 898.0 && average < 902.0, $sformatf("code %.1f followed the drift to 900", average));
    $display("code after the drift: %.2f", average);
    bus_read(STATUS, value);
    check(value[LOST] === 1'b1, "the drift's slips flagged lost");
    bus_write(STATUS, 8'h80);
    bus_read(STATUS, value);
    check(value[LOST] === 1'b0 && value[LOCKED] === 1'b1, "lost cleared, lock kept");

    // refused N starts nothing
    starts = conversions;
    bus_write(DIVIDE, 8'd19);
    repeat (100) @(negedge ref_clk);
    bus_read(STATUS, value);
    check(value[REFUSED] && value[CODES_VALID] && conversions == starts, "N = 19 refused");
    check(swallow == 3'd4, "S kept");
    bus_write(STATUS, 8'h20);

    // a write to N searches again and relocks at the new N
    target = 1.3;
    divide = 13;
    bus_write(DIVIDE, 8'd13);
    check(swallow == 3'd1, "S = 1 at N = 13");
    wait_for_status(CODES_VALID, 1'b0, 10, cycles);
    check(cycles < 10, "write to N clears codes valid");
    wait_for_status(CODES_VALID, 1'b1, 2000, cycles);
    check(conversions - starts >= 5, "new search");
    needed = needed_code(band);
    check(needed > 512.0 - 126 && needed < 512.0 + 126, $sformatf("band %0d needs code %.1f at N = 13", band, needed));
    wait_for_status(LOCKED, 1'b1, 20000, cycles);
    check(cycles < 20000, "lock at N = 13");

    // unreachable frequency
    target = frequency(15, 1023) * 1.05 * 16.0 / 13;
    bus_write(DIVIDE, 8'd13);
    wait_for_status(CODES_VALID, 1'b0, 10, cycles);
    repeat (600) @(negedge ref_clk);
    bus_read(STATUS, value);
    check(value[CAL_FAIL] && !value[TIMED_OUT] && !value[CODES_VALID], "cal_fail when no band reaches");
    check(!loop_enable && band == 4'd15, "loop open at the top band");

    // stalled divider
    target = 1.3;
    fvc_stalled = 1'b1;
    bus_write(DIVIDE, 8'd13);
    repeat (600) @(negedge ref_clk);
    bus_read(STATUS, value);
    check(value[CAL_FAIL] && value[TIMED_OUT], "timeout with a stalled divider");
    fvc_stalled = 1'b0;
    bus_write(DIVIDE, 8'd13);
    wait_for_status(CODES_VALID, 1'b1, 2000, cycles);
    bus_read(STATUS, value);
    check(!value[CAL_FAIL] && !value[TIMED_OUT], "recovers once the divider runs");

    $display("steered edges outside lock: %0d", steered);
    check(steered > 0 && wrong_steers == 0,
          $sformatf("%0d steered edges outside lock, %0d wrong", steered, wrong_steers));
    check(drop_loads >= 2 && wrong_loads == 0 && late_shorts == 0,
          $sformatf("%0d loads as lock dropped, %0d wrong, %0d with the lines shorted late",
                    drop_loads, wrong_loads, late_shorts));

    report_and_finish();
  end

  initial watchdog(50ms);

endmodule
