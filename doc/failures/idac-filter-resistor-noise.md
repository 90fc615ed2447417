# idac: the xhigh poly resistor is noiseless in .noise

The DAC's sources copied the reference with no filter, so the noise of the reference diode and
of the bias output feeding it reached itune multiplied by the number of units on. A gate-line
filter at 1.9 kHz now removes it above a few kHz. The tuning bench through `signoff sim` at tt,
before and after the filter, with the bias's output Xdac read from the bench's device spectra:

| Noise in itune at 1 MHz (ppb/rtHz) | code 328 | code 512 | code 696 |
|---|---|---|---|
| idac, before | 14.1 | 18.9 | 23.0 |
| idac, after | 9.8 | 11.9 | 13.3 |
| bias, before | 366.7 | 357.2 | 349.2 |
| bias, after | 339.7 | 316.5 | 296.1 |
| the bias's Xdac alone, before and after | | 38.9, 0.5 | |

What is left of the DAC's share is the units' own channel noise, 2.7 ppb each at code 512.
The cascode line vc is not filtered; Rc and the reference reach itune through it at 0.2 ppb
each.

The filter is 6 Mohm of `sky130_fd_pr__res_xhigh_po_0p35` in eight segments.
In the kit's model the body of that resistor is a resistor whose value is an expression of
the voltage across it (the voltage coefficient), and ngspice gives such a resistor no thermal
noise. Only the two heads, about 110 ohm each, are noisy. A `.noise` run by hand at tt of one
1 Mohm segment (135.5 um) into 1 pF read 1.93 nV/rtHz at 10 Hz, against 128.7 nV/rtHz for an
ideal 1 Mohm resistor beside it. `res_high_po` uses a plain model resistor and carries its
thermal noise.

The tuning bench therefore leaves out most of the filter's own noise. We ran its code 696 deck
by hand (tt, under the kit's start-up settings) with the eight segments replaced by ideal
749 kohm resistors:

| idac share of the tuning current, code 696 | kit resistor | ideal resistor |
|---|---|---|
| 10 kHz | 23.7 ppb | 101.5 ppb |
| 100 kHz | 20.4 ppb | 22.8 ppb |
| 1 MHz | 13.3 ppb | 13.4 ppb |

At 1 MHz, where the row is judged, the filter's capacitance shunts the resistor's noise and
the difference is 1.6 ppb. At 10 kHz the printed DAC share is low by about 100 ppb. A
smaller resistor with a larger capacitor for the same corner lowers it as the square root of
the resistance. The cell's comment names the trap. The bias's vref divider and the ring's plate
resistors are xhigh poly as well, so their thermal noise is missing from `.noise` in the same
way; the divider's reaches itune through vmid and the fine transconductor.
