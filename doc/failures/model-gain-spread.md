# The loop gain spread past its 15% at first

The first model-bench runs with bandwidth swept at the ramps' ends (`signoff sim`, schematic,
24 December 2026) read K from 0.232 to 0.269 at tt and 0.253 to 0.272 at ff, 17.0% and 18.4%
from the design value of 0.23, and the worst bandwidth at tt at 2.472 MHz against 2.5.

## Cause

Two things. The bench took the pump's Rp at each end's temperature but the fine
transconductor's R_g at the corner's temperature alone, so at 125 C K read 3 to 5% high while
both resistors are the same poly and their ratio holds. And alpha and the replica's share move
with the process, so K at ss sits about 15% below K at ff, which one design value of 0.23 did not
centre.

## Fix

The tuning deck now also reads the fine transconductor at +-0.1 V from vmid at -40 and 125 C, and
each end of a ramp takes its own R_g. The design K moved to 0.24, midway between ss (0.207) and ff
(0.272). The sign-off run of 24 December 2026 then read the `gain_spread` row at 6.3, 13.9 and
13.5% and the worst bandwidth at 2.34, 2.29 and 2.18 MHz at tt, ss and ff. The margin at ss stays
thin; an Rp trim by band and code from the logic would widen it.
