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

With the plates held, the restart still ran 0.45% faster than the held start at tt (0.51% at
ss, 0.34% at ff, ring bench in the sign-off run, both fed by the trimmed mirror).
Both runs are settled within their windows, cycle to cycle within 0.07%, and the plates settle
in about 2 ns, so a start state is still held somewhere else in the stage. It is not found
yet, and the design row ``band_plate_restart`` stays on the pending list.
