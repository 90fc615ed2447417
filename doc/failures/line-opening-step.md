# The ring stepped as its line filters opened

## Failure

In lock the logic drops line_short, which opened the ring's two bias-line filters and R_f
together. No bench opened them on transistors in a running loop: the model opened them holding
the tuning current of that moment with no step, the lines bench read their sensitivity and fast
share but never the opening, and the loop bench's settling run is read before lock is flagged.

The opening bench now does (the whole top level on transistors at 640 MHz, the DAC word held at
the level that the open loop gives for 640 MHz, the pump parked for the step and running for the
closed run). Before the fix (`signoff sim` of the opening bench, schematic, 25 December 2026):

| Corner | Step, open loop | Shorts' charge left on nf, pf | R_f's drop, shorted then open | Largest error, 20 cycles after |
|---|---|---|---|---|
| tt | +516 ppm | -0.08, -0.18 mV | 0.22 then 2.66 mV | 0.032 UI |
| ss | +562 ppm | -0.07, -0.08 mV | 0.40 then 4.39 mV | 0.021 UI |
| ff | +915 ppm | -0.10, -0.31 mV | 0.20 then 3.02 mV | 0.072 UI |

At ff the error was still growing after 20 cycles. At tt and ss the proportional path held the
step within 0.05 UI, with vp - vmid moved by about 1.1 mV at tt and 2.2 mV at ff, about 470
and 415 ppm a mV: the fine path's gain held with the filters open in these runs.

## Cause

- R_f was shorted outside lock, so the standing fine current crossed it only once the lines
  opened, and the fine tails took its drop at once. At vp = vmid the fine transconductor puts
  out 0.17 uA at tt: its output sits at itune (0.743 V), 79 mV below its mirror's diode, and
  its output conductance is 2.2 uA/V (0.95 of it the PMOS output, the rest the NMOS input's
  drain). Opening R_f alone, with the lines kept shorted, stepped the ring by +590 ppm at tt;
  opening the lines alone, with R_f kept shorted, by -133 ppm.
- The shorts' dummies, half the shorts' width, left part of the channel charge on the lines.
  The share that nulls it depends on the corner: for the heads' line it ran from 0.52 (ss) to
  0.58 (ff) of the short.

## What was tried

