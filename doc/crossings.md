# Corner crossings of the bias, ring and divider

Sign-off runs every bench at tt, ss and ff, each with the kit's passives at the same side as
its transistors. The specification's ranges also allow the crossings below, so we run the
bias, ring and divider benches there once, outside CI, with

```
make crossings JOBS=2
```

which runs `signoff sim` on `benches/crossings.toml`. That file includes the project's
configuration and adds four corners. The runs below were made as separate `signoff sim`
calls on the same file, one bench at a time. The divider's runs predate the idac and plate
bias changes, which leave the prescaler and swallow counter as they were and move the
fastest ring by under 0.5% (ring bench at tt, ss and ff); the bias and ring runs are of the
present cells. The ring bench sweeps -40 to 125 C at every corner
itself, so its corner temperature sets only the middle band's run.

| Corner | Transistors | Supply | Temperature | Passives | Why |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high | slowest ring start and prescaler |
| ff_hot_low | ff | 1.71 V | 125 C | low | a temperature-flattened ring stays fast while the prescaler slows |
| ff_passives_high | ff | 1.89 V | -40 C | high | fast devices with slow resistors and capacitors |
| ss_passives_low | ss | 1.71 V | 125 C | low | slow devices with fast resistors and capacitors |

## Bias

Bias bench at each crossing, schematic, with the idac running through standby and the plate
bias follower (`signoff sim benches/crossings.toml bias --corner ss_cold,ff_hot_low,ff_passives_high,ss_passives_low -j 2`).
The wake is bias, ring, idac at code 512 and the fine transconductor with the pump parked,
and the ring's frequency is judged over eight cycles.

| Corner | I_base (uA) | at -40 C / 125 C | vmid - vdd/2 (mV, worst) | standby, blocks (uA) | vmid wake (ns) | ring wake (ns) |
|---|---|---|---|---|---|---|
| ss_cold | 67.4 | 1.065 / 0.896 | 35.8 | 200 | 33 | over 578 |
| ff_hot_low | 81.6 | 1.068 / 0.904 | 13.5 | 262 | 48 | 145 |
| ff_passives_high | 62.4 | 1.085 / 0.885 | 9.5 | 205 | 39 | 122 |
| ss_passives_low | 92.2 | 1.055 / 0.911 | 49.8 | 277 | 44 | 137 |

The core starts and the outputs keep their temperature slope at every crossing, and vmid is
back within 5 mV in under 50 ns. At ss_cold the ring is still 0.066% slow at the end of the
600 ns wake run, against the 0.05% of the ``ring_wake`` design row, the same crossing where
the ring bench's restart row misses; it is listed under ``crossings_ring``. vmid sits up to
50 mV above half supply at ss with low passives, where the buffer's follower runs short of
current; no row holds that offset yet, and the pump's matching over vmid is benched at
+-150 mV.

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

Ring bench at each crossing, schematic, with the plate bias follower and the idac that runs
through standby (`signoff sim benches/crossings.toml ring --corner ss_cold,ff_hot_low,ff_passives_high,ss_passives_low -j 2`,
alone on the machine apart from other single-corner runs). The bench sweeps -40 to 125 C at
every corner, so the corner's temperature sets only the middle band's run and the restart.

| Corner | lowest (MHz) | highest (MHz) | overlap (%) | drift spare (%) | fixed-code drift (%) | restart (%) | K estimate |
|---|---|---|---|---|---|---|---|
| ss_cold | 233 | 1058 | 24.4 | 0.7 | 11.7 | 0.437 | 0.201 to 0.241 |
| ff_hot_low | 406 | 1570 | 53.6 | 28.7 | 3.5 | 0.089 | 0.246 to 0.275 |
| ff_passives_high | 257 | 1320 | 32.8 | 24.3 | 5.5 | 0.048 | 0.246 to 0.290 |
| ss_passives_low | 389 | 1230 | 42.9 | 7.6 | 9.9 | 0.021 | 0.199 to 0.248 |

Range, overlap and the schematic's top band (950 MHz) are met at every crossing. The misses:

- Drift spare and the fixed-code drift at ss_cold and ss_passives_low. These are the ss
  corner's misses (``drift_headroom`` and ``drift_fixed`` on the pending list); low passives
  soften them, since the ring then locks on lower bands.
- The restart difference at ss_cold, 0.44% against 0.2%, run at -40 C. The plate lines take
  vh (about 0.93 V at ss) through a PMOS, which conducts least at ss and -40 C. We suspect
  that the off plates return slowly there, but have not simulated the plate levels at this
  crossing yet. The case is listed under ``crossings_ring``.

The K estimate is the ring bench's, from its unit count and its pump diode, and is
optimistic against the model bench's measured pump (loop note).
