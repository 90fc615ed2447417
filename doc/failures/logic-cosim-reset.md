# Loop logic missed its reset at time zero under d_cosim

In the first smoke run of `rentrack_loop_logic` through `d_cosim` and Icarus, the band
read 8 from the start but the thermometer and binary outputs read 0 until the first
falling edge of `ref` at 17.5 ns, although `rst_n` was low from time zero.

The cause is the order of start-up in the Icarus shim. It writes 0 to every input port
in its start-of-simulation callback, before any Verilog process has started, so the
`negedge rst_n` at time zero has no process waiting for it and is lost. The band is a
constant assignment and was not affected. The DAC flops on `ref`'s falling edge only
took their reset values when that edge arrived with `rst_n` still low.

The fix is in the stimulus, not the RTL. The deck starts `ref` high and lets it fall at
2.5 ns with `rst_n` low, so the outputs hold the preset code from 2.7 ns on. A loop deck
must likewise give the logic a falling edge of `ref` (or an edge of `rst_n` after time
zero) before the codes are used. The Icarus reset test does not show this, because
there the inputs go from X to 0, which is an edge.
