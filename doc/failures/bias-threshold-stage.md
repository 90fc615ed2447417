# Threshold stage of the bias: headroom, a follower loop that rang, and a slow wake

To turn the bias current round with temperature we added a threshold stage after the beta
multiplier: an LVT NMOS (Xm1) takes the beta multiplier's current, a follower (Xm2) holds its
gate node at its Vgs, and a resistor turns that Vgs into the output current. Three cuts failed
before the present one. Every run below is an exploration deck under the kit's start-up
settings at tt unless stated, on the schematic.

- **No headroom.** The first cut referenced the stage to itself through the regular PMOS
  diode of the old core (w = 8, l = 2). That diode needs 1.26 V of Vsg at 10 uA, and the NMOS
  Vgs of 0.65 V did not fit under 1.8 V. The stage settled with the follower in triode and
  0.94 uA in Xm1. The core mirror of the stage is now an LVT PMOS (w = 16, l = 1), 0.79 V of
  Vsg at ss, 1.71 V, -40 C, and Xm1 is LVT.
- **The follower loop rang.** With Xm1 at w = 80, l = 4, its 2.6 pF of gate on the follower's
  source put a pole near 12 MHz, while the loop through the drain of Xm1 (0.2 pF) crossed near
  200 MHz. The operating point was right, but a wake transient with the idac, the fine
  transconductor and the parked pump attached left the bias outputs swinging by 20% for the
  whole 2 us, and vmid with them. With w = 20, l = 1 (the same current density, a twelfth of
  the gate) and 0.8 pF on its drain the same transient settled, but the current fell only 9%
  from 27 to 125 C. Xm1 is now w = 60, l = 3 (1.5 pF, the follower's pole near 30 MHz) with
  2.6 pF on its drain (crossing near 18 MHz), which settles and falls 10.6%.
- **A slow wake.** Woken from standby, the beta multiplier took about 150 ns to start through
  its 0.3 uA bleed, the follower's drain capacitor took as long again, and the vmid buffer then
  overshot to 1.2 V and needed about 0.6 us to come back within 5 mV, because its outer loop
  slews 2.5 uA into 1.8 pF. The core, the divider and the vmid buffer now stay on in standby
  (118 uA at tt), and en only switches the four outputs. vmid is back within 5 mV 53 to 114 ns
  after en (bias bench in the sign-off run).

A cut that also took 0.15 of the beta multiplier's current from the output steepened the
slope at tt, but more at ff than at ss, the wrong way for the ring (operating points at tt, ss
and ff), so it was not kept.
