# The divider bench's ring and the filtered lines' operating point

With the ring's line filters in the cell, the divider bench's top-band deck (the ring on a
PMOS mirror at 280 uA, -40 C, tt) failed its operating point: dynamic gmin stepping drove a
node of the 80 Mohm xhigh poly chain so far that the kit resistor's voltage-coefficient
expression overflowed (`Error: 1.5083e+168, 2 out of range for ^` in
`b.xring.xrfn10.x0.brbody`). True gmin stepping then converged, but the bench fails a run on
any error line, as it should.

Cause: the deck let the operating point search for the ring's own balanced state, which gmin
stepping reaches only through wild swings on the high-resistance chain.

Fix: the deck holds the five stages in a start state through the operating point, as the ring
and lines benches do (`ring.start_state`). `signoff sim` of the divider bench at tt then printed
every row, with the fastest ring at 1760 MHz, and the sign-off run of 23 December 2026 ran it
at tt, ss and ff.

# The ring bench's settling limit at ss

In `signoff sim` of the ring bench at ss (23 December 2026), a point on the tuning blocks
(band 8, code 462, 125 C) moved 0.062% between its two windows when the 40 ns settling limit
ran out, against the 0.05% of a settled point, and the bench failed. A DAC step moves the
shorted 14 pF tails' line, which settles with the diodes' gm, slowest at ss and 125 C. The
limit is now 100 ns after the read time; the sign-off run read every point at ss.
