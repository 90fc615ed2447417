# Closing the loop on transistors

The loop bench (`benches/loop.py`) closes rentrack's loop at one corner, at 640 MHz
(N = 16), with the integral path's RTL acting through `d_cosim` in Icarus. It finds its
own preset from the ring at the same corner, runs the loop, and prints the figures of the
lock, count, correction, spur, power and static phase error rows.

## Why the run is split

We timed slices of the whole transistor deck (every block on transistors, the logic in
Icarus) before writing the bench. The numbers below are wall times on this machine while
other simulations shared it, so they are upper bounds.

| Run | Simulated | Wall time | Per time step |
|---|---|---|---|
| whole deck at tt, first cut, from the operating point | 50 ns | 333 s, of which about 130 s loading | about 70 ms |
| whole deck at tt, open loop, ring started from its stopped state | 50 ns | 625 s (4908 steps of 9 ps median) | 113 ms |
| whole deck at tt, 4 ns, `option bypass=1` against none | 4 ns | 28 s against 42 s of analysis | 49 ms against 74 ms |
| whole deck at ss, `make slice CORNER=ss`, bypass on, two other runs sharing the machine | 50 ns | 329 s, loading included | |

The ring's ten outputs switch every 78 ps at 640 MHz, so the step stays near 10 ps, about
100 steps a nanosecond. The settling run needs about 1.4 us, which is 140,000 steps, or
roughly 115 minutes a corner at 49 ms a step. That is past the 30 minutes that the
specification allows a corner, so the bench uses the specification's two runs.

- **Settling run.** The ring, prescaler and swallow counter are replaced by a model fitted
  at the corner; every other block (bias, idac, fine_gm, pump, PFD, bang-bang detector, FVC,
  output buffer and the kit buffers) is the schematic, and the logic is the RTL. The model
  senses the real tuning current through copies of the ring's own diode and pump replica,
  and integrates `f(I_ring)`, a quadratic fitted to five transistor-ring points around the
  preset (real bias, idac and fine_gm feeding the ring). Divider edges come from the total
  phase and reach the loop through a kit buffer. The run starts with the divider 0.25 of a
  reference period behind the reference and lasts 1.4 us after the pump and the logic are
  released. Its figures are `lock_error_ui` (largest error over the last 20 cycles) and
  `static_phase_error_ps` (mean over the same cycles).
- **Transistor run.** Every block is the schematic. A short open-loop run finds where the
  divider's edges land after its reset, then the closed run starts in lock: the reference is
  placed 0.02 of a period early for two cycles (the divider lags), 0.02 late for two cycles
  (the divider leads), then on time. The bench checks that the pump's mean `vp - vmid` and
  the accumulator move the right way in each window (`correction_sign_errors`), that every
  divider period holds exactly 16 ring periods (`count_errors`), and takes the reference
  spur of `clk_out` and the supply power over the last cycles. This run is 300 ns with
  about 100 steps a nanosecond; at tt it passed the 1800 s limit of one ngspice run, so
  sign-off does not make it yet and `make loop` makes it with a longer limit. Its rows
  stand on the pending list.

## Preset

`choose_preset` asks the ring bench's `frequencies` for every band at codes 0 and 1023 at the
corner's temperature, takes the band whose code for 640 MHz lies nearest mid-scale, and
`fit_ring` refines the code from five points around it. At tt this gave band 9 and code 550
(schematic, loop bench development run), and the open-loop transistor run then measured
640.56 MHz, 3 LSB above target.

## Loop gain

The ring bench measured alpha = 0.79 at tt (schematic). With the pump current a tenth of
the ring's current and R_g of 3.38 kohm effective, the first pump's 8 kohm gave K of about
0.17. The model (see the loop model note) puts the bandwidth and peaking rows in reach at
K = 0.23 with a tracking Ki of 1/128, so Rp was raised to twelve 800 ohm units (9.6 kohm,
K about 0.22) with Cr of 2.37 pF for a 7 MHz ripple pole, and the ring's pump replica was
widened from 3.8 to 4.3 um, because the pump's diode sits lower than itune and the replica
delivered 0.088 of I_ring in place of 0.1.

## Sign-off run

In the sign-off run in a fresh clone the settling run held the phase error over its last 20
reference cycles to 0.019 UI at tt, 0.049 UI at ss and 0.031 UI at ff, with static phase
errors of 0.16, 37.6 and 23.1 ps (settling run: fitted ring and divider, other blocks
schematic). At ss the lock figure is within 0.001 UI of its limit, most of it the static
error. The preset was band 13, code 567 at tt. The ten-cycle transistor run at tt stopped
in that run on a bench fault: its open-loop check asked for two counts of ring edges from a
run that holds only one and a half. The check now asks for one count. A standalone run at
tt after the fix (band 9, code 550, lock 0.029 UI in its settling run) found the ring at
641.26 MHz in the open-loop run, but its 300 ns closed transistor run passed the 1800 s
limit of one ngspice run and gave no figures.

## Development run at tt

Before Rp was raised, a 0.63 us settling run at tt (schematic blocks, fitted ring and
divider, development run) pulled the phase error from 0.25 of a period to 0.0009 of a
period (0.014 UI) in 24 reference cycles, without overshoot, while the DAC code stepped from 550
to 552. The sign-off figures come from the bench's own runs and are in the
datasheet.

## Start-up seen in the loop

The first settling runs enabled the bias at 1 ns, with the pump parked. `vmid` rose to
1.41 V and stayed between 1.23 and 1.26 V for the 290 ns simulated, where the bias alone
settles at 0.907 V. The loop then ran slow and the phase error grew. The bench now starts
from the operating point with every block enabled, which is the preset the specification
allows, and the wake of the bias with the pump and fine_gm attached is on the pending list.
