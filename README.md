# rentrack

rentrack is a 520 to 720 MHz sampling-clock PLL for a SKY130 1.8 V data-converter die. It
multiplies a 40 MHz reference by N = 13 to 18 with a banded five-stage differential ring, and
it is built to hold lock while the die warms from -40 to 125 C and to return quickly from
standby. The loop is hybrid: a tri-state PFD and current-steering pump drive a resistor into
the ring's fine current input (proportional path), and a bang-bang detector steps a digital
accumulator that sets a 10-bit current DAC (integral path). The band is found by comparing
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

The figures below come from one `signoff run` of every bench at tt, ss and ff, in a fresh
clone (the sign-off run), except where a row names another run. "Schematic" means
hand-written SPICE with junction areas and estimated wire loads; nothing is extracted yet.
`signoff/pending` lists every unmet row with its reason.

| Row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| Lowest band reaches down (<= 520 MHz) | 444.9 | 331.8 | 625.1 | ring bench, schematic |
| Highest band reaches up (>= 720 MHz) | 584.9 | 467.2 | 800.6 | ring bench, schematic |
| Band overlap (>= 20%) | 80.0 | 72.0 | 85.7 | ring bench, schematic |
| Drift headroom (>= 20% spare) | -93.2 | -214.0 | -55.6 | ring bench, schematic |
| Divide ratio errors (0) | 0 | 0 | 0 | divider bench, schematic, to 1.1 times the fastest ring |
| FVC sign errors at +-1.5% (0) | 0 | 0 | 0 | fvc bench, schematic; 0 over 8 mismatch samples at tt |
| Lock, largest phase error over the last 20 cycles (<= 0.05 UI) | 0.019 | 0.049 | 0.031 | loop bench, settling run: fitted ring and divider, other blocks schematic |
| Static phase error (stretch, <= 60 ps) | 0.16 | 37.6 | 23.1 | loop bench, settling run |
| Divider periods of the wrong count, ten cycles in lock (0) | 0 | 0 | 0 | loop bench, transistor run: every block schematic |
| Corrections of the wrong sign, pump and bang-bang path (0) | 0 | 0 | 0 | loop bench, transistor run |
| Reference spur (<= -30 dBc) | -37.9 | -42.6 | -44.8 | loop bench, transistor run |
| Power at 640 MHz (<= 25 mW, tt) | 4.24 | | | loop bench, transistor run |
| Bandwidth (1.5 to 2.5 MHz) | 2.22 | 1.83 | 2.36 | model bench, model fitted to schematic blocks; voided by its failed ramps |
| Peaking (<= 2 dB) | 1.24 | 1.36 | 1.15 | model bench, as above |
| Logic bench failures (0), cases (>= 8), reset unknowns (0) | 0, 18, 0 | | | logic bench, RTL around the model |
| Route violations (0); setup and hold slack, slow and fast (>= 0 ns) | 0; 1.07, 0.14, 6.55, 0.16 | | | stock flow on sky130hd, routed |

CI (`.ci/run` in a fresh clone with an empty HOME, 8 cores) took 72 minutes for this run,
most of it the loop bench's transistor runs and the FVC's mismatch samples.

The ring's frequency at a fixed code rises steeply from -40 to 125 C, because the bias
current rises with temperature while the ring itself speeds up hot, so the range, drift
and ramp rows fail at present. The lock figure samples a slow wander of the integral path
at its pull-in gain, and at tt it moved between 0.019 and 0.050 UI with the solver's step
control, so the lock rows have little margin yet (see the loop note).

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
50 ns slice of the whole transistor loop. A bench started by hand stops and names these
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
