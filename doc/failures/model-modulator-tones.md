# Modulator tones of the 10-bit DAC word

The first cut's integral path dithered the 10-bit DAC word by a whole LSB, 68.2 nA in the
DAC's own bench against a tuning current of 171.5 uA at code 512 in the model bench at tt.
With alpha 0.712 on band 9 (same model run) one LSB moves the ring by 0.18 MHz at 640 MHz.
The first-order modulator's carry patterns repeat over up to 64 reference cycles, so its tones
start at 625 kHz, inside the loop bandwidth.

We measured them in the model bench at tt (`signoff sim signoff/rentrack.toml model --corner
tt`, model fitted to schematic blocks, no jitter). Locked at 640 MHz at 64 lock levels spread
across one code, the largest phase tone with the 10-bit word was -46.7 dBc at 5.00 MHz, the
median over the levels -51.8 dBc, and the phase error swung by up to 0.0081 UI peak to peak.

## Fix

The DAC word now has three fine bits of 1/2, 1/4 and 1/8 LSB below the 10 integer bits. The
word is the accumulator's top 13 bits, and the modulator's 6-bit residue takes the six bits
below it, so its carry is 1/8 LSB. A second-order modulator was not taken, because it pushes
the noise towards 20 MHz and changes the code on most cycles. In the same run the largest
tone fell to -53.0 dBc at 2.19 MHz, the median to -55.1 dBc and the largest swing to
0.0020 UI.

The model weighs the fine bits from the measured DAC table. The transistor fine segment,
with charge-balanced switches, is not in `rentrack_idac` yet, so the figure holds only once
the segment's weights are within a fraction of 1/8 LSB.
