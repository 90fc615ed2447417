# Model and logic disagreed on the tracking Ki

The model bench ran its tracking phase at Ki = 1/128 LSB, the value the loop note recommends,
while the logic's KI register resets to 1/16 for pull-in and 1/64 for tracking. The model's
bandwidth, peaking and ramp rows therefore described a loop that the IP does not build.

Moving the logic's reset to 1/128 was tried first. The logic bench (`make sim BENCH=logic
CORNER=tt`, RTL around its loop model) then failed six of its 20 cases: in every ramp case
the lock flag dropped 209 to 265 times, and each drop put the loop back on the pull-in Ki.
The logic keeps 1/64.

The model now takes both values from the logic's reset, and a unit test reads them from the
RTL, so the two cannot part again. With the pump's Rp at fifteen units and Ki 1/64 the model
bench at ss gave 2.20 MHz and 1.53 dB (`signoff sim signoff/rentrack.toml model --corner ss`,
block values from the schematic, loop figures from the model), against 2.09 MHz and 1.23 dB
with 1/128.
