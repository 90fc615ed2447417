# The ring's stages take more than their jitter share

The jitter budget gives the ring's five stages 4 ps. The first jitter estimate (model bench in the
sign-off run of 24 December 2026, schematic, an estimate) gives them 5.64 ps at tt, 5.12 ps at ss
and 6.03 ps at ff, 64 to 85% of the total.

## Cause

The starving tails. Their drain noise reaches the stages' common node ns, whose impulse
sensitivity stays one-signed over most of the cycle, so their flicker moves the frequency almost
in full: 97% of the stages' 180 ppb of f per rtHz at 10 kHz and 93% of the 29.5 ppb at 1 MHz
(tt, lock band and code).

## Fix

None taken yet. The total, 6.39 ps at tt, meets the 12 ps row and the 10 ps stretch row, because
the detectors (0.11 ps) and the bang-bang path and modulator (0.02 ps) take far less than their
shares. Tails of twice the length at twice the width would cut their flicker power by about four by estimate,
at the cost of the headroom, range and drift rows that the ring meets now.