1. A cascoded fine transconductor (a wide-swing PMOS cascode mirror and NMOS cascodes whose
   gates follow each input): the output conductance fell only from 2.2 to 1.4 to 1.6 uA/V over
   tt, ss and ff at 27, -40 and 125 C, and the input device on vp's side was left with 36 mV of
   Vds at tt, which cut its positive swing from 19 to 7 uA. Dropped (DC runs of the cell alone
   under the kit's start-up settings).
2. R_f never shorted. The standing fine current crosses it before the lines open as after, so
   the opening leaves the fine tails where they were, whatever the transconductor's or the
   pump's offset. Outside lock the fine path adds its share, about its full gain, to the fine
   current's reach. Kept. With the shorts' dummies unchanged the step fell to -117 ppm at tt.
3. Dummies sized to the shorts. On the heads' line the share of the short that nulls the
   charge ran from 0.52 (ss) to 0.58 (ff) with the 20 um short, so the short was halved to
   10 um (about 300 ohm beside the PMOS diode's 540) with a dummy at 0.55 of it, and the tails'
   dummy went to 0.535 of its short. Kept.

R_f now loads the fine transconductor in the pull-in too. Its small-signal share is 3% (R_g
10.27 against 9.95 kohm at tt), but beyond a few uA the channel compresses the fine current
(about +6 uA and -10 to -14 uA at 100 to 150 mV of vp - vmid, against 15 uA shorted), so the
model bench now reads R_g from points 10 mV either side of vmid and keeps the outer points for
the compression. The loop bench's settling run copies R_f and its bias into the fitted ring's
input and adds the fine tails' d ln f / dV. At tt its lock figure read 0.021 UI against 0.014,
and the logic bench still failed 5 of its 56 cases. The settling model's first cut read the
diodes' current with R_f's bias current in it, about 4 uA that the fit's currents leave out, so
its ring ran 2.8% fast and the run ended 0.87 UI off at tt; it now takes that current out through
a sense source on the copied Xfg.

## After the fix

Open-loop runs of the whole top level (`signoff sim` of the opening bench at tt, and its decks
at ss and ff with the cell changed, schematic, 25 December 2026), means over 160 to 300 ns:

| Corner | Step | nf, pf as the lines open | Largest error, 20 cycles after |
|---|---|---|---|
| tt | -77 ppm | +0.004, +0.054 mV | 0.017 UI (closed run) |
| ss | about -100 ppm | +0.008 to +0.011, +0.078 mV | not run |
| ff | about -130 ppm | -0.018 to -0.011, +0.025 mV | not run |

The shorted runs themselves wander by up to 100 ppm between windows, so the steps at ss and ff
are known to about that. The sign-off run of 95c4469 (`.ci/run`, schematic, 25 December 2026),
with the compensation capacitors then drawn as kit MIM capacitors, read steps of -37, -55 and
-164 ppm and `line_opening` errors of 0.016, 0.012 and 0.015 UI at tt, ss and ff. The model bench measures the step on the ring and tuning blocks at its
own lock point (-58 ppm at tt) and its loop model opens the lines with it.

## The closed loop with the lines open

The opening bench first read its closed run at the 31 ps step ceiling only, at ngspice's default
tolerances. The same closed deck (the whole top level on transistors at tt, 640 MHz, the DAC word
from the 31 ps open loop, line_short falling 16 reference cycles after the placement) walked off
after the opening at finer settings. `make opening-sweep` at tt (`signoff sim`, schematic,
25 December 2026) runs it once for each setting, all at code 538 + 5/8 of band 8; the drifts are
fitted to the cycle means from the second cycle after the opening:

| Step ceiling, reltol | Points a ns | vp - vmid before | Error before, largest after (UI) | Ring, last 5 cycles | nf, pf, itune drift (uV/us) |
|---|---|---|---|---|---|
| 31 ps, 1e-3 | 35 | +0.0 mV | 0.003, 0.016 | +61 ppm | +66, -18, -37 |
| 20 ps, 1e-3 | 51 | -2.1 mV | 0.063, 0.150 | +400 ppm | +234, -1175, -297 |
| 10 ps, 1e-3 | 100 | -3.5 mV | 0.098, 0.533 | +1920 ppm | +1614, -1715, -1412 |
| 20 ps, 1e-4 | 100 | -2.7 mV | 0.077, 0.089 | +110 ppm | +124, -139, -76 |
| 10 ps, 1e-4 | 110 | -3.4 mV | 0.096, 0.213 | +530 ppm | +483, -730, -395 |
| 20 ps, 1e-5 | 250 | -3.6 mV | 0.101, 0.136 | +216 ppm | +208, -297, -146 |

The bench's second closed run, at the corner's end of the range and 20 ps with its word from a
shorted run at 20 ps, failed at every corner in the sign-off run of 06795f6 (`.ci/run`,
schematic, 25 December 2026), all at the default tolerances:

| Corner | Ratio | Error before, largest after (UI) | nf, pf drift (uV/us) |
|---|---|---|---|
| tt | 16 (640 MHz) | 0.013, 0.095 | +233, -1182 |
| ss | 18 (720 MHz) | 0.036, 0.151 | +656, -567 |
| ff | 13 (520 MHz) | 0.001, 0.085 | +519, -345 |

The drift started as the lines opened and ran at a steady rate from then on, whatever the loop
did with vp; the pump's growing correction was the loop answering it. Since the rate did not fall
away from reltol 1e-3 to 1e-5, it was first left unexplained, the simulator not shown as the cause.

## Cause

Nothing on either line conducts. With the lines open, nf and pf keep their charge on 14 and 6 pF
behind 80 Mohm, held by gates, MOS capacitors and the off shorts and their dummies, whose
junctions sit at 0 V; the kit's cards have igcmod = igbmod = 0. So the only thing that moves them
is the charge that each time point's Newton solve leaves behind. ngspice accepts a solve once
every node moves less than reltol times its voltage plus vntol between iterations, 0.72 mV on a
0.72 V line at the default reltol of 1e-3. The charge error that this leaves is small on each
point, but it keeps one sign as the ring repeats its cycle, and only R_f takes it away (about
1.1 ms on nf), so it builds up into a steady drift whose rate follows the pattern of time points:
erratic with the step ceiling and reltol. The sweep stopped at reltol 1e-5, where it had not yet
fallen away; at reltol 1e-6 it falls to about a seventh of the default setting's in the open
loop at tt, and the closed loop holds lock through the opening (below).

Raising trtol by the factor by which reltol falls (7000 against the default 7) keeps the
truncation-error tolerance, their product, where it was, so the time points stay where the
default puts them and the run costs about the same.

## Fix

No circuit changes. Every transistor run that reads a figure with the lines open, and each
shorted run it is read against or takes its word from, runs at reltol 1e-6 and trtol 7000: the
opening bench's open-loop pair and both its closed runs with their word runs, and the model
bench's opening pair (-161.5, -66.9 and -230.3 ppm at tt, ss and ff in the sign-off run of
8a72b06, against -82, -62 and -189 at the default reltol in that of 06795f6). The runs whose
lines stay shorted keep their settings. The model and the logic bench carry no drift of the
lines.

The opening bench's opened run now goes on to 400 ns, and the `line_drift` row holds the larger
drift of nf - itune and pf - pd from 175 to 375 ns (each line against its source, averaged over
runs of 16 ring periods) to 20 uV/us; at tt the same run at the default setting is printed
beside it (`line_drift_default`). `signoff sim` of the opening bench at tt (schematic,
26 December 2026), open loop at 640 MHz, pump parked, 31 ps:

| Setting | nf - itune | pf - pd | Time points in 400 ns | Run time |
|---|---|---|---|---|
| reltol 1e-3, trtol 7 | +74.5 uV/us | +77.9 uV/us | 14323 | 1379 s |
| reltol 1e-6, trtol 7000 | +11.7 uV/us | +9.4 uV/us | 14262 | 1482 s |

In the same run both closed runs at 640 MHz held lock through the opening: 0.018 UI at 31 ps
(0.016 at the default setting in the same job's run of 5356afb) and 0.007 UI at 20 ps (0.095);
at 20 ps nf rose +10 and pf fell 4 uV/us over the cycles after the opening, against +233 and
-1182. The converged runs took 1.04 to 1.11 times as long a step on the same number of steps.
The step as the lines open read -125 ppm at tt, against -37 ppm at the default setting in the
sign-off run of 06795f6.

The same bench (as of dfa322b) at every corner, `signoff sim`, schematic, 26 December 2026
(tt in the run above; ss and ff's open loop in a second run, whose figures were read from its
waves with the bench's own functions while its other runs were still going; ff's closed runs in
a third run of the bench as of 4aa826c, alone, which also read ff's open loop as before):

| Corner | Drift, open loop, nf - itune and pf - pd (uV/us) | Step (ppm) | 31 ps, 640 MHz: before, largest after (UI) | 20 ps: ratio, before, largest after (UI); nf, pf drift (uV/us) |
|---|---|---|---|---|
| tt | +11.7, +9.4 | -125 | 0.006, 0.018 | 16 (640 MHz), 0.013, 0.007; +10, -4 |
| ss | +17.1, +16.5 | -39 | 0.017, 0.013 | 18 (720 MHz), 0.035, 0.014; +11, -1 |
| ff | +12.5, +5.3 | -284 | 0.004, 0.019 | 13 (520 MHz), 0.001, 0.017; +4, -6 |

`make opening-closed` at tt (the bench of 8a72b06, which runs the closed runs only with
`--closed`; schematic, 26 December 2026) read the tt row again to its digits: 0.006 and 0.018 UI
at 31 ps, 0.013 and 0.007 UI at 20 ps, drift +11.7 and +9.4 uV/us, step -125 ppm. It took 4598 s
and 11073 s of CPU alone, its chains 885 + 3224 s (31 ps) and 760 + 3767 s (20 ps).

## Left open

The closed runs are outside the sign-off: each chain of a word run and a closed run took more
than an hour alone on the machine of 26 December 2026, longer than the sign-off can give it (the
opening chain failure note). `make opening-closed` runs the bench with them at every corner;
the table above holds its figures until that target runs again (pending, `opening_closed_runs`).
At ss the open lines' drift, 17.1 uV/us, meets its 20 uV/us by 14% of the limit.

With the lines shorted, the ring at one word runs faster at finer step ceilings, by about 0.2%
at 10 ps against 31 ps (`step_ceiling_frequency`): truncation, which reltol does not change.
Each closed run therefore takes its word from a shorted open-loop run at its own ceiling and
setting.
