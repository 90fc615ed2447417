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

## The closed loop at finer steps

The opening bench read its closed run at the 31 ps step ceiling only. The same closed deck (the
whole top level on transistors at tt, 640 MHz, the DAC word from the 31 ps open loop, line_short
falling 16 reference cycles after the placement) walked off after the opening at finer
settings. `make opening-sweep` at tt (`signoff sim`, schematic, 25 December 2026) runs it once for
each setting, all at code 538 + 5/8 of band 8; the drifts are fitted to the cycle means from the
second cycle after the opening:

| Step ceiling, reltol | Points a ns | vp - vmid before | Error before, largest after (UI) | Ring, last 5 cycles | nf, pf, itune drift (uV/us) |
|---|---|---|---|---|---|
| 31 ps, 1e-3 | 35 | +0.0 mV | 0.003, 0.016 | +61 ppm | +66, -18, -37 |
| 20 ps, 1e-3 | 51 | -2.1 mV | 0.063, 0.150 | +400 ppm | +234, -1175, -297 |
| 10 ps, 1e-3 | 100 | -3.5 mV | 0.098, 0.533 | +1920 ppm | +1614, -1715, -1412 |
| 20 ps, 1e-4 | 100 | -2.7 mV | 0.077, 0.089 | +110 ppm | +124, -139, -76 |
| 10 ps, 1e-4 | 110 | -3.4 mV | 0.096, 0.213 | +530 ppm | +483, -730, -395 |
| 20 ps, 1e-5 | 250 | -3.6 mV | 0.101, 0.136 | +216 ppm | +208, -297, -146 |

The opening bench's second closed run, 20 ps with its word from a shorted run at 20 ps, in the
sign-off run of 06795f6 (`.ci/run`, schematic, 25 December 2026):

| Corner | Ratio | Error before, largest after (UI) | nf, pf drift (uV/us) |
|---|---|---|---|
| tt | 16 (640 MHz) | 0.013, 0.095 | +233, -1182 |
| ss | 18 (720 MHz) | 0.036, 0.151 | +656, -567 |
| ff | 13 (520 MHz) | 0.001, 0.085 | +519, -345 |

### What the runs show

The drift starts as the lines open and runs at a steady rate from then on, whatever the loop
does with vp; the pump's growing correction is the loop answering it. Nothing on either line
conducts: nf and pf keep their charge on 14 and 6 pF behind 80 Mohm, held by gates, a MOS and a
MIM capacitor, and the off shorts and their dummies, whose junctions sit at 0 V. A current in
the circuit would not change with the simulator's settings, yet the rate changes 25-fold on nf
and 95-fold on pf with the step and reltol. It does not fall away as the settings tighten,
though: at 20 ps, nf read +234, +124 and +208 uV/us and pf -1175, -139 and -297 uV/us at reltol
1e-3, 1e-4 and 1e-5. So the cause is not settled. Neither the simulator alone (no run converges
towards no drift) nor a path in the circuit (none is found) is shown. The next runs are to
follow the charge into each line through each device's terminals, and to run only the cycles
after the opening at tight settings, started from the state just before it: the run at 20 ps and
reltol 1e-5 took 14050 s on one processor. Until then the model and the logic bench carry no
drift of the lines (pending, `line_drift_open`).

With the lines still shorted, the ring at the same word ran faster at finer steps: before the
opening the loop held vp 2.1 to 3.5 mV below vmid, about 0.2% of the ring's frequency at 10 ps
against 31 ps, and with the integral path held the phase sat 0.06 to 0.10 UI early. So the
opening bench's second closed run, `line_opening_edge`, takes its word from a shorted open-loop
run at its own 20 ps ceiling. At tt that run read 640.427 MHz at code 534 + 4/8, where the 31 ps
run read 639.260 MHz (+1826 ppm; pending, `step_ceiling_frequency`).

## Left open

`line_opening_edge` fails, the lines' drift after the opening is not explained, and the opening
rows wait for a converged read (`line_drift_open`, `line_opening_converged`).
