# The ring's wake settles with its shorted line capacitors

The bias bench's wake read the ring within 0.05% of its retained frequency after 25, 44 and
29 ns at tt, ss and ff with the line filters segmented (sign-off run of 23 December 2026), and
after 26, 32 and 27 ns with each filter drawn as one device (sign-off run of 24 December 2026).
Before the line filters it read 32, 41 and 25 ns, so ff is now 2 ns longer and tt and ss are
shorter, all far inside the 300 ns of the `ring_wake` row. The row reads the last entry within
0.05% over eight cycles, and the residue hovers near that bound for tens of ns, so small
changes to the lines move it by several ns.

## Cause

The logic keeps both filters shorted through standby and wake, so the 14 pF of the tails' line
and the 6 pF of the heads' line sit on the diodes' gates when the stages restart. The rails'
return kicks both lines through the stages' gate capacitance. Ccomp and Ccompn, driven from
enb, take back most of the kick, and what is left decays with the line capacitance over the
diodes' gm. A probe of the bias bench's wake deck at ss (`signoff sim`, schematic, 24 December
2026) saved both lines, with the segmented filters:

| ns after enable | 2 | 5 | 10 | 20 | 40 |
|---|---|---|---|---|---|
| tails' line nf, mV from held | -1.01 | +0.86 | +0.54 | +0.29 | +0.13 |
| heads' line pf, mV from held | -18.7 | +21.9 | +9.14 | +1.37 | -0.23 |

The heads' line recovers in about 5 ns. The tails' line, at 5.8 /V of d ln f / dV (lines bench
at ss), must come within 0.09 mV, and it halves only every 10 to 20 ns, since its 14 pF is charged
through the diodes alone. That decay sets the wake time.

## What was tried

The same probe with the compensation capacitors changed, segmented filters:

| Ccomp, Ccompn | Corner | First cycle | Within 0.05% after |
|---|---|---|---|
| 150 fF, 20 fF (as drawn) | tt, ss, ff | -3.4%, -3.1%, -3.5% | 25, 44, 29 ns (sign-off run, segmented filters) |
| 250 fF, 20 fF | tt | +0.35% | 40.2 ns |
| 250 fF, 20 fF | ss | +0.73% | 52.3 ns |
| 250 fF, 20 fF | ff | +0.60% | 31.0 ns |
| 250 fF, 40 fF | ss | -0.57% | 42.3 ns |
| 350 fF, 20 fF | ss | heads' line -14.6 mV at 5 ns | not read |

A larger Ccomp cancels the heads' kick and cuts the first cycle's error tenfold, but the
tails' line then starts higher and the wake takes longer. More Ccompn brings ss back to 42 ns
only. No pair beat the drawn one at every corner.

## Decision

Ccomp and Ccompn stay at 150 fF and 20 fF, now the kit's MIM capacitors of those values at
tt (Xccomp and Xccompn). The wake at ff is 2 ns longer than before the
filters, and `signoff/pending` lists it with the other ring figures that moved.
