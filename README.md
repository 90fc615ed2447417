# rentrack

rentrack is a 520 to 720 MHz sampling-clock PLL for a SKY130 1.8 V data-converter die. It
multiplies a 40 MHz reference by N = 13 to 18 with a banded five-stage differential ring, and
it is built to hold lock while the die warms from -40 to 125 C and to return quickly from
standby. The loop is hybrid: a tri-state PFD and current-steering pump drive a resistor into
the ring's fine current input (proportional path), and a bang-bang detector steps a digital
accumulator whose 13-bit word sets a current DAC of ten bits and, through a first-order
modulator, three fine bits of an eighth of its LSB (integral path). The band is found by comparing
frequencies with an offset-free charge-redistribution frequency-to-voltage converter.

```
ref ─►[refbuf]─┬────────────────────────►[pfd]─up,dn─►[cp]──► vp ──Rp──► vmid
               │                           ▲                  Cr          │
               ├──►[bbpd+retime]──early──► logic ◄──faster,done──[fvc+cmp]◄─┤
               │         ▲     band[3:0] │ therm[30:0],bin[4:0]      ▲      │
               │        div             ▼        ▼                   div    ▼
               │           [bias]──►[ring, 5 diff stages]◄── i_dac + i_fine ◄─[fine_gm]◄─ vp
               │                          │ taps (equal dummy loads)      │ itune replica
               │                          ├──►[outbuf]──► clk_out         └──► I_cp = I_ring/10
               └──── div ◄──[swallow]◄──[prescaler]◄──┘
```

## Results

The figures below come from one `signoff run` of every bench at tt, ss and ff in a fresh
clone (`.ci/run` of 8a72b06, 26 December 2026: the sign-off run), except where a row names another run.
"Schematic" means hand-written SPICE with junction areas and estimated wire loads; nothing is
extracted yet. `signoff/pending` lists every unmet row with its reason.

| Row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| Lowest band reaches down (<= 520 MHz) | 330.6 | 249.8 | 464.2 | model bench, schematic ring: codes 0 and 1023 of every band at -40 and 125 C |
| Highest band reaches up (>= 720 MHz) | 1445.2 | 1130.8 | 1731.0 | model bench, schematic ring, the same points |
| Band overlap (>= 20%) | 48.2 | 32.6 | 59.8 | model bench, schematic ring, the same points |
| Drift headroom (>= 20% spare) | 31.7 | 18.0 | 31.7 | model bench, schematic ring, the mid code at every temperature |
| Divide ratio errors (0) | 0 | 0 | 0 | divider bench, schematic, to 1.1 times the fastest ring |
| FVC sign errors at +-1.5% (0) | 0 | 0 | 0 | fvc bench, schematic; 0 over 8 mismatch samples at tt |
| Ramp slips at 520 and 720 MHz (0) | 0, 0 | 0, 0 | 0, 0 | model bench, model fitted to schematic blocks: noiseless ramps and ramps with the estimated jitter from seed 1, in the logic's lock sequence |
| Ramp phase error at 520, 720 MHz (<= 0.05 UI) | 0.005, 0.007 | 0.005, 0.007 | 0.005, 0.007 | model bench, model fitted to schematic blocks: noiseless ramps in the logic's lock sequence |
| Relock from standby (<= 1.5 us) | not measured | not measured | not measured | model bench: 0.40 us is the loop enable, and the model starts at 0 UI; a transistor wake at tt and ff slips one reference cycle first |
| Bandwidth (1.5 to 2.5 MHz) | 2.28 | 2.26 | 1.90 | model bench, model fitted to schematic blocks: worst of 640 MHz and both ends of every ramp, on the estimated dither |
| Peaking (<= 2 dB) | 0.63 | 0.65 | 0.62 | model bench, the same lock points |
| Lock, largest phase error over the last 20 cycles (<= 0.05 UI) | 0.015 | 0.033 | 0.020 | loop bench, settling run of 1.66 us: fitted ring and divider, other blocks schematic |
| Static phase error (stretch, <= 60 ps) | 11.4 | 25.7 | 15.1 | loop bench, settling run |
| Divider periods of the wrong count, ten cycles in lock (0) | 0 | 0 | 0 | loop bench, transistor run: every block schematic |
| Corrections of the wrong sign, pump and bang-bang path (0) | 0 | 0 | 0 | loop bench, transistor run |
| Reference spur (<= -30 dBc) | -36.4 | -41.7 | -39.4 | loop bench, transistor run on the schematic, read over the five cycles after its phase kicks |
| Power at 640 MHz (<= 25 mW, tt) | 4.65 |  |  | loop bench, transistor run |
| Integrated jitter at 640 MHz, 10 kHz to 20 MHz (<= 12 ps rms, tt; 10 ps stretch) | 6.62 | 6.54 | 6.78 | model bench, model fitted to schematic blocks: an estimate from the ring's impulse sensitivity function and `.noise` of every block through the loop model (ss and ff printed) |
| Logic bench failures (0), cases (>= 8), reset unknowns (0) | 5, 56, 0 |  |  | logic bench, RTL around the model on three ring sets that cover the corners' fitted values; the five misses are on the pending list |
| Route violations (0); setup and hold slack, slow and fast (>= 0 ns) | 0; 0.75, 0.63, 5.84, 0.16 |  |  | stock flow on sky130hd, routed |

