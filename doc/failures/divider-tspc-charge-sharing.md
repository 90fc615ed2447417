# Prescaler stuck at divide-by-2 from charge sharing in the TSPC input stack

The first cut of `rentrack_prescaler` never divided by 3. With mc high, flop 2 captured
z2 = 1 as intended, but flop 1 still toggled on the next clock edge, so every N came out
as 12 (schematic, tt, 1.1 GHz input, single divider with N = 13 in a quick deck).

## Cause

The input stage of flop 1 computes NOR(z1, z2) with a three-high PMOS stack, and the
first cut put the clocked PMOS next to vdd, with the z1 and z2 devices between it and
the stage output x1. While the clock is low the stack nodes charge to vdd. Shortly after
the rising edge z2 falls, which turns on the PMOS next to x1 and dumps the stack's charge
onto x1. x1 rose far enough for the evaluating NMOS to discharge y1 while the clock was
still high, and z1 rose one cycle early.

## Fix

The clocked PMOS now sits next to the output node (x1 and x2) in both flops, with the
data devices towards vdd. When the clock is high x1 is isolated from the stack and a
data input that changes inside the high phase cannot reach it. The same deck then gave
13 input periods in every output period.
