# idac: the filtered gate line takes longer than the bias wait from the supply

Every DAC source now takes its gate from vg, the reference diode's gate ibias low-passed by
6 Mohm of xhigh poly and about 15 pF (a 4.9 pF MOS capacitor and the sources' own gates).
The corner is 1.9 kHz (AC transfer from ibias to vg at tt, run by hand: 0.89 at 1 kHz, 0.19 at
10 kHz, 0.0064 at 1 MHz, where the cascodes' gate-drain coupling from vc sets a floor). A 2 um NMOS
driven by fast_start shorts the resistor so that vg can follow ibias during a cold start,
and a 1 um dummy on the complement takes back its channel charge when it opens: vg moves by
-2.9 uV when fast_start falls from a settled line (idac bench, tt), against 50 uV allowed.

From the supply the line does not settle within the logic's 1 us bias wait. The idac bench
starts the reference and vg at the supply with fast_start high and code 512. Both fall on
the bias's 10 uA output alone: vg must come down 1.3 V, through the sources' threshold, onto
15 pF, and then settles with C/gm of the reference diode, about 0.23 us. The DAC current was
still this far below its settled value (idac bench at each corner):

| DAC current low by (LSB) | 1 us | 1.5 us | 2 us | 5 us |
|---|---|---|---|---|
| tt | 233 | 47 | 17 | 1.4 |
| ss | 330 | 92 | 32 | 5.1 |
| ff | 138 | 25 | 11 | 0.3 |

From 2 us on vg is within 0.6 mV of ibias, and the rest of the tail is ibias itself, still
4.5 mV high at tt at 2 us, which the filter does not set.
The cell before the filter had the same 10 uA on about 10 pF of gates, and its comment gave
about a microsecond to return from the supply.

A supply ramp is gentler. We ran the same deck by hand with vdd, the inputs and fast_start
ramped from 0 (tt, kit's start-up settings). After a 1 us ramp vg rode up with the supply and
came down once the bias started, and the DAC current was 41 LSB low 1.5 us after the ramp
ended. After a 10 us ramp vg was within 0.2 mV of ibias at the end of the ramp, and the DAC
current was 12 LSB low then and 6.5 LSB low 1 us later, the rest being ibias's own settling.

The reference current sets the slew and the diode's gm sets the tail, so the filter cannot
settle faster from the supply without more current during fast_start: for example a bias
output that sinks several times 10 uA while fast_start is high, with a switched copy of the
reference diode in the DAC at the same current density, so that vg's level does not change
when fast_start falls. That needs the bias cell and is open. Holding fast_start high while
the logic is in reset lets vg follow a slow supply ramp.