The project's own design rows, from the same run:

| Design row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| Ring drift at fixed band and code, -40 to 125 C (<= 6%) | 2.97 | 9.17 | 6.87 | model bench, schematic ring |
| Top band at ss, -40 and 125 C (>= 950 MHz) |  | 1130.8 |  | model bench, schematic ring |
| Restart against held start (<= 0.2%) | 0.0007 | 0.0022 | 0.0004 | model bench, schematic ring, band 8, code 512: an enable restart against a held start of its own read from 50 ns (0.010, 0.030 and 0.004 before the line filters) |
| vmid back within 5 mV after enable (<= 300 ns) | 11 | 15 | 8 | bias bench, schematic |
| Ring within 0.05% of its held frequency after enable (<= 300 ns) | 28 | 38 | 21 | bias bench, schematic, and its slow wake over 400 us |
| Tuning-current noise at 1 MHz (<= 30 ppb/rtHz, tt; ss and ff a stretch) | 22.8 | 29.4 | 18.1 | tuning bench, schematic `.noise`; ss met by 2% |
| Ring bias-line jitter behind the loop (<= 3 ps, tt; ss and ff a stretch) | 1.67 | 1.75 | 1.82 | model bench: an estimate from `.noise` of the ring's own bias devices through each line's measured d ln f / dV and the loop model |
| Loop gain in lock within 15% of its design value 0.24 at every lock point (%) | 7.4 | 7.8 | 2.8 | model bench, model fitted to schematic blocks: K times the lines' fast share and the fine path (105.5, 109.1 and 94.7%), 0.248 to 0.258, 0.221 to 0.244 and 0.233 to 0.244 |
| Lock drops and slips while locked over the four ramps, with the estimated jitter (0) | 0, 0 | 0, 0 | 0, 0 | model bench, model fitted to schematic blocks: the logic's lock sequence, jitter from seed 1 |
| Integral path's own margin at the estimated dither (>= 45 deg) and at a quarter of its gain (>= 30 deg) | 82.5, 68.3 | 81.8, 66.4 | 80.8, 63.9 | model bench, model fitted to schematic blocks: linear model with the lines' measured pole and fast share at the smallest and largest K in lock, checked against event drift sweeps |
| The lines' drift once open, open loop at 640 MHz (<= 20 uV/us) | 11.7 | 17.1 | 12.5 | opening bench: the whole top level on transistors (schematic), pump parked, 31 ps step ceiling, the larger of nf - itune and pf - pd from 75 to 275 ns after line_short falls |
| Largest phase error over the 20 cycles after the lines open, 31 ps step ceiling (<= 0.05 UI) | 0.018 | 0.013 | 0.019 | outside the sign-off, whose 120 minutes can't hold these closed runs (pending, `opening_closed_runs`): `signoff sim` of the opening bench as of dfa322b with its closed runs, 26 December 2026 (tt read again to its digits by `make opening-closed` on 8a72b06), ff in the bench's run as of 4aa826c, ss read from its closed run's waves with the bench's own functions while the rest was still going: the whole top level on transistors (schematic) at 640 MHz, the DAC word at the open loop's level, line_short dropped on a reference falling edge (0.032, 0.021 and 0.072 UI in an earlier run with R_f shorted outside lock and half-size dummies) |
| The same at the corner's end of the range, 20 ps step ceiling (<= 0.05 UI) | 0.007 | 0.014 | 0.017 | outside the sign-off, the same runs, schematic, at 640, 720 and 520 MHz with the word from a shorted run at 20 ps (errors before the opening 0.013, 0.035 and 0.001 UI; ss read from its waves with the bench's own functions) |
| Plain resistor, capacitor and source lines in the cells besides the wire estimates (0) | 0 |  |  | passives check over every .subckt in cells/ |

