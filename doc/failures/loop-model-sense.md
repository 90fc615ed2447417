# Fitted ring read the diode's gate charge, and its divider drove div through a weaker cell

The settling run's ring model turns the tuning current into frequency with a quadratic fitted
to the transistor ring. It read that current through a 0 V source in series with the ten
copied itune diodes, so the reading carried the charge of the diodes' gates as well as their
conducted current. Under trap at the deck's 400 ps steps the itune node rings from step to
step, and the series current alternated by 1.5 to 2.5 uA peak to peak around 206 uA (ff,
fitted ring, every other block schematic, under the kit's start-up settings, 1.2 us runs of
the settling deck with the sense current written). Where the step length changes, near every
edge, the alternation no longer cancels in the model's phase integral, and the phase took
kicks that no transistor ring would take, since its stages mirror the diode's voltage.

The model's divider drove div through a buf_2, where the swallow counter drives it through a
buf_4. Its edge took 83 ps from 20 to 80%, against 34 ps for the reference and about 50 ps for
the swallow counter in the transistor run. Both detectors' input buffers then saw the divider
about 18 ps later than its half-supply crossing. With the bang-bang detector's own nodes
written, its decision flipped where the divider led the reference by 20 to 25 ps at the pins,
and 4 ps at the sampler, where the pd bench puts its zero 6.5 ps from the pins' zero with equal
edges.

The model now reads the current from an eleventh copy of one diode whose drain follows the
diode's voltage and has no drain junction, times the number of diodes, and its divider drives
div through the swallow counter's own output cell. The loop bench's tests check both copies.
At ff the 2 us settling run's static phase error fell from 38 to 33 ps in the bench and to
6 to 9 ps in three variants of the deck, but the lock figure did not improve: the bench read
0.062, 0.059 and 0.042 UI at tt, ss and ff, against 0.043, 0.048 and 0.069 before. The last 20
cycles sample a swing of about 0.05 UI either side of the detector's zero, and which part they
catch changes with any small change to the deck. A 5.8 us run at tt flagged lock at 3.2 us and,
with Ki at 1/64, settled 8.7 ps from zero and still read 0.050 UI: the phase moved by 0.06 UI
within four cycles while the DAC code stayed at 524. The swing is therefore not the integral
path's, and its source is not found yet.

We also saw each DAC code change put about 3 fC into the tuning node (1.2 uA over 2.5 ns,
positive when the code rises, negative when it falls): the charge of the switch channel and
its gate overlap. At ff that is a 0.007 UI phase kick per change, and the modulator changes
the code every few cycles. It is listed with the idac.
