# Band search left the DAC at its last trial code

The first integration of the band search with the integral path loaded the search's
trial code into the accumulator only while the search was busy. The search drops busy
on the same edge as its last decision, and its code output returns to mid-code one
cycle later, so the accumulator kept the last trial setting. After a fifth decision
at half a band step below mid-code (388 with a 124-code half step), the
loop started its pull-in from there instead of from mid-code.

The accumulator is now also loaded with mid-code on the cycle that the search reports
it has finished. The whole-logic testbench checks the DAC code as soon as the codes
are flagged valid, and a copy of the logic without the extra load fails that check.
