# Band search fails at the temperature ends and ramps slip

In the model bench at tt (`python3 benches/model.py --corner tt`, ring, DAC, bias and fine
transconductor on the schematic, loop in the model), the band search found no band for
520 MHz at 125 C and none for 720 MHz at -40 C. Two of the four ramps therefore did not run.
The other two ran out of DAC range and slipped tens of thousands of cycles (58,929 slips at
520 MHz from -40 C in band 11, with the needed code clipped at 0).

The cause is the oscillator's drift at a fixed code. Band 8 at the mid code ran at 462.5 MHz
at -40 C and 780.5 MHz at 125 C, a rise of 69%, against the 6% drift that the architecture
budgets and a DAC span of about 30%. Two parts add:

- the tuning current at code 512 rose from 162 uA at -40 C to 249 uA at 125 C (+54%), so the
  bias has a positive temperature coefficient where it should cancel the ring's,
- at a fixed current the ring itself ran about 20% faster hot than cold.

The lowest band at code 0 was 525 MHz at 125 C and the highest band at full code 706 MHz at
-40 C, so the range row fails as well. The ring and bias must be retuned so that the drift at a
fixed code stays within the budget, after which the ramps can be judged. The ramp rows stay
unmeasured until then.
