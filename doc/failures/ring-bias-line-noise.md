# Noise on the ring's own bias lines

Once the tuning current was quiet, the noise that set the jitter moved into the ring's own
bias lines. The bias-line bench reads `.noise` of the ring's two gate lines (the tails' line,
which is the itune diodes' node, and the heads' pbias line), each weighted by the d ln f / dV
that a transient of the transistor ring measures on it, so the output is the ring's fractional
frequency noise. At tt (band 8, code 512, kit start-up settings) it read 147 ppb of f per rtHz
at 1 MHz and 978 ppb at 10 kHz, and the model bench put it at 26.1 ps rms behind the loop from
10 kHz to 20 MHz, against the 3 ps share of the jitter budget.

| Group at 1 MHz | ppb of f per rtHz |
|---|---|
| the ten itune diode units (4/0.3), flicker | 135 |
| the same, thermal | 38 |
| Xpf, copying the current into the PMOS diode | 40 |
| Xpd, the PMOS diode | 8 |

The diodes' noise reaches all five stages at once, so unlike the stages' own noise it does not
average over them.

## Why area alone cannot reach the share

A single diode at 172 uA, run alone under `.noise`, reads its relative current noise at 1 MHz
as 195 ppb for 40/0.3, 93 ppb for 120/0.9 and still 63 ppb for 360/2.7 (81 times the area).
The last is close to the thermal floor sqrt(4kT gamma gm) / I, about 40 ppb at gm/ID 16 and
172 uA, which no area moves. The long diode also sits at 0.64 V against the tails' 0.73 V, so
it no longer mirrors them. Lower gm/ID or degeneration would need 0.3 to 0.6 V that the tails
do not have at ss, 1.71 V and -40 C, where their drains average 0.11 V.

## Fix

- The tails' line and the heads' line are low-passed by 80 Mohm of xhigh poly into 14 pF
  (tails) and 6 pF (heads) of MOS capacitance, a corner near 130 Hz.
  The resistors' own 4kTR, which `.noise` leaves out of the kit's xhigh poly, is added by the
  bench and is now the largest part of what is left of these lines below 100 kHz.
- The proportional path cannot pass such a filter, so the fine current crosses R_f into the
  diode, and R_f's voltage drives a fine tail in each stage, a 25th of the tail current. The
  fast gain is gm_d R_f over the full gain, gm_d being the diodes'.
- Outside lock the logic shorts both filters and R_f (`line_short`), so band search, pull-in and
  wake see the ring as before; the shorts are NMOS in p-wells at the unfiltered side, with
  half-size dummies.
- Standby keeps the lines charged: the base and DAC currents keep flowing into the diodes, and
  the stages stop by switches in their common source rails, with always-on switches under the
  diodes and their copies, scaled by current (they drop 1.8 times as much as the rails: the
  ring's rail-switch failure note). Small capacitors from the two filtered lines to the inverted enable
  cancel most of the stages' gate charge that moves at the wake.

## R_f of poly, and its fix

R_f was first ten 1.6 kohm segments of high poly. The bias-line bench (`signoff sim` of the
lines bench, band 8, code 512) read the fast path at 128.3%, 102.4% and 76.5% of the full gain at
-40, 27 and 125 C at tt, 120.8% at ff (-40 C) and 77.6% at ss (125 C), since the diodes' gm/ID
falls with temperature while the poly holds its value. The model bench at ss then read the
bandwidth at 1.35 MHz, below its 1.5 MHz floor, and the same spread would have taken ff above
2.5 MHz. No kit resistor has the +0.4%/K that would cancel it.

R_f is now a channel, Xfr, at Vds = 0 with the gate-source voltage of its twin Xfg, which runs
at the diodes' current density on a 2% copy of the head current (Xfs, gated by the filtered
heads' line); both sit in p-wells at itune. Its conductance is n gm of Xfg, so gm_d R_f is a
ratio of sizes. The same bench read 102.7%, 101.6% and 102.5% at -40, 27 and 125 C at tt, 98.7%
at ff and 103.7% at ss, and from 98.0% (ss, 125 C, code 0) to 112.0% (ss, -40 C, code 1023, where
Xfs leaves saturation as vg nears the 1.71 V supply) over the codes. Its noise is that of a resistor of the
same value; the gate line's noise only modulates a conductance that carries the small fine
current.

## Tried and dropped

- A fine input with a diode of its own and 20 uA of standing current: 2.85 ps, 2.76 of them
  from that diode's flicker and thermal noise.
- Stage switches in series with the tails' and heads' drains: their channel capacitance on
  the stages' rails made the ring 10 to 18% faster at tt and 10% slower at ss, -40 C.

## Cost

The ring wakes a little slower, and the standby draw rises by the PMOS mirror's copy, which now
runs through standby. The sign-off figures are in the datasheet and the README.

## The silent resistors' noise source

The bias-line bench gave each silent xhigh poly resistor its 4kTR as a source in series with
the resistor at one terminal. The kit's xhigh poly model puts half of the resistor's body
capacitance on each terminal, so the source sat outside that capacitance, and part of its
voltage reached the filtered line through it instead of through the filter. A probe of the
same bench at tt (`signoff sim`, schematic, 23 December 2026) with each line filter drawn as one
80 Mohm device in place of ten 8 Mohm segments read the bias lines at 115.2 ppb of f per rtHz
at 1 MHz in place of 8.3 ppb, 98% of it from the two silent sources.

The bench now puts the noise as a current across each silent resistor's terminals (a 0 V sense
on a resistor of the same value, copied by a current-controlled current source). The same bench
then read 141.2 and 6.56 ppb at 10 kHz and 1 MHz with ten segments (142.9 and 8.34 ppb with the
series source), and 137.0 and 5.55 ppb with one device for each filter. The filters are now one
resistor and one multi-finger MOS capacitor each, which cut a fifth of each ring time step's
work for ring frequencies within 2 ppm of the segmented filters'. The loop bench's transistor
run at ff first failed with them, because device bypass left the lines unevaluated (the bypass
failure note).
