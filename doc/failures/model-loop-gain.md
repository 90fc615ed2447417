# Loop gain below target with the transistor pump and fine transconductor

The model bench (`python3 benches/model.py --corner tt`, block values from the schematic,
loop figures from the model) fitted K = 0.171 at 640 MHz and 27 C, against the 0.23 that the
loop model recommends. The closed-loop bandwidth came out at 1.40 MHz under 0.02 UI
modulation and 1.49 MHz under 0.005 UI, below the specification's 1.5 MHz. Peaking was
1.85 dB.

Three measured values each fall short of what the first cut assumed:

| Quantity | Assumed | Measured at tt, 27 C |
|---|---|---|
| I_cp / I_ring (ring's irep into the pump's iref, times the pump's gain of 0.998) | 0.100 | 0.088 |
| R_g (fine transconductor, vp at vmid +-100 mV) | 3.2 kohm | 3.40 kohm |
| alpha at the lock code of band 10 | 0.9 | 0.82 |

With Rp = 8.0 kohm these give K = alpha * (Rp / R_g) * (I_cp / I_ring) = 0.82 * 2.355 * 0.088 = 0.171.

At ss (1.71 V, 125 C) the same bench fitted K = 0.135 (alpha 0.69 at band 9, pump ratio
0.0875, R_g 4.10 kohm, Rp 9.11 kohm, Cr 3.21 pF, ripple pole 5.45 MHz). The bandwidth fell to
1.15 MHz and the peaking at 0.005 UI rose to 2.09 dB, over the specification's 2 dB, because
the integral corner stays where it was while the proportional crossover falls. Rp/R_g fell
from 2.36 to 2.22 between the two corners, since the measured R_g includes the followers'
1/gm as well as the poly segments that Rp shares.

The fix is either to restore the pump ratio at the ring's irep mirror (0.1 would give K = 0.193)
or to raise Rp. At the measured alpha, pump ratio and R_g, K = 0.23 needs Rp = 10.8 kohm, which
is 13.5 of the 800 ohm units, so 13 or 14 units. Cr then drops to about 2.1 pF for the same
7 MHz ripple pole. Alpha falls to about 0.7 at 125 C in the measured ring, so Rp must be
chosen after the ring's temperature drift is fixed (see the ramp note).

## With the redesigned ring

The sign-off run of the redesigned ring and bias gave K = 0.194 at tt and 0.171 at ss with Rp
at twelve units (alpha 0.71 and 0.63), and 1.45 MHz at ss. Fifteen units took the model bench
(`signoff sim signoff/rentrack.toml model`, block values from the schematic, loop figures from
the model, Ki 1/64 once tracking) to 2.33, 2.20 and 2.30 MHz at tt, ss and ff, with 1.49 to
1.53 dB of peaking, so the top of the window had under a tenth of its value to spare at tt.
Rp is now fourteen units (11.2 kohm) with Cr of 2.0 pF, K near 0.23 at tt, which is the
loop model's recommendation.
