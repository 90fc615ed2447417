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

The figures below come from one `signoff run` of every bench at tt, ss and ff in a fresh clone
(`.ci/run`, 22 December 2026: the sign-off run), except where a row names another run.
"Schematic" means hand-written SPICE with junction areas and estimated wire loads; nothing is
extracted yet. `signoff/pending` lists every unmet row with its reason.

| Row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| Lowest band reaches down (<= 520 MHz) | 308.0 | 231.0 | 426.3 | ring bench, schematic |
| Highest band reaches up (>= 720 MHz) | 1371.3 | 1060.3 | 1663.1 | ring bench, schematic |
| Band overlap (>= 20%) | 45.0 | 28.5 | 58.5 | ring bench, schematic |
| Drift headroom (>= 20% spare) | 26.5 | 2.3 | 34.6 | ring bench, schematic |
| Divide ratio errors (0) | 0 | 0 | 0 | divider bench, schematic, to 1.1 times the fastest ring |
| FVC sign errors at +-1.5% (0) | 0 | 0 | 0 | fvc bench, schematic; 0 over 8 mismatch samples at tt |
| Ramp slips at 520 and 720 MHz (0) | 0, 0 | 0, 0 | 0, 0 | model bench, model fitted to schematic blocks |
| Ramp phase error at 520, 720 MHz (<= 0.05 UI) | 0.006, 0.009 | 0.006, 3.175 | 0.006, 0.009 | model bench |
| Relock from standby (<= 1.5 us) | 0.40 | 0.40 | 0.40 | model bench |
| Bandwidth (1.5 to 2.5 MHz) | 2.25 | 1.76 | 2.28 | model bench |
| Peaking (<= 2 dB) | 1.65 | 1.77 | 1.64 | model bench |
| Lock, largest phase error over the last 20 cycles (<= 0.05 UI) | 0.013 | 0.010 | 0.017 | loop bench, settling run: fitted ring and divider, other blocks schematic |
| Static phase error (stretch, <= 60 ps) | 9.4 | 7.5 | 13.9 | loop bench, settling run |
| Divider periods of the wrong count, ten cycles in lock (0) | 0 | 0 | 0 | loop bench, transistor run: every block schematic |
| Corrections of the wrong sign, pump and bang-bang path (0) | 0 | 0 | 0 | loop bench, transistor run |
| Reference spur (<= -30 dBc) | -48.5 | -55.8 | -46.4 | loop bench, transistor run on the schematic, read over the five cycles after its phase kicks |
| Power at 640 MHz (<= 25 mW, tt) | 5.01 |  |  | loop bench, transistor run |
| Integrated jitter (<= 12 ps rms, tt) | not built |  |  | see `signoff/pending` |
| Logic bench failures (0), cases (>= 8), reset unknowns (0) | 0, 21, 0 |  |  | logic bench, RTL around the model |
| Route violations (0); setup and hold slack, slow and fast (>= 0 ns) | 0; 1.86, 0.13, 6.56, 0.16 |  |  | stock flow on sky130hd, routed |

The project's own design rows, from the same run:

| Design row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| Ring drift at fixed band and code, -40 to 125 C (<= 6%) | 4.23 | 12.02 | 6.08 | ring bench, schematic |
| Top band at ss, -40 and 125 C (>= 950 MHz) |  | 1060.3 |  | ring bench, schematic |
| Restart against held start (<= 0.2%) | 0.010 | 0.030 | 0.004 | ring bench, schematic |
| vmid back within 5 mV after enable (<= 300 ns) | 17 | 28 | 12 | bias bench, schematic |
| Ring within 0.05% of its held frequency after enable (<= 300 ns) | 32 | 41 | 25 | bias bench, schematic, and its slow wake over 400 us |
| Tuning-current noise at 1 MHz (<= 30 ppb/rtHz, tt; ss and ff a stretch) | 23.2 | 30.07 | 18.3 | tuning bench, schematic `.noise` |

Printed beside the rows, from the same run:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Jitter of the tuning current behind the loop, 10 kHz to 20 MHz (ps rms) | 3.01 | 3.68 | 2.39 | model bench: an estimate from `.noise` of bias, DAC and fine transconductor through alpha and the loop model |
| Largest DAC-modulator tone, 13-bit word (dBc) | -53.4 | -52.5 | -53.3 | model bench, 8192 locked cycles a lock level, Hann window; -45.7 dBc at tt with the first cut's 10-bit word |
| Cold start: tuning current within 0.05% after the enable (us) | 11.0 | 11.0 | 11.0 | bias bench, schematic, against the logic's 12.4 us of bias and ring waits |
| Standby draw of bias, ring, DAC, fine transconductor and parked pump (uA) | 440 | 368 | 532 | bias bench, schematic |

CI (`.ci/run` in a fresh clone with an empty HOME, 8 processors) does not yet end within 60
minutes on this machine: the fresh-clone run of 23 December 2026 took 72.6 minutes (4357 s),
SIGNOFF OPEN with every failing row on the pending list and 514 tests passed, against 98.2
minutes (5893 s) for the run that made the figures above, which it printed again except the
FVC's held margins and power (moved by 0.01 to 0.2 mV and at most 0.006%). The loop and FVC decks keep only the vectors they read,
the FVC stops after its conversion, CI starts two runs a processor, and the benches other than
the loop run ngspice at a lower priority, so the loop's transistor runs no longer end the run
alone; every large bench now ends within the last five minutes, so what is left is the
benches' work. The loop note (Fewer vectors, an earlier start and a priority for the loop)
gives each bench's time, and `signoff/pending` lists the run time (`ci_wall_time`).

The ring and bias hold the band as the die warms: the beta multiplier biases a threshold
stage whose current falls when hot, and the ring carries more current with larger band
capacitors. Range and overlap are met at every corner and the drift rows at tt and ff. At ss
the lock range falls on the top bands, whose binary capacitor steps are large, and the ring's
own slope at fixed current is twice that at tt, so drift headroom and the ramp phase rows stay
open there (see the ring's temperature failure note). A wake with valid codes closes the loop
0.40 us after the wake: the bias core stays on in standby, the DAC runs into a park switch,
and the off band plates are held by a follower, so the ring is back within 0.05% in 25 to
41 ns.

The current that tunes the ring is quiet enough for the jitter budget's 4 ps share. Every
source into the ring's tuning input copies a degenerated reference through a gate line
low-passed near 2 kHz (8 Mohm of xhigh poly into MIM capacitors for the base current, 6 Mohm
into a MOS capacitor for the DAC); the fine transconductor is a degenerated pair whose
currents poly resistors set, with no standing output current. The filtered sources run
through standby into a dummy at the tuning input's level, and a cold start shorts the filter
resistors for 440 reference cycles. The DAC takes a 13-bit word whose three fine bits weigh an
eighth of its LSB, so the first-order modulator's largest tone falls from -45.7 to -53.4 dBc
at tt (tuning-current noise failure note).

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
alone; `make crossings` runs the bias, ring and divider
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
