# idac: the filtered gate line takes longer than the bias wait from the supply

Every DAC source now takes its gate from vg, the reference diode's gate ibias low-passed by
6 Mohm of xhigh poly and about 15 pF (a 4.9 pF MOS capacitor and the sources' own gates).
The corner is 1.8 kHz (AC transfer from ibias to vg at tt: 0.89 at 1 kHz, 0.19 at 10 kHz,
0.0064 at 1 MHz, where the cascodes' gate-drain coupling from vc sets a floor). A 2 um NMOS
driven by fast_start shorts the resistor so that vg can follow ibias during a cold start,
and a 1 um dummy on the complement takes back its channel charge when it opens: vg moves by
-2.9 uV when fast_start falls from a settled line (idac bench, tt), against 50 uV allowed.

From the supply the line does not settle within the logic's 1 us bias wait. The idac bench
starts the reference and vg at the supply with fast_start high and code 512. Both fall on
the bias's 10 uA output alone: vg must come down 1.3 V, through the sources' threshold, onto
15 pF, and then settles with C/gm of the reference diode, about 0.23 us. At tt the DAC
current was still 233 LSB low at 1 us, 47 LSB at 1.5 us and 17 LSB at 2 us, and 1.4 LSB at
5 us, the last microseconds being ibias itself, still a few mV high while the bias recovers
from its output having been held at the supply. The cell before the filter had the same
10 uA on about 10 pF of gates and, in the earlier design notes, took about a microsecond to
return from the supply.

A supply ramp is gentler. In a run by hand of the same deck with vdd, the inputs and
fast_start ramped from 0 to 1.8 V in 1 us (tt, kit's start-up settings), vg rode up with the
supply, came down once the bias started, and the DAC current was 39 LSB low 1.5 us after the
ramp ended.

The reference current sets the slew and the diode's gm sets the tail, so the filter cannot
settle faster from the supply without more current during fast_start: for example a bias
output that sinks several times 10 uA while fast_start is high, with a switched copy of the
reference diode in the DAC at the same current density, so that vg's level does not change
when fast_start falls. That needs the bias cell and is open. Holding fast_start high while
the logic is in reset lets vg follow a slow supply ramp, so that only the last step waits.
