# Ring and bias temperature slopes added instead of cancelling

At a fixed tuning current the ring speeds up with temperature. With the kit mirror
feeding 199.8 uA at band 8, code 512, tt 1.8 V, the ring bench's point runs gave
553.8 MHz at -40 C, 608.0 MHz at 27 C and about 665 MHz at 125 C (schematic), about
+0.12%/C. The stages are starved only partly (alpha near 0.78), so part of the delay
is still set by the core inverters, whose thresholds fall when hot.

The first rentrack_bias made I_itune rise with temperature: at code 512 the real tuning
blocks gave 164 uA at -40 C, 200 uA at 27 C and 250 uA at 125 C (operating points, tt).
The two slopes added, and the sign-off run found the ring 53 to 63% of f apart from -40 to
125 C at fixed codes, against the 6% that drift headroom is designed on.

## Fix

No kit resistor has the temperature coefficient that a beta multiplier alone would need
(about +0.25%/C for a current that falls 11% from 27 to 125 C). The beta multiplier now
biases a threshold stage, and every output of the bias is a copy of that stage's current,
Vgs(Xm1) / R, which falls when hot (the bias's failure note has the stage's own faults).
The stage's device (LVT, w = 60, l = 3) and the high-po resistor were chosen from
operating points at tt, ss and ff for a slope near the ring's: the bias bench in the sign-off run
gives I_base at 1.072 of its 27 C value at -40 C and 0.894 at 125 C at tt.

The ring was redesigned with it, because the flatter ring is slower hot and the top band
must still reach 950 MHz at ss, 1.71 V. The stages carry 2.55 times the tuning current
(was 1.25), the band capacitor's LSB is 6 fF (was 2 fF) so that the bands cover the spread
between ss and ff, and the DAC spans 28% of f (I_base + I0 is 150 uA, was 165 uA).

## What is left

The ring's own slope at fixed current depends on the corner: at ss it gains about twice
what it gains at tt, and at ff it barely gains, and the bands at the top gain most. One
bias slope cannot cancel all three. The ring bench in the sign-off run (schematic), where the
top band at ff loses 6% hot as the band at ss gains 12%:

| Corner | drift at fixed code (bands 0, 5, 10, 15) | band overlap | drift spare |
|---|---|---|---|
| tt | 3.98% | 42.6% | 24.2% |
| ss | 11.65% | 24.7% | 0.8% |
| ff | 6.29% | 56.8% | 33.5% |

At ss the lock range falls on bands 11 to 14, where the binary band capacitors give steps
of 10 to 17% of f, and there no drift leaves 20% of the codes spare. Two fixes remain: a
band ladder in equal frequency ratios (a thermometer-coded capacitor bank), and a bias whose
slope follows the corner, for example from a replica of the ring's stage.
