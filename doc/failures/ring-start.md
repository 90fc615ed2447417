# Slow ring start from the balanced state

With en rising into a stopped ring, both sides of every stage sat at the same voltage
and the ring waited for numerical imbalance to grow: the first ck_div edge came about
7 ns after en (tt, schematic, bench run with the real tuning blocks). A real ring would
start from noise at an unpredictable time, and could in principle settle in the
common mode.

The cell now holds the ring in a defined state while en is low: p1, n2, p3, n4 and p5
are pulled low, so every stage starts with a known differential sign and en rising
launches the ring at once. Each node carries one NMOS and one PMOS of minimum size, and
only the five pull-downs are gated (by the complement of en), so the loads stay equal
and nothing of the aid is on while the ring runs.

A first version also pulled the other five nodes high. Those high nodes fed the shared
PMOS rail of the stage that is out of step, through its core PMOS, into a pulled-low
node: the stopped ring drew 71 uA from its supply (tt, 27 C, kit mirror at 200 uA,
40 ns enable run, schematic). With the pull-ups turned into ungated dummies the stopped
ring draws 1.8 uA, and after en rises the first ck_div edge comes 5.5 ns later with the
two sides in opposite phase.

Note that en low also pulls itune and the PMOS bias line to the rails. After a stop
the PMOS bias line (about 1.7 pF of head gates) is pulled down again only by the
200 uA of the copy mirror, so the ring approaches its final frequency over several
nanoseconds after en rises. The testbench therefore holds the same start state through
its operating point (.ic on the stage outputs) with en high, and the ring starts at
once with its bias lines already settled.

The redesigned stages carry 2.55 times the tuning current through heads of 204 um, so the
PMOS bias line holds about 3 pF, and after en rises the first ck_div edge now comes about
14 ns later at ss and 17 ns later in the bias bench's wake at tt. The ring bench's restart
run therefore measures from 25 ns after en.
