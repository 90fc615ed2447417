# The ring takes far longer than its budget to return from standby

The bias bench wakes the bias outputs, the ring, the idac at code 512 and the fine
transconductor with the pump parked, and compares every ring cycle with the frequency of
the same band and code held on. In the sign-off run the ring's first edge came 17 to 23 ns
after en, but its first cycle was 39 to 42% slow and it was still 5 to 10% slow 600 ns after
en at tt, ss and ff (bias bench in the sign-off run, schematic), against the 300 ns that the
relock budget gives the restart.

## Cause

vmid was not the cause. It stays within 5 mV (back within 53 to 114 ns) now that the bias core
and the vmid buffer stay on in standby. itune was. In standby the idac pulled the common gate
of its unit sources (about 8 pF, at 0.498 V when on at tt) to the supply, and the bias cut the
fine transconductor's reference, so the gate of its two 70 uA sources (about 2 pF, 0.516 V when
on) rose to 1.32 V. At wake each reference brought its gate back down with 10 uA, and itune
reached its held value only after about a microsecond.

Cutting only the idac's output is no better. With the reference kept on and the sum node left
open in standby, the unit sources fell into triode, and at wake their change of gate charge
pulled ibias 44 mV low. It was still 4 mV low 280 ns after en and the ring ran 0.5 to 1.2% fast
(wake transient of bias, ring, idac and fine transconductor at tt, schematic). ibias settles with
the reference's gm on 8 pF, about 120 ns, and the ring needs it within about 1 mV, so the source
array must keep its operating point through standby.

## Fix

- The idac's reference and every unit source stay on in standby. The units' on switches now meet
  at an internal sum node. In standby a series switch (Xcut) disconnects it from itune and a PMOS
  (Xpark) takes the whole sum to ground near itune's level, so the units keep their operating
  point and the wake looks like a code change. The bias keeps the idac's 10 uA on in standby.
- In standby the bias sinks about 0.5 uA from the fine transconductor's reference instead of
  nothing, so its gate waits near threshold and not at the supply. The 10 uA output and its
  switch are unchanged.

The idac's on-state path gains only Xcut in series with the cascoded sources. In the idac
bench at tt (signoff sim, schematic) every simulated code from 1 to 1023 moved by at most
0.004% at -40 and 27 C, and the span stayed at 64.86 uA. At 125 C the off leakage of Xpark
adds about 80 pA, 0.12% of code 1. Standby now draws about 89 uA more, most of it the idac's
full scale and reference.

## Results

Bias bench, signoff sim at tt, schematic:

| Figure | Before | After |
|---|---|---|
| ring_wake_ns | 579 (lower bound, still -8.0% at 600 ns) | 577 |
| restart_error_pct | 41.1 | 15.5 |
| vmid_wake_ns | 74.1 | 40.9 |
| standby_ua (bias cell alone) | 118.5 | 128.6 |
| standby_blocks_ua (bias, ring, idac at code 512, fine transconductor, parked pump) | 120.5 | 209.3 |

The bench did not print standby_blocks_ua before the fix. The 120.5 uA comes from the bench's
own wake deck run to 21 ns with the earlier cells (signoff sim at tt, schematic).

After the fix the ring reaches its held frequency about 105 ns after en, then runs up to 0.21%
fast and is back within 0.05% only about 330 ns after en (eight-cycle averages of the same run). That tail is the
ring's own. With the ring alone woken and bias, idac and fine transconductor held on, the ring
ran 0.38% fast 30 ns after en, 0.21% fast at 155 ns and 0.09% fast at 280 ns, with itune within
10 uV of its held value (wake transient with only the ring's en switched, tt, schematic). This is
the restart offset that the ``band_plate_restart`` row already holds. ``ring_wake`` stays
pending until the ring restarts to its held frequency. ss and ff were not run with the fix.

The measurement itself had a floor. At the bench's 25 ps step a single cycle of the held run
scatters by -0.12 to +0.10% about its mean, so a ring at its exact frequency failed the 0.05%
test on single cycles. The bench now judges the frequency over eight cycles (12 to 14 ns).

## With the plate bias follower

The restart offset was the off band plates' common level, which the ring's note on floating
plates describes with its fix (a follower for vh). With that fix and the idac above, the bias
bench gave these figures (signoff sim at each corner, schematic, eight-cycle frequency):

| Corner | ring_wake_ns | vmid_wake_ns | restart_error_pct (first cycle) | standby_blocks_ua |
|---|---|---|---|---|
| tt | 131 | 41 | 15.5 | 230 |
| ss | 168 | 58 | 15.9 | 197 |
| ff | 102 | 29 | 13.8 | 278 |

The ring is back within 0.05% of its held frequency well inside the 300 ns that the wake's
12-cycle ring wait allows, at every corner.
