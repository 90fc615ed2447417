# The ring's dummy taps set the transistor loop's time step at ff

The whole transistor loop cost about 1.3 times as much a step at ff as at tt (144 ms against 113
ms in the sign-off run of 24 December 2026), with more steps as well. In 20 ns runs of the
deck's start (the loop bench's slice deck at ff, -40 C, band 8, code 512, ngspice's statistics,
kit start-up settings, schematic, 24 December 2026) ff took 1246 time points, 292 of them
rejected, and 9144 Newton iterations, against 877, 108 and 4492 at tt. ff at 27 C and tt at -40
C each stayed near tt, a higher iteration limit a point changed no count, and leaving out the
divider, the FVC, the output buffer or the detectors each kept the count near ff's.

Cause: the eight dummy taps that give every ring node the same load were whole copies of the
output tap, with their two inverters driving only their 3 fF of route where the real taps drive
about 30 fF. Their edges, on so light a load, were sharp, and at ff and -40 C they were short
enough to set the truncation-error step. In the ff run 91 steps after the first 2 ns were under
12 ps; taking at each the three nodes whose slope changed most, the dummies' outputs dn1, dn3,
dp1, dp5 and dn5 made 86 of the 273, and the rest were spread over the divider's tap, the
prescaler, the swallow counter and the reference. The tt run had 30 such steps, led by the
reference's nodes (9 each) and two dummies' outputs (6 each); its steps stayed near the run's 31
ps ceiling (median 29 ps, against 23 ps at ff).

Fix: a dummy is now the tap's input stage with its first driver's gates as the load on x, so the
ring node sees the tap's load and x swings as in the tap, and there are no drivers. The same 20
ns runs took 858 time points, 91 rejected, and 4624 iterations at ff (transient time 49 s
against 103 s), and 796, 54 and 3687 at tt (33 s against 46 s). The dummies' drivers also drew
power for nothing.
