// Self-checking testbench of the lock detector: exact and balanced windows, slips, far runs, steering.
`timescale 1ns / 1ps

module tb_rentrack_lock_detect;

  `include "checks.svh"

  localparam int WINDOW = 64;

  logic       active = 1'b0;
  logic       early = 1'b0;
  logic       div = 1'b0;
  logic [3:0] balance = 4'd8;
  logic [3:0] far = 4'd4;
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
    .balance_window(balance),
    .far_window(far),
    .locked(locked),
    .lock_lost(lock_lost),
    .dropping(dropping),
    .steer(steer),
    .edge_error(edge_error)
  );

  function automatic string failure_state;
    return $sformatf(" at %0t ns: locked %b, primed %b, declare run %0d, far run %0d", $time, locked,
                     dut.primed, dut.declare_run, dut.far_run);
  endfunction

  // MONITORS
  int lost_pulses = 0;
  int drops = 0;
  int drop_mismatches = 0;
  longint edges_counted = 0;
  int steers = 0;
  int last_error = 0;
  int steer_conflicts = 0;

  always @(posedge ref_clk) begin
    logic was_locked;
    logic was_dropping;
    was_locked = locked;
    was_dropping = dropping;
    edges_counted += dut.new_edges;
    if (steer === 1'b1) begin
      steers++;
      last_error = edge_error;
    end
    if (steer !== 1'b0 && (was_locked !== 1'b0 || was_dropping !== 1'b0 || dut.cycle !== '1))
      steer_conflicts++;
    #0.1;
    if (lock_lost === 1'b1)
      lost_pulses++;
    if (was_locked && !locked)
      drops++;
    if ((was_locked && !locked) !== was_dropping)
      drop_mismatches++;
  end

  // STIMULUS
  int seed = 11;

  `include "divider_pulses.svh"

  // One reference cycle: early for the coming rising edge, and the cycle's divider edges.
  task automatic cycle(input logic is_early, input int edges);
    @(negedge ref_clk);
    early = is_early;
    pulses(edges);
  endtask

  // One window of 64 cycles with ones early decisions and one divider edge a cycle but at
  // slip_cycles cycles from slip_start, which have slip_edges; the window is judged when the
  // task returns. The synchroniser counts an edge about three cycles after it comes.
  task automatic window(input int ones, input int slip_edges = 1, input int slip_cycles = 1,
                        input int slip_start = 20);
    for (int i = 0; i < WINDOW; i++)
      cycle(i < ones, (i >= slip_start && i < slip_start + slip_cycles) ? slip_edges : 1);
    @(posedge ref_clk);
    #1;
  endtask

  // One window whose divider count is off while unlocked: one strobe with 64 less the count.
  task automatic steered(input int slip_edges, input int slip_cycles, input int error);
    int strobes;
    strobes = steers;
    window(32, slip_edges, slip_cycles);
    check(!locked && steers == strobes + 1 && last_error == error,
          $sformatf("%0d edges steer by %0d, strobes %0d, error %0d", WINDOW + (slip_edges - 1) * slip_cycles,
                    error, steers - strobes, last_error));
  endtask

  task automatic windows(input int count, input int ones);
    repeat (count) window(ones);
  endtask

  // Divider at ratio times the reference, early from its phase, for count windows;
  // returns the windows that ended locked.
  task automatic slipping(input real ratio, input int count, output int locked_windows);
    real phase = 0.3;
    real last_phase;
    locked_windows = 0;
    repeat (count) begin
      for (int i = 0; i < WINDOW; i++) begin
        last_phase = phase;
        phase += ratio;
        cycle((phase - $floor(phase)) >= 0.5, int'($floor(phase) - $floor(last_phase)));
      end
      @(posedge ref_clk);
      #1;
      locked_windows += locked;
    end
  endtask

  // The first cycle() after this sets early for the window's first rising edge.
  task automatic activate;
    @(posedge ref_clk);
    #1 active = 1'b1;
  endtask

  task automatic restart;
    @(negedge ref_clk);
    active = 1'b0;
    repeat (3) cycle(1'b0, 1);
    check(dut.primed === 1'b0 && steer === 1'b0, "inactive: not primed, no steering");
    activate();
  endtask

  // CASES
  real ratios [4] = '{1.0 + 1.0 / 100, 1.0 + 1.0 / 40, 1.0 - 1.0 / 70, 1.0 + 1.0 / 300};
  int lost_before;
  int locked_windows;
  int steers_before;
  bit held;

  initial begin
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    check(!locked && !lock_lost && !steer, "reset: unlocked");

    // the first window after activation is only counted out, even with a slip and a far count
    restart();
    steers_before = steers;
    window(62, 0);
    check(!locked && dut.primed === 1'b1 && steers == steers_before, "first window: no verdict, no steering");

    // declaration after two exact, balanced windows
    window(32);
    check(!locked, "no lock after one window");
    window(32);
    check(locked === 1'b1, "lock after two exact, balanced windows");

    // a missing divider edge loses lock at that window's end
    lost_before = lost_pulses;
    for (int i = 0; i < WINDOW - 1; i++)
      cycle(i < 32, i == 20 ? 0 : 1);
    check(locked === 1'b1, "lock kept until the slip's window ends");
    @(negedge ref_clk);
    early = 1'b0;
    pulses(1);
    @(posedge ref_clk);
    #1;
    check(!locked && lost_pulses == lost_before + 1, "missing edge: lock lost at the window's end");

    // an extra divider edge does too
    windows(2, 32);
    check(locked === 1'b1, "relock after the missing edge");
    lost_before = lost_pulses;
    window(32, 2);
    check(!locked && lost_pulses == lost_before + 1, "extra edge: lock lost at the window's end");

    // far windows: seven keep lock, the eighth loses it; 62 early decisions are far
    windows(2, 32);
    check(locked === 1'b1, "relock before the far windows");
    lost_before = lost_pulses;
    windows(7, 62);
    check(locked === 1'b1, "seven far windows keep lock");
    window(62);
    check(!locked && lost_pulses == lost_before + 1, "the eighth far window loses lock");

    // the low end, at the far window's edge
    windows(2, 32);
    windows(7, 4);
    check(locked === 1'b1, "seven windows of 4 early keep lock");
    window(4);
    check(!locked, "eight windows of 4 early lose lock");

    // 59 is not far, 60 is
    windows(2, 32);
    windows(10, 59);
    check(locked === 1'b1, "59 early is not far");
    windows(8, 60);
    check(!locked, "60 early is far");

    // a window that is neither far nor balanced breaks the far run
    windows(2, 32);
    windows(7, 62);
    window(52);
    windows(7, 62);
    check(locked === 1'b1, "a window 20 off balance breaks the far run");
    window(32);
    windows(7, 62);
    check(locked === 1'b1, "a balanced window breaks the far run");

    // one window's early count never loses lock
    lost_before = lost_pulses;
    held = 1'b1;
    repeat (10) begin
      window(52);
      held &= locked;
      window(12);
      held &= locked;
    end
    check(held && lost_pulses == lost_before, "windows 20 off balance keep lock");

    // 42 early is not balanced, 40 is
    windows(8, 62);
    check(!locked, "unlocked before the balance edges");
    windows(6, 42);
    check(!locked, "42 early never declares lock");
    windows(6, 22);
    check(!locked, "22 early never declares lock");
    window(40);
    check(!locked, "one window of 40 early");
    window(40);
    check(locked === 1'b1, "40 early declares lock");

    // a window that is not balanced breaks the declare run
    windows(8, 62);
    window(32);
    window(52);
    window(32);
    check(!locked, "balanced windows apart declare nothing");
    window(32);
    check(locked === 1'b1, "then two in a row declare lock");

    // STEERING
    // a judged window off its count strobes once outside lock, with 64 less the count
    windows(8, 62);
    check(!locked, "unlocked before steering");
    steered(0, 1, 1);
    steered(2, 1, -1);
    steered(0, 2, 2);
    steered(3, 3, -6);
    steered(0, 30, 30);

    // the ends of the count: no edge and three a cycle through a whole window
    window(32, 0, WINDOW, 0);
    window(32, 0, WINDOW, 0);
    check(steer_conflicts == 0 && last_error == WINDOW, $sformatf("no edges steer by 64, error %0d", last_error));
    window(32, 3, WINDOW, 0);
    window(32, 3, WINDOW, 0);
    check(steer_conflicts == 0 && last_error == -2 * WINDOW,
          $sformatf("three edges a cycle steer by -128, error %0d", last_error));
    window(32);
    steers_before = steers;
    windows(2, 32);
    check(locked === 1'b1 && steers == steers_before, "exact windows do not steer");

    // a slip in lock drops it without steering
    window(32, 0);
    check(!locked && steers == steers_before, "no steering on the edge that drops lock");

    // a slipping loop's early count sits near half, but its windows are not exact
    windows(8, 62);
    foreach (ratios[i]) begin
      slipping(ratios[i], 12, locked_windows);
      check(locked_windows == 0, $sformatf("slipping divider at %.4f of the reference: %0d windows locked",
                                           ratios[i], locked_windows));
    end
    locked_windows = 0;
    repeat (12) begin
      for (int i = 0; i < WINDOW; i++)
        cycle($random(seed) & 1, (i == 40) ? 2 : 1);
      @(posedge ref_clk);
      #1;
      locked_windows += locked;
    end
    check(locked_windows == 0, "random early with a slip a window never locks");

    // edges anywhere but near the falling edge, up to three a cycle, all counted
    repeat (6) cycle(1'b0, 0);
    edges_sent = 0;
    edges_counted = 0;
    repeat (500)
      cycle(1'b0, $unsigned($random(seed)) % 4);
    repeat (6) cycle(1'b0, 0);
    check(edges_sent > 600 && edges_counted == edges_sent,
          $sformatf("%0d edges sent, %0d counted", edges_sent, edges_counted));

    // and one a cycle at random points keeps lock with no slip
    restart();
    lost_before = lost_pulses;
    held = 1'b1;
    windows(2, 32);
    repeat (20) begin
      window(30 + ($unsigned($random(seed)) % 5));
      held &= locked;
    end
    check(held && lost_pulses == lost_before, "random edge times keep lock");

    // edges while inactive add nothing to the first window
    @(negedge ref_clk);
    active = 1'b0;
    #0.1 check(dropping === 1'b1, "dropping while inactive and still locked");
    repeat (101) cycle(1'b0, 1);
    check(!locked && lost_pulses == lost_before, "inactive clears lock without a loss pulse");
    activate();
    window(32);
    check(!locked, "no lock one window after activation");
    window(32);
    check(!locked, "no lock two windows after activation, the first only counted out");
    window(32);
    check(locked === 1'b1, "lock three windows after activation");

    check(drops > 0 && drop_mismatches == 0,
          $sformatf("dropping matched every fall of locked (%0d falls, %0d mismatches)", drops, drop_mismatches));
    check(steers > 40 && steer_conflicts == 0,
          $sformatf("steering only at unlocked window ends (%0d strobes, %0d elsewhere)", steers, steer_conflicts));

    report_and_finish();
  end

  initial watchdog(5ms);

endmodule
