# vmid does not settle when the bias wakes with the pump attached

In the first settling runs the bench enabled the bias 1 ns into the run, with the pump
parked (vp tied to vmid through the park switch) and the fine transconductor attached.
vmid rose to 1.41 V and then stayed between 1.23 and 1.26 V for the 290 ns simulated
(tt, schematic blocks, fitted ring), where the bias alone settles at 0.907 V within 45 ns.
The fine transconductor's common mode was then far from its design point, the ring ran
slow and the phase error grew instead of closing.

The cause is not found yet. The vmid buffer is a follower with a shunt NMOS and a fixed
60 uA source, and with Cr (2.37 pF) between vp and vmid the shunt may be left without
enough drive to pull vmid down. The loop bench now starts from the operating point with
every block enabled, which the specification allows as a preset, and the wake from standby
stays on the pending list until the bias is mended and the standby wake is simulated.

The cause, found with the bias's wake transient (bias, ring, idac, fine transconductor and
parked pump, under the kit's start-up settings): in standby the vref divider was cut and the
buffer's outer amplifier left its gate node at a stale level, so at wake vmid followed that
gate up to 1.2 to 1.4 V and came back only as fast as 2.5 uA slews 1.8 pF, while the follower's
gain node, discharged in standby, let the fixed 60 uA source push vmid past its target. The
core, divider and vmid buffer now stay on in standby and en switches only the bias outputs;
in the bias bench of the sign-off run vmid is back within 5 mV 53 to 114 ns after en.
