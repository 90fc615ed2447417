# The ring's copies are degenerated more than its stages

The filtered bias lines came with switches in the stages' common source rails (Xcsn under the
tails, Xcsp over the heads), so that standby stops the stages without discharging the lines.
Each copy of the lines (the itune diodes, the copy into the PMOS diode, the PMOS diode and the
pump replica) has an always-on switch of the rail's width scaled by its current (the rail's
over 12.75), meant to degenerate every copy as the stages are.

## What was found

With the redesign the ring ran 5 to 10% faster at the same tuning current: the sign-off run of
23 December 2026 read the lowest band at 330.6, 249.8 and 464.3 MHz at tt, ss and ff, against
308.0, 231.0 and 426.3 MHz before the line filters. The earlier ring cell, fed the same currents
through the ring bench's trimmed mirror (`signoff sim` of a probe of the ring bench's deck at
tt, schematic, 23 December 2026), ran 299.8 MHz at band 0, code 0, -40 C where the present one
ran 330.6, and 589.3 MHz at band 8, code 512, 27 C against 635.9, with 6.2% less supply current.

The running ring's mean rail and source voltages at band 8, code 512, 27 C (tt) show why:

| Node | Drop from its rail | Carries |
|---|---|---|
| vsn, tails' rail | 4.88 mV | the five tails |
| dsrc, under the itune diodes | 8.62 mV | the diodes |
| fsrc, under the copy into the PMOS diode | 8.60 mV | that copy |
| vdp, heads' rail | 10.7 mV | the five heads |
| psrc, over the PMOS diode | 18.8 mV | the diode |

Widths in proportion to the currents drop 1.8 times as much under the copies as on the rails, so
the tails run 3.7 mV and the heads 8 mV of gate drive above their copies. Why the narrow switches
of three to six fingers drop more per unit of width than the rails of forty and eighty was not
simulated apart.

## What was tried

Ring bench, `signoff sim`, schematic, 23 December 2026, each with the start state of the ring's
held-start failure note:

| Cell | Corner | Lowest band | Top band | Overlap | Drift spare | Fixed-code drift | K | DAC span |
|---|---|---|---|---|---|---|---|---|
| copies' switches sized from the drops (Xdsw, Xfsw 27.6 um, Xpsw 55.2 um, Xrsw 2.8 um) | tt | 313.2 | 1382.2 | 47.1% | 30.8% | 2.96% | 0.244 to 0.270 | 28.8% |
| the same | ss | 237.0 | 1078.0 | 31.2% | 8.3% | 9.93% | 0.220 to 0.265 | 28.2% |
| the same | ff | 437.6 | 1644.8 | 58.8% | 31.9% | 7.13% | 0.241 to 0.264 | 29.1% |
| the same, tails, heads and rails 7.7% wider | tt | 336.7 | 1477.5 | 44.2% | 30.4% | 2.94% | 0.240 to 0.265 | 27.8% |
| the same | ss | 254.8 | 1149.7 | 28.2% | 13.3% | 9.59% | 0.222 to 0.260 | 27.1% |
| tails' copies only (Xdsw, Xfsw 27.6 um, Xrsw 2.8 um, Xpsw as drawn) | ss | 243.2 | 1089.3 | 31.5% | 7.5% | 10.17% | 0.217 to 0.263 | 28.0% |
| heads' copy only (Xpsw 55.2 um, the others as drawn) | ss | 243.1 | 1118.7 | 32.6% | 15.4% | 8.92% | 0.223 to 0.269 | 28.9% |

With matched drops the range rows return to their figures before the line filters, but drift
spare at ss, an unmet row, falls from 17.8% (the sign-off run of 23 December 2026, drops as
drawn) to 8.3%. A ring made faster again with matched drops reads 13.3% there and puts the DAC
span below its 28% budget. The drops' difference grows with the switches' resistance, so it adds
a slope with corner and temperature that speed alone does not give.

The two halves were then matched one at a time (ring bench at ss, `signoff sim`, schematic,
24 December 2026). Each took the lowest band down by 2.7%. Matching the tails' copies alone cut
drift spare to 7.5% and raised the fixed-code drift, so most of the useful slope comes from the
tails' side. Matching the heads' copy alone cost less drift spare (15.4%) and lowered the
fixed-code drift to 8.92%, but every variant that lowered the band also lowered the spare.

## Decision

The switches stay as drawn, and their comments give the measured drops: the stages run 5 to 9%
above the copies' ratio of sizes. The lowest band then sits 7 to 9% above its figure before the
line filters (464.3 MHz at ff against the 520 MHz limit). A bias whose slope follows the corner
(drift headroom in `signoff/pending`) would let the copies be matched.
