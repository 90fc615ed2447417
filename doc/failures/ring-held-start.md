# A held start kicked the ring's filtered lines

The ring bench and the model bench read each chain of ring points from a held start: the
stages' outputs held at the rails through the operating point, odd stages' p side low. After
the line filters came in, the first point of each chain was read only once two windows agreed
within 0.02%, and that took 20 to 46 ns (33 ns on average at tt), about three quarters of the
ring bench's simulated time.

## Cause

Held at the rails, the tails sit in triode and carry nothing, and one stage holds the start's
conflict. When the ring starts, the tails and heads change their gate charge at once, and the
shorted tails' and heads' lines take it back with about 8 ns (14 pF and 6 pF on the diodes'
gm). A probe of the ring bench's own deck at tt (band 8, code 512, 27 C, the trimmed mirror at
172.1 uA, `signoff sim` of a probe bench, 23 December 2026) read the ring 1.7% fast 2.5 ns after
the start, 0.48% at 10 ns, 0.10% at 20 ns and within 0.01% only from about 45 ns. Windows 1.5 to
3 ns apart agree within 0.02% while the ring is still about 0.1% from its settled frequency, so
the reading also stopped early: the grid's point read 635.16 MHz where the same point settled
at 635.96 MHz.

The restart row compared an enable restart read from 37 ns with that grid point, and read
0.136% at tt in the sign-off run of 23 December 2026 (0.010% before the line filters). Run
to 80 ns, the held start and the restart agreed within 0.0001%.

## Fix

- The start state holds every stage's outputs at 0.47 of the supply, the running ring's mean
  level, with the first stage split by 0.2 V, so the tails start in saturation near their
  running current. The same probe read band 8, code 512 within 0.03% of its settled frequency
  from 2.5 ns on, and band 15, code 1023 0.25% fast at tt and 0.09% at ss; at 0.39 and 0.61 of
  the supply it began 0.7% fast and 0.76% slow. The ring, lines and divider decks share it.
- The restart is compared with a held start of the same point in a transient of its own, and
  both are read from 50 ns: 0.003% at tt (`signoff sim` of the ring bench, schematic,
  23 December 2026).
- The ring bench at tt then simulated 1804 ns in place of 2461 ns for its 94 points.

A grid point is still read once its two windows agree within 0.02%, which can leave it about
0.1% from its settled frequency (the grid's band 8, code 512 at tt: 600.66 MHz against 601.03
MHz read from 50 ns); the range, overlap and drift rows have margins of several percent, and the
restart row, the only one read at this level, has its own reference.
