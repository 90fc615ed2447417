# Slope-placed kicks read the ring stages' jitter short at ss

The ring stages' share of the jitter estimate comes from the impulse sensitivity of one stage,
read from charge kicks into its nodes, and from `.noise` of the held stage at points over its
cycle. To cut the run's work the kicks were moved from even phases to phases placed by the bias
run's slopes (72 kicks in all, half of their density even, the rest following the slopes of
outp, ns and ps), and h was carried onto 96 bias points by a shape-preserving cubic.

Against a dense reference outside CI (`make isf-reference`: 64 even kicks a node, .noise at 192
points; model bench, schematic, 24 December 2026) the product run read 5.797 against 5.813 ps at
tt (0.997) and 6.138 against 6.116 ps at ff (1.004), but 5.193 against 6.498 ps at ss (0.80).

Cause: not found yet. Only the two runs' totals were compared; h and the noise were not
compared node by node or phase by phase. One candidate, not tested: the ss cycle is the longest
and its edges the slowest, so a part of h that lies away from the steepest slopes would get fewer
kicks there than at tt and ff.

State: the jitter row at ss is met by either figure (6.39 ps with the product run's share, about
7.5 ps with the dense share, by estimate, against 12 ps). The miss stands in `signoff/pending`
as `isf_dense_ss`. The next step is to compare h node by node between the two runs at ss and
to raise the density floor if the missing share lies between the edges.
