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

## Pull-in overshoot at ff

With the redesigned ring the sign-off run gave 0.077 UI at ff. The settling run at ff starts
on band 5, code 460, and the accumulator winds up by about 1.4 LSB while the proportional path
pulls the 0.25 period in, because the bang-bang detector gives the same sign for about 20
cycles. The phase then overshoots to -0.093 UI and only returns inside 0.05 UI 1.07 us after
the release, so the last 20 cycles of the 1.4 us run still held the return.

The run was too short for the corner. A 2 us run of the same deck gave 0.029 UI and 7.0 ps
(`make settling CORNER=ff`, Rp of twelve units, schematic with the fitted ring). With Rp at
fifteen units the pull-in no longer overshot, but the wander at 1/16 LSB itself read 0.051 UI
over the last 20 cycles of a 2 us run. The settling run now lasts 2 us and holds the product's
lock detector, which cannot flag lock within it. A longer run that reaches the tracking Ki
settles off zero (the bang-bang offset failure note).
