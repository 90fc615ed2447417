# Band capacitor plate floats when its switch is off

Each band capacitor is a MIM from the ring node to a plate that an NMOS switch grounds.
With the switch off, the plate has no DC path, so its level is set by history. Started
from an operating point with the stage outputs held (the testbench's present start),
the off MSB plate settles with its lowest point at about 0 V, where the switch just
conducts, and band 8 at code 512 runs at 608 MHz (tt, 27 C, 150 ns run, schematic).
Started instead from a short en stop, the same point ran at 645 MHz for the whole
window. The reverse-biased drain junction on the plate, which is in series with the
MIM, is larger when the plate sits lower, so the removed capacitance is not fully
removed and depends on the start.

The clamped state is the one leakage leads to, so the testbench uses it. The cell
should give the off plate a defined high level so that the switch stays firmly off and
the residual junction capacitance is small and fixed. A first try with a weak PMOS
(0.42/8 um, on while the bit removes the capacitor) from each plate to vdd made things
worse: band 8 fell from 608 to 562 MHz and the top band from 953 to 717 MHz (tt, 27 C,
kit mirror, schematic), because the channel of the long device adds tens of fF to the
plate. The pull-up must be a high-value element with little capacitance.

The fix holds every plate through a 300 kohm xhigh poly resistor (0.35 by 45 um, 0.8 fF at
each end) on a plate line, one line for each band bit. A small inverter drives the line from
the switch gate, to vh (half supply, from a 2.2 uA divider with 0.2 pF) while the switch is
off and to ground while it is on, so an off plate rests at half supply and swings about
0.7 V each way, clear of the switch's junction and channel. An on plate draws nothing through
its resistor. At 600 MHz the resistor leaves under 5% of the smallest capacitor on the node
when it is off. The ring bench now runs one point twice, from the held operating point and
through an enable restart, and prints the difference (``ring.restart_diff_pct``); the design
row holds it under 0.2%.

## Plate common level after a start

With the plates held, the restart still ran 0.45% faster than the held start at tt (0.51% at
ss, 0.34% at ff, ring bench in the sign-off run, both fed by the trimmed mirror), although
both runs were settled cycle to cycle within 0.07%.

The state that was held is the common level of the off plates. While the ring is stopped,
five nodes are pulled low and the other five float between 0 and 0.67 V, a mean of 0.20 V,
where the running ring keeps a mean of 0.89 V. At the start every off plate follows its node
up. Each resistor settles its plate against its plate line within about 2 ns, but the line
hands the charge on to vh, which came from two 400 kohm resistors with 0.2 pF and had the ten
plates of each off bit hanging on it (0.49 pF for bit 3 alone). So the common level returned
with a time constant of about 200 ns, far beyond the measuring window. The held start is
barely disturbed, because its outputs start at 0 and 1.8 V, whose mean is close to the
running one. We ran band 8 at 27 C for 80 ns on the kit mirror at 199.8 uA (schematic,
started as in the ring bench), and averaged over the ring bench's windows, 3 to 12 ns for
the held start and 27 to 36 ns for the restart:

| Start | vh (V) | off plates of stage 1 (V) | f (MHz) |
|---|---|---|---|
| held operating point | 0.899 | 0.894 | 652.11 |
| enable restart | 1.287 | 1.315 | 655.23 (+0.48%) |

vh peaked at 1.30 V 23 ns after en rose and was still at 1.22 V 65 ns after it. A higher
plate reverse-biases the switch's drain junction further, so less of the removed capacitor
stays on the node and the ring runs faster. A band change moves the plates of a bit that
turns off by about 1 V in the same way.

Two parts limited the return: the divider's 200 kohm source and the PMOS that passed vh to
each line. With its gate at 0 V, its body at vdd and its source near 1 V, that PMOS barely
conducts.
In a trial with a follower already driving vh at 0.79 V, the bit 3 line still sat 0.075 V
above vh 38 ns after en rose.

## Fix

vh now comes from a push-pull follower. An LVT NMOS diode and an LVT PMOS diode in its own
well, in series with 16 and 107 kohm, carry 4 uA and set vr at 1.00 V (0.997 V at -40 C and
1.007 V at 125 C, tt operating point). An NMOS follower that sources and a PMOS follower that sinks, each
four times its diode, hold vh at vr with 19 uA at rest and far more once vh is pulled away.
The 0.2 pF capacitor is gone: the ten plates of a line sit at ten equally spaced phases,
their currents into the line cancel, and vh moves by 0.3 mV peak to peak in the running
ring. The pass PMOS of each line is scaled with its plates, from 1 um for bit 0 to 8 um for
bit 3. After a restart the off plates now come back to vh with a time constant of about
5 ns. In the same 80 ns transient on the kit mirror at 171.5 uA, the held start ran at
587.07 MHz with the plates at 1.006 V, and the restart at 587.11 MHz (+0.007%) with the
plates at 1.023 V.

The ring bench, run through signoff sim at tt before and after the change (trimmed mirror,
schematic):

| Figure | before | after |
|---|---|---|
| restart_diff_pct | 0.454 | 0.024 |
| band 8, code 512, held and restarted (MHz) | 587.14, 589.80 | 587.89, 588.03 |
| low_mhz, high_mhz | 308.5, 1358.3 | 308.5, 1364.5 |
| overlap_pct | 42.60 | 42.28 |
| drift_fixed_pct, bow_pct | 3.98, 2.55 | 4.00, 2.58 |
| drift_spare_pct | 24.2 | 24.9 |
| power_mw | 3.410 | 3.450 |

At ss and ff we ran the ring bench after the change only, so the figures before are those of
the sign-off run:

| Figure | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| restart_diff_pct | 0.51 | 0.022 | 0.34 | 0.002 |
| overlap_pct | 24.7 | 24.38 | 56.8 | 56.82 |
| drift_fixed_pct | 11.65 | 11.66 | 6.29 | 6.39 |
| drift_spare_pct | 0.8 | 0.67 | 33.5 | 33.53 |
| top_mhz | 1054.4 | 1058.5 | | 1644.4 |

vr is 0.93 to 0.94 V at ss (1.71 V) and 1.07 to 1.08 V at ff (1.89 V) from -40 to 125 C
(operating point). The plates rest about 0.1 V higher than with the divider, so the bands with
plates off run up to 0.45% faster at tt, the top band most. The band steps grow with them
(15.64% against 15.55% at most, tt), the overlap is 0.3 point lower at tt and ss, and the
fixed-code drift at ff is 0.1 point higher. A vr near 0.9 V with wider pass devices would keep
the old plate level; it is not tried yet. The
follower adds 40 uW and stays on while the ring is stopped, so that vh is settled when en
rises.
