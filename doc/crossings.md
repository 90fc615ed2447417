# Corner crossings of the bias, ring and divider

Sign-off runs every bench at tt, ss and ff, each with the kit's passives at the same side as
its transistors. The specification's ranges also allow the crossings below, so we run the
bias, ring and divider benches there once, outside CI, with

```
make crossings JOBS=2
```

which runs `signoff sim` on `benches/crossings.toml`. That file includes the project's
configuration and adds four corners. The runs below were started while the sign-off run
shared the machine, so the bias and divider ran as separate `signoff sim` calls on the same
file (`bias` at all four corners, `divider` at two and then the other two). The ring bench sweeps -40 to 125 C at every corner
itself, so its corner temperature sets only the middle band's run.

| Corner | Transistors | Supply | Temperature | Passives | Why |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high | slowest ring start and prescaler |
| ff_hot_low | ff | 1.71 V | 125 C | low | a temperature-flattened ring stays fast while the prescaler slows |
| ff_passives_high | ff | 1.89 V | -40 C | high | fast devices with slow resistors and capacitors |
| ss_passives_low | ss | 1.71 V | 125 C | low | slow devices with fast resistors and capacitors |

## Bias

Bias bench at each crossing, schematic. The wake is bias, ring, idac at code 512 and the fine
transconductor with the pump parked.

| Corner | I_base (uA) | at -40 C / 125 C | vmid - vdd/2 (mV, worst) | standby (uA) | vmid wake (ns) | ring after 600 ns |
|---|---|---|---|---|---|---|
| ss_cold | 67.4 | 1.065 / 0.896 | 35.8 | 106 | 66 | -11.6% |
| ff_hot_low | 81.6 | 1.068 / 0.904 | 13.5 | 132 | 68 | -5.9% |
| ff_passives_high | 62.4 | 1.085 / 0.885 | 9.5 | 100 | 70 | -13.7% |
| ss_passives_low | 92.2 | 1.055 / 0.911 | 49.8 | 151 | 85 | -4.1% |

The core starts and the outputs keep their temperature slope at every crossing, and vmid is
back within 5 mV in under 100 ns. The ring's slow return after standby is the same fault as at
the three sign-off corners (the ring's wake failure note, ``ring_wake`` on the pending list).
vmid sits up to 50 mV above half supply at ss with low passives, where the buffer's follower
runs short of current; no row holds that offset yet, and the pump's matching over vmid is
benched at +-150 mV.

## Divider

Divider bench at each crossing, schematic: every ratio 13 to 18 at 520 and 792 MHz and at
1.1 times the fastest ring (band 15 at full current, -40 and 125 C).

| Corner | fastest ring (MHz) | top input (MHz) | wrong ratios |
|---|---|---|---|
| ss_cold | 1435 | 1579 | 0 |
| ff_hot_low | 1810 | 1991 | 0 |
| ff_passives_high | 1858 | 2044 | 0 |
| ss_passives_low | 1467 | 1613 | 0 |

At 1.71 V the temperature-flattened ring is fastest hot (1810 MHz at 125 C against 1694 MHz
at -40 C), and the prescaler still counts at 1.1 times that.

## Ring

The ring bench has not completed at the crossings. Its first runs shared the machine with
the sign-off run at low priority: at ff_passives_high and ss_passives_low they stopped at the
benches' 1800 s ngspice limit, and at ss_cold and ff_hot_low they had printed no figures when
the run was stopped. A second run alone would take about 35 minutes and did not fit this
cut, so the ring's crossings are listed in ``signoff/pending``. The divider's runs above
simulate the ring's top band at each crossing, and the ring bench at ss already sweeps
-40 to 125 C at 1.71 V with high passives.
