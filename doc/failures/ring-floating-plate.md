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
plate. The pull-up must be a high-value element with little capacitance, such as an
xhigh poly resistor of a few hundred kohm, which has not been tried yet.
