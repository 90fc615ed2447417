# Ring and bias temperature slopes add instead of cancelling

At a fixed tuning current the ring speeds up with temperature. With the kit mirror
feeding 199.8 uA at band 8, code 512, tt 1.8 V, the ring bench's point runs gave
553.8 MHz at -40 C, 608.0 MHz at 27 C and about 665 MHz at 125 C (schematic), about
+0.12%/C. The stages are starved only partly (alpha near 0.78), so part of the delay
is still set by the core inverters, whose thresholds fall when hot.

rentrack_bias as delivered makes I_itune rise with temperature: at code 512 the real
tuning blocks gave 164 uA at -40 C, 200 uA at 27 C and 250 uA at 125 C (operating
points, tt). The two slopes add, so the drift at fixed codes is several times the
6% budget and far more than the DAC span can absorb.

To flatten the ring, I_ring must fall with temperature, by roughly 20 to 25% from
-40 to 125 C at the ring's present alpha. Making the ring itself flatter at fixed
current (harder starving, so that the delay follows C V / I alone) would lower what
the bias has to correct, but costs top-band speed. The bias tempco and the ring's must
be settled together before the drift headroom row can be met.
