# FVC bench's held voltages followed the time step

The fvc bench ran its +-1.5% points with a 0.1 ns largest step at ngspice's default
truncation-error tolerance (trtol 7). Looking for a shorter run, we found that the held
difference V(C2x) - V(C2y) depended on that step by more than a millivolt, against a signal
of about 12 mV. At tt (schematic, `signoff sim` of the fvc bench with KLU, both points):

| Largest step | trtol | Steps at +1.5% | Difference at +1.5% | Difference at -1.5% |
|---|---|---|---|---|
| 0.25 ns | 7 | 5,990 | +17.14 mV | -9.33 mV |
| 0.1 ns (the bench) | 7 | 11,312 | +10.41 mV | -12.53 mV |
| 0.05 ns | 7 | 21,166 | +11.54 mV | -11.89 mV |
| 0.02 ns | 1 | 51,533 | +12.29 mV | -11.38 mV |
| 0.02 ns, reltol 1e-4 | 1 | 58,352 | +12.26 mV | -11.48 mV |
| 1 ns | 1 | 6,524 | +12.06 mV | -11.50 mV |

The two 0.02 ns runs agree within 0.1 mV, so we take them as the reference. At trtol 7 the
step skips across the switch edges that open and close each integration, whose timing sets
the charge on C1 at 33 mV a nanosecond, and the error moves with the step's phase against
those edges. A tolerance of 1 makes the step follow the edges themselves: with trtol 1 every
largest step from 0.1 to 1 ns gave differences within 0.5 mV of the reference (0.25 ns:
+12.01 and -11.75 mV, 0.5 ns: +11.80 and -11.68 mV).

The bench now sets trtol 1 and a 1 ns largest step for every point. The sign was right in
every run, so the row's figure did not change. The printed margin moved from 10.41 to
11.50 mV (reference 11.48 mV) and the mean power over the conversions from 67.24 to
66.72 uW (reference 66.65 uW), and each point takes 6,500 steps instead of 11,300.

The +-5% points, which no row counts, had run at 0.25 ns and trtol 7 and read +45.58 and
-37.19 mV. They now read +38.34 and -41.97 mV, against +38.70 and -41.58 mV in a 0.02 ns
reference run at trtol 1.
