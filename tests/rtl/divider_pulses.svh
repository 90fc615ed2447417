// Divider pulses for the lock detector's benches, which declare div and seed.

  longint edges_sent = 0;

  // n divider pulses, 2 ns high and 1 ns low, anywhere from 2.5 ns after the falling edge
  // to 2.5 ns before the next one
  task automatic pulses(input int n);
    real start;
    if (n == 0)
      return;
    start = 2.5 + (20.0 - 3.0 * n) * ($unsigned($random(seed)) % 1000) / 1000.0;
    edges_sent += n;
    fork
      begin
        #(start);
        repeat (n) begin
          div = 1'b1;
          #2 div = 1'b0;
          #1;
        end
      end
    join_none
  endtask
