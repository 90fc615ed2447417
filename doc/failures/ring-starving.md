# Ring not current-starved in the first cuts

The first ring cuts set each stage's tail and head to twice the itune diode current
(400 uA at the mid code) with small core inverters. The sources sat in triode with
only 0.13 to 0.2 V across them, the ring drew about half the set current, and the
frequency followed the inverters rather than the current: alpha was 0.45 to 0.62 at
tt (explore runs with an ideal itune source, schematic), so the DAC span moved f by
only 17 to 22%.

Alpha rose only when the set current was small against what the core inverters could
carry. The cell now sets the stage current to 1.25 times I_ring, runs the itune diode
at 5 uA/um so the mirrors saturate at a smaller Vds, uses core inverters of 6/12 um and
a cross-coupled pair of a sixth of that, and keeps the band capacitance down to the
smallest MIM (2 fF LSB) so the middle band still reaches 640 MHz. This gives alpha of
about 0.78 at tt. Starving harder (smaller latch, smaller tail) raised alpha by only
0.01 per step while costing top-band speed, so the DAC span stays slightly below the
28% target (see the ring bench figures).
