# Gate capacitance in the gm/ID tables

The first cut of the gm/ID tables took the gate capacitance from the BSIM4 operating-point
value `cgg` of each kit transistor. That value holds the intrinsic charge derivative only and
leaves out the gate overlap and fringe capacitance. For sky130_fd_pr__nfet_01v8 at W = 4 um,
L = 0.15 um, VGS = VDS = 0.9 V (tt, model) it read 3.1 fF against 5.0 fF for the whole gate,
so the transit frequency came out about 1.6 times too high.

The tables now take Cgg from the imaginary part of the gate current in a 1 MHz AC analysis
at every VGS point, with the drain AC-grounded, so the overlaps on both sides and the bulk
term are included. Each device sits behind its own 0 V source so that one run serves all
lengths.
