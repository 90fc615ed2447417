# Ring testbench too slow with the tuning blocks in every transient

Running the band grid with rentrack_bias, rentrack_idac, rentrack_fine_gm and the 42
kit code buffers in every transient cost about 17 s of CPU for 12 ns of ring time
(tt), five times the ring alone. The 115-point grid would have taken about 16 minutes
a corner on two workers, against the 8 minute budget.

The testbench now finds the real blocks' current at each code and temperature from
operating points (the ring's own diode as the load), then runs the grid with itune fed
by a long-channel kit PMOS mirror whose reference is trimmed at the operating point to
that current. The middle band at the corner temperature, which sets alpha, the DAC span,
the pump ratio and the power, still runs with the real blocks in the transient, and the
bench prints how far the mirror-fed result differs from it at the mid code.
