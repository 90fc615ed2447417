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

RESULTS_TABLE

Every figure names the run that made it. "Schematic" means hand-written SPICE with
junction areas and estimated wire loads; nothing is extracted yet. The full list of
unmet rows and parts not built yet is `signoff/pending`, which CI prints.

## Getting started

On a fresh machine with the SKY130 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog and
Yosys, these two commands do all the set-up (a Python environment in `build/venv`):

```
make loop      # the whole loop at the typical corner, with its lock plot in doc/plots
make test      # the tests
```

`make signoff` runs the sign-off, `make ring`, `make divider` and `make fvc` run one bench
(`CORNER=ss` picks the corner), and `make slice` times a 50 ns slice of the whole transistor
loop.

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
