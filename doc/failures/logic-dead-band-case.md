# The 660/726 MHz case did not reach the fifth decision

The case keeps a band at 660 MHz at -40 C with the next band at 726 MHz and a 720 MHz
target, then warms the ring to 125 C. It is there to show that the fifth decision moves
the search from the 660 MHz band, where the code would run into the top of the DAC, to
the 726 MHz band.

The first version answered every conversion inside the FVC's 1.5% dead band with the
wrong sign. The 726 MHz band is only 0.8% above the target, so the binary steps already
read it as slower and kept it, and the fifth decision was never needed. A copy of the
logic with the fifth decision removed passed the case.

The case now runs twice, once with the wrong sign inside the dead band and once with
the right sign. With the right sign the binary steps end on the 660 MHz band and only
the fifth decision reaches 726 MHz. The copy without the fifth decision fails that
second run: it keeps band 7, the code reaches 1023 during the ramp and lock drops.
