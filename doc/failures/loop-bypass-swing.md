# Device bypass made the settling run's phase swing

The settling run's phase error swung by about 0.05 UI within three or four reference cycles,
at the pull-in Ki and after lock was flagged alike, and the lock row read 0.062 UI at tt and
0.059 UI at ss in the sign-off run, where it had been met before. The DAC code stayed put
during the swing, so it was not the integral path's.

We ran the tt settling deck for 1.2 us with 0 V sources between the tuning node and each block
that feeds it, and wrote the bias's internal nodes (fitted ring and divider, every other block
schematic, under the kit's start-up settings; diagnostic runs outside the bench). Averaged over
each reference cycle after 0.6 us, every node of the bias's core moved by 0.5 to 0.8 mV from
cycle to cycle (the beta multiplier's PMOS gate, the output diodes' gates, the threshold
stage), vmid by 1.0 mV and the base current by 0.33 uA, with no trend and no lasting
correlation with the loop. Feeding the fine transconductor's reference from an ideal source
did not reduce the phase error's rms (0.023 UI against 0.021 UI); an ideal base current cut it
to 0.016 UI.

The deck set `option bypass=1`. With bypass a device whose terminal voltages moved less than
the tolerances between iterations is not evaluated again, and the bias's core is a set of
slow, high-impedance nodes whose steps were within the 1e-3 relative tolerance. The same deck
with bypass off, all else equal, took about the same wall time and gave:

| Figure, tt, 0.6 to 1.2 us | bypass on | bypass off |
|---|---|---|
| beta multiplier's PMOS gate, peak to peak of the cycle means | 0.64 mV | below 1 nV |
| vmid, peak to peak | 1.03 mV | 5.5 uV |
| base current, peak to peak | 0.33 uA | 45 pA |
| phase error, rms / peak to peak | 0.021 / 0.072 UI | 0.007 / 0.029 UI |

With a relative tolerance of 1e-4 as well the phase error fell to 0.0065 UI rms, 0.019 UI
peak to peak, all of it the DAC's modulator and a slow wander of the integral path, but the
run took 2.2 times as many steps; the bench keeps the default tolerance.

The settling deck now sets bypass off. In `signoff sim` runs of the loop bench's settling run
alone (`make settling`) the lock figure fell from 0.062 to 0.019 UI at tt and from 0.059 to
0.025 UI at ss, with static phase errors of 9.8 and 12.6 ps. The whole transistor decks keep
bypass on: with it off a 50 ns slice at tt took 195 s against 136 s, one other simulation on
the machine each time. We ran the tt closed transistor run of the last sign-off run again with
bypass off: the divider counts stayed right, the pump's and accumulator's signs stayed right
(mean vp - vmid +3.86 and -3.44 mV against +3.25 and -4.53 mV), power read 5.25 mW against
5.24 mW, and the spur -49.9 dBc against -52.4 dBc. This is listed as `transistor_run_bypass`. The three solver variants of the loop note's table that had
bypass on read 0.019 to 0.050 UI, which this explains.

## The ring's lines under bypass

With the line filters drawn as one device each, the loop bench's transistor run at ff stopped
at its placement: the ring's 16 periods before the divider's third edge did not end on its last
edge, since the ring ran 661 MHz open loop against the 640 MHz that the preset was fitted for.
A 62 ns open run of the same deck (`signoff sim` probe, schematic, ff, 24 December 2026) read
the ring from 45 to 61 ns as follows.

| Filters | Bypass on | Bypass off |
|---|---|---|
| ten segments, seven and three capacitors | 644.96 MHz | 640.27 MHz |
| one device each | 661.26 MHz | 640.29 MHz |

With bypass on the lines' voltages at 40 ns differed by up to 3.8 mV between the two forms of
filter, and with it off by 0.25 mV. The lines and itune settle slowly after the start, within
the relative tolerance that bypass uses, so the tails and heads kept currents from earlier steps.
The segmented filters only hid it: the sign-off run's 645.1 MHz at ff was 0.8% fast for the same
reason. Every whole transistor deck now runs with bypass off, as the settling deck does.
