# idac: binary bit weights

The binary bits were first built from quarter-width copies of the unit source
(W = 1.25 um). In the kit model a narrow device carries about 34% more current per um than
the 5 um unit, and the excess moves with temperature, so after trimming at 27 C the three
lowest bits were still +5% at -40 C and -6% at 125 C, which put 0.5 LSB of DNL on the
8 and 16 LSB steps (tt, schematic, benches/idac.py). The lowest bits are now series stacks
of half-width sources, trimmed in width at 27 C, and they stay within 1% over temperature.
Stacks of two and four unit sources for d4 and d3 carry 3 to 5% less than their share
because of body effect, so their widths are trimmed as well.

At ngspice's default tolerances the current of the sixteen-high d0 stack came out 5% of
an LSB off. The bench therefore runs its operating points at reltol 1e-5, abstol 1e-14
and vntol 1e-8.

# idac: steering switch at ss and -40 C

The output switches were first minimum nfet_01v8 devices driven by the code bit. At ss,
1.71 V and -40 C the threshold with itune's body bias came close to the 0.9 V of gate
drive left, so the units stopped delivering current and every unit carry read about
-33 LSB (benches/idac.py --corner ss). The switches are now 2 um nfet_01v8_lvt, which keep
the unit current flat for itune from 0.5 to 0.9 V at ss and -40 C (design deck
build/currents/idac/sw.sp).
