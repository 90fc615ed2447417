# The tuning-current deck's operating point overflowed at ff

The ring bench's tuning-current deck finds the current that the bias, DAC and fine
transconductor put into the ring's diode, by operating points, for the ring, model and loop
benches. In a fresh clone's sign-off run on 23 December 2026 the loop bench failed at ff: its
deck at -40 C (codes 576 and 736) printed `Error: 9.45202e+189, 2 out of range for ^` in the body
of one of the line filter's xhigh poly segments, and the bench stops on any ngspice error.

## Cause

The first Newton attempt of one operating point diverged and overflowed in the resistor's
voltage coefficient; ngspice then went on by gmin stepping and reached a solution. The same deck
with the ring's start state at the rails, or with no start state, printed the same error, so the
start state was not the cause; the codes were new to that deck because the ring's points moved
slightly with the new start state.

## Fix

The deck sets `option noopiter` and goes straight to gmin stepping, as the ring bench's held
starts already did. The same deck then ran with no error and printed the same two currents,
217.48236388 and 230.65780399 uA.
