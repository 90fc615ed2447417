# Input coupling through the comparator's floating tail

With the comparator clock low the tail transistor is off, and in the first version the
tail node floated. The input pair's gate capacitance then formed a path from one input
to the other. During the divider conversion C2y rises from its reset level to about
0.84 V while C2x holds, and C2x followed it by 1.8 mV at tt (schematic, FVC design run
at +1.5%). Because C2y always rises during its conversion, this was a fixed error
towards "faster", a sixth of the 12 mV signal.

The fix adds a small PMOS that parks the tail at vdd while the clock is low. The pair
is then cut off with a fixed source node, and C2x held to within 0.01 mV across the
divider conversion in the same run. The tail starts each decision from vdd, which
costs a little delay and is far inside the 12 ns before done rises.
