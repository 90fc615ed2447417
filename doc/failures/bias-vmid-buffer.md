# bias: vmid buffer drift and ringing

The first vmid buffer shifted the divider tap down by one LVT NMOS Vgs and back up by one
LVT PMOS Vsg in a flipped voltage follower. The two thresholds do not track over
temperature, so vmid moved from 0.962 V at -40 C to 0.800 V at 125 C (tt, schematic,
design deck build/currents/bias/dc.sp). We replaced the level shift by a PMOS-input
amplifier that sets the follower gate so that vmid equals the divider tap, which holds
vmid within 5 mV of it from -40 to 125 C.

The amplifier first ran at 10 uA with 0.45 pF on its output, an outer loop near 26 MHz,
and the follower loop had no compensation. With the pump and the fine transconductor
on vmid (about 1 pF of gates) vmid oscillated near 45 MHz with 300 mV peak to peak,
which the pump testbench showed as 30% up/down mismatch. The fix slows the outer loop
(2.5 uA tail, 1.8 pF, near 3 MHz), runs the follower at 20 uA, lengthens the shunt device
so its gm stays near the follower's, and puts 2.5 pF of MIM on the follower's gain node.
vmid then settles with 1 pF and 2 pF loads, but a 20 uA load step still rings for about
50 ns with 2 pF on vmid, and the output impedance rises above 500 ohm beyond about 3 MHz.
