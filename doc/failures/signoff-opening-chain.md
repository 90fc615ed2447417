# The opening bench's closed runs outlasted the sign-off

Two sign-off runs of the opening bench at reltol 1e-6 did not end within CI's 120 minutes: one
did not finish in CI, and a fresh-clone `.ci/run` of 4aa826c on a machine of eight 2 GHz
processors (26 December 2026) was stopped after 45 minutes with the bench's 20 ps closed runs
just begun.

Cause: each closed run is one long simulation of the whole top level, and nothing can split it.
The top level holds 2341 kit devices, whose load took 21 ms a Newton iteration there (9 us a
device), at 4.4 to 5.7 iterations a time point: 93 to 114 ms a point with only the
bench's own runs beside and 156 to 177 ms beside the sign-off's other runs. A closed run must
cover the proportional path's settling after the pump starts (its start kicks the phase by 0.1
to 0.2 UI, and at ss 720 MHz the error still moved by 0.01 UI twelve cycles later) and then the
20 reference cycles after the opening, at a step ceiling of 31 or 20 ps; its word comes from a
shorted open-loop run before it. `signoff sim` of the opening bench alone (schematic,
26 December 2026) took:

| Corner | 31 ps: shorted run, closed run (s) | 20 ps: word run, closed run (s) | Bench, wall and CPU (s) |
|---|---|---|---|
| tt | 1168, 3828 | 998, 4471 | 5583, 13419 |
| ss | 1040, 2960 | 959, 3693 | 4841, 10503 |
| ff | 1346, 4474 | 1062, 4731 | 6382, 13739 |

By estimate from these runs, four fewer settling cycles would take 100 of the 31 ps closed run's
1003 ns off it, and settling at the default reltol while the lines are still shorted (95 against
103 ms a point in the two opened runs at tt) about 4% more; a chain would still take more than
an hour alone there, and more beside the rest of the sign-off's work.

Fix: the sign-off runs the opening bench's open-loop pair alone (line_short falling against held
high, with the lines' drift, and at tt the opened run at the default setting beside it); its
longest run is the opened run of 400 ns, which took 1356 to 1767 s in the runs above. `make
opening-closed` runs the bench with both closed runs at every corner, and the line opening
failure note holds their figures. Until the closed runs are back in the sign-off,
`opening_closed_runs` in pending says so. In the sign-off run of 8a72b06 (fresh clone, a machine
of the same kind) the bench took 2456 to 2889 s of wall and 2529 to 4118 s of CPU a corner, and the whole
run ended in 5519 s.