With the lines open, the rows are read at reltol 1e-6 (trtol 7000), because the lines keep their
charge only to the Newton tolerance.

Printed beside the rows, from the same run:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Jitter of the ring's five stages behind the loop, 10 kHz to 20 MHz (ps rms) | 5.88 | 5.29 | 6.25 | model bench: an estimate from the schematic ring's impulse sensitivity (72 charge kicks placed by the bias run's slopes) and `.noise` of one stage at 96 bias points over its cycle; 0.80 of a dense reference at ss (pending) |
| Jitter of the tuning current behind the loop, 10 kHz to 20 MHz (ps rms) | 1.94 | 2.66 | 1.41 | model bench: an estimate from `.noise` of bias, DAC and fine transconductor through the ring's open filters and the loop model |
| Jitter of the pump and Rp behind the loop (ps rms) | 1.64 | 2.16 | 1.24 | model bench, the same estimate |
| The ring's step as the lines open, pump parked (ppm) | -125 | -39 | -284 | opening bench, whole top level on transistors (schematic), against a run that stays shorted (which wanders by -33, -29 and +61 ppm between its own windows); the model bench's pair on the ring and tuning blocks at its lock point read -161.5, -66.9 and -230.3 ppm, and its loop model opens its lines with that step |
| The lines' drift once open at the default reltol 1e-3 (uV/us) | 77.9 |  |  | opening bench, the same open-loop run at tt |
| Largest DAC-modulator tone, 13-bit word (dBc) | -73.5 | -73.1 | -73.6 | model bench, 8192 locked cycles a lock level, Hann window: the record now holds the loop's answer to the lines' opening step as it drains through the filters, which the tone search reads (-92.2, -91.5 and -93.6 dBc in the run of afc7e34, before the model took the step; pending); -70.9 dBc at tt with the first cut's 10-bit word |
| Cold start: tuning current within 0.05% after the enable (us) | 11.0 | 11.0 | 11.0 | bias bench, schematic, against the logic's 12.4 us of bias and ring waits |
| Standby draw of bias, ring, DAC, fine transconductor and parked pump (uA) | 622 | 519 | 751 | bias bench, schematic |

CI (`.ci/run` of 8a72b06 in a fresh clone with an empty HOME, 8 processors at 2.0 GHz) took 92
minutes (5519 s wall) and 36390 s of user and system time on 26 December 2026, with no other
simulation beside it: SIGNOFF OPEN with every failing row on the pending list, and 919 tests
passed. The model bench, whose runs start at a lower priority than the opening and loop
benches', ended the run (5111 to 5308 s of wall, 3035 to 3331 s of CPU a corner); the opening
bench took 2529 to 4118 s of CPU a corner, the loop bench 2271 to 2581 s, the logic bench 1346 s
and the flow 1355 s. The opening bench's closed runs are not in the sign-off: each chain of a
word run and a closed run of the whole top level took more than an hour alone on this machine
(the opening chain failure note; pending, `opening_closed_runs`). CPU time compares across
machines only as a ratio of runs in one job; the loop note (CPU time of each bench) gives each
bench's time in the run of 237d86b and each changed bench's time beside its earlier version, and
`signoff/pending` lists the sign-off's work budget (`ci_work_budget`), which is not met.

The ring and bias hold the band as the die warms: the beta multiplier biases a threshold
stage whose current falls when hot, and the ring carries more current with larger band
capacitors. Range and overlap are met at every corner, drift headroom at tt and ff, and the
fixed-code drift at tt alone (6.87% at ff against 6%). At ss
the lock range falls on the top bands, whose binary capacitor steps are large, and the ring's
own slope at fixed current is twice that at tt, so drift headroom and the fixed-code drift stay
open there (see the ring's temperature failure note). A wake with valid codes closes the loop
0.40 us after the wake: the bias core stays on in standby, the base and DAC currents keep
flowing into the ring's diodes, so the ring's filtered bias lines stay charged, and the off
band plates are held by a follower, so the ring is back within 0.05% in 21 to 38 ns.

The current that tunes the ring is quiet enough for the jitter budget's 4 ps share. Every
source into the ring's tuning input copies a degenerated reference through a gate line
low-passed near 2 kHz (8 Mohm of xhigh poly into MIM capacitors for the base current, 6 Mohm
into a MOS capacitor for the DAC); the fine transconductor is a degenerated pair whose
currents poly resistors set; at vmid its output stands 0.17 uA off zero at tt, as its output sits
79 mV below its mirror's diode. The filtered sources run
through standby into the ring's diodes, and a cold start shorts the filter resistors for 440
reference cycles. The DAC takes a 13-bit word whose three fine bits weigh an eighth of its LSB
(tuning-current noise failure note).

The ring's own bias lines, whose diodes' noise reached every stage at once (26.1 ps behind the
loop), are low-passed by 80 Mohm into 14 pF and 6 pF in lock and shorted outside it; the fine
current crosses a channel R_f, biased by its twin at the diodes' density, into the diode and
drives a fine tail in each stage, so the proportional path keeps its gain at every corner
(the ring's bias-line failure note). R_f is never shorted, so the standing fine current crosses
it before the lines open as after, and opening them moves the ring only by the shorts' charge,
which dummies sized to the shorts take back (the line opening failure note); the transistor loop
holds lock through the opening at both step ceilings at every corner (the opening bench's
closed runs, outside the sign-off). The model bench reads the lines' jitter share at 1.67 ps at
tt, an estimate. The jitter estimate reads 6.62 ps rms at tt (5.88 ps of it the ring's five
stages, mostly their tails' noise in the plotted run of 237d86b), with every source's share printed and plotted by the model bench.
The logic opens those filters on its lock flag, which needs exact divider counts and a
balanced early count, and the model runs the same sequence with the ring's jitter injected
from a fixed seed, so its ramps hold lock at every corner (the lock detector failure note).

## Getting started

On a fresh machine with the SKY130 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog and
Yosys, these two commands do all the set-up (a Python environment in `build/venv`):

```
make loop      # the whole loop at the typical corner, with its lock plot in doc/plots
make test      # the tests
```

`make loop` runs the loop bench through `signoff sim`, so it simulates exactly as the
sign-off does. `make signoff` runs the sign-off; `make ring`, `make divider`, `make fvc`
and `make bias` run one bench the same way (`CORNER=ss` picks the corner, `SAMPLES=0`
leaves out the FVC's mismatch samples); `make sim BENCH=pd` runs any other bench; `make
sizing` rebuilds the gm/ID and delay tables at tt, ss and ff; and `make slice` times a
50 ns slice of the whole transistor loop; `make settling` runs the loop's settling run
alone; `make opening-closed` runs the opening bench with its two closed runs through the
opening at every corner, outside CI (its figures in the line opening failure note); `make opening-sweep` runs the opening bench's closed run under several step ceilings
and tolerances (results in the line opening failure note); `make crossings` runs the bias, ring and divider
at the corner crossings of `benches/crossings.toml` (results in `doc/crossings.md`). A bench started by hand stops and names these
commands: ngspice runs only under signoff, which gives it the kit's start-up settings
(`set ngbehavior=hsa`), without which a device of many fingers carries 13% more than as
many single fingers.

## Sign-off

The project needs `signoff`, the sign-off command, on the path. It runs every bench of
`signoff/rentrack.toml` at the typical, slow and fast corners and holds each figure to the
specification's limits in `signoff/rentrack.limits.toml`. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `rentrack.spice`, the top level |
| `sizing/` | gm/ID and delay tables built from ngspice sweeps, with a lookup |
| `rtl/` | the logic in SystemVerilog |
| `model/` | the event-driven loop model and the linear loop |
| `benches/` | ngspice benches, each a Python script that signoff runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests, with cases the project wrote and fixtures taken from elsewhere |
| `doc/` | datasheet, design review, loop notes, failure notes and plots |
