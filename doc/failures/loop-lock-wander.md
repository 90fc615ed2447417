# Lock figure set by the integral path's wander

When `set xtrtol=7` was first put in every loop deck, the settling deck included, the
settling run at tt moved from 0.019 to 0.033 UI, with the same preset (band 13, code 567)
and the same fitted ring.
Two more runs of that deck, with a 100 ps largest step, gave 0.022 UI (trtol 1, bypass
off) and 0.050 UI (xtrtol 7). All four runs were made under the kit's start-up settings.

The cause is in the loop, not the solver. The lock detector needs two good windows of 64
reference cycles, so during the 1.4 us settling run the accumulator steps at the pull-in Ki
of 1/16 LSB. After the proportional path has pulled the 0.25 period in, the code ramps by
about 1.5 LSB peak to peak over roughly a microsecond, and the phase error follows it by
20 to 130 ps. The trajectories of the four runs agree for the first 0.45 us and then sit at
different phases of that wander, so the last 20 cycles catch it at different points.

Taken now: the settling deck keeps trtol at 1 with the 400 ps largest step, which reproduces
the earlier sign-off figures, and xtrtol stays on the whole transistor decks, where it was
checked against a run without it (loop note). The design fix is to shrink the wander that
the row samples, with the tracking Ki once lock is flagged, and it is listed as
`lock_margin` on the pending list.
