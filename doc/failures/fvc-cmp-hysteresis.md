# Comparator hysteresis from the SR latch load

The first comparator drove the NAND pair of its SR latch straight from the StrongARM
output nodes. Each NAND input presents a different capacitance depending on whether
its output is high or low, so the two latch nodes were loaded unequally according to
the previous decision. In a slow input ramp at tt with 40 comparator instances and
mismatch switched on, every instance tripped about 3 mV late, and the same ramp without
mismatch gave 3.0 mV on all instances, which is hysteresis rather than offset
(schematic, standalone design run at 40 MHz clock).

The fix puts two minimum inverters between each latch node and its NAND input. Both
inverters sit in the same state when the latch is precharged, so the load no longer
depends on the stored bit. A rising and a falling ramp on the corrected cell now trip
within one 0.5 mV ramp step of each other (schematic, tt).
