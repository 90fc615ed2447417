# rentrack datasheet

rentrack multiplies a 40 MHz reference by N = 13 to 18 to clock a SAR ADC at 520 to 720 MHz
on a SKY130 1.8 V die. This sheet describes the second cut, whose ring and bias hold the
band as the die warms and whose tuning current is filtered for the jitter budget. Every
block is a hand-written schematic with junction areas and estimated wire loads, and nothing
is drawn yet. Each figure names the run that made it and says whether it comes from the
schematic or the model.

## Top level

`cells/rentrack.spice` holds the analog top, `rentrack`. The logic drives its digital
inputs through kit buffers (`sky130_fd_sc_hd__buf_2`) inside the top.

| Port | Direction | Function |
|---|---|---|
| ref_in | in | 40 MHz reference |
| ref_logic | out | buffered reference that clocks the logic |
| en | in | enables bias, ring, DAC and fine transconductor (low: standby) |
| pd_en | in | enables the PFD and pump (low: pump parked at vmid) |
| div_rst | in | holds the divider's output low and restarts its count |
| fvc_en, fvc_start | in | enables the frequency-to-voltage converter; starts a conversion |
| b0..b3 | in | band code, b3 most significant |
| s0..s2 | in | swallow count S = N - 12 |
| t0..t30, d0..d4 | in | DAC code: 31 thermometer MSBs of 32 LSB, 5 binary LSBs |
| f0..f2 | in | DAC fine bits of 1/8, 1/4 and 1/2 LSB below d0, driven by the modulator |
| fast_start | in | high during a cold start; shorts the DAC's gate-line filter so that it follows the reference |
| line_short | in | high outside lock (the logic's inverse of its lock flag); shorts the ring's two bias-line filters |
| early | out | bang-bang detector, high when the divider led the reference |
| faster, done | out | FVC decision and its valid flag |
| div_logic | out | buffered divider output, whose edges the logic's lock detector counts |
| clk_out | out | sampling clock into the ADC sampler |
| vdd, vss | supply | 1.8 V +-5% |

## Blocks

Figures in this table come from each block's own bench on the schematic at tt, 27 C,
unless a corner is named.

| Block | Cell | Design | Key figures |
|---|---|---|---|
| Bias | `rentrack_bias` | beta multiplier with start-up biasing a threshold stage (Vgs/R), vmid buffer; the base current copies a degenerated LVT reference through a gate line low-passed near 2 kHz (8 Mohm, 10.4 pF), shorted by fast_start; core, vmid and the base current stay on in standby, the base current still flowing into the ring's diodes | I_base 137.9 uA, at 1.070 of it at -40 C and 0.898 at 125 C; standby 276 uA, 622 uA with the ring, DAC, fine transconductor and parked pump (bias bench, `signoff sim` at tt, schematic, 23 December 2026); cold start within 0.05% 11.0 us after the enable at tt, ss and ff (bias bench in the sign-off run); vmid 0.907 V, 3 ohm at 1 kHz, 100 ohm at 1 MHz (first cut) |
| Ring | `rentrack_ring` | five starved differential stages drawn at 2.55 times the tuning current (they run 5 to 9% above it, since the copies' switches drop more than the stages' rails), 4-bit MIM bands of 6 fF LSB whose off plates a follower holds near 1 V, equal tap loads on the ten nodes (two taps, and eight dummies of the taps' input stage with their first driver's gates); the tails' and heads' bias lines low-passed by one 80 Mohm xhigh poly into 14 pF and 6 pF of MOS capacitance each (about 130 Hz), shorted by line_short through switches whose dummies, sized to the shorts, take back their charge; the fine current crosses R_f, a channel biased by its twin at the diodes' density, into the diode in and out of lock and drives a fine tail in each stage, so the lines open without a step from the standing fine current; standby opens the stages' common source rails and leaves the lines charged | alpha 0.743, DAC span 29.3% of f, 3.25 mW (3.65 mW with the dummies' drivers of the earlier cut), drift at fixed code 2.96%, restart 0.007%, K 0.248 to 0.275 over the lock range's bands (ring bench at tt, `signoff sim` of 237d86b, schematic, 24 December 2026); the fine current reaches the ring in lock at 105.5, 109.1 and 94.7% of its full gain at tt, ss and ff (the lines' fast share of 2.7, 2.7 and 2.6% and the fine path of 102.8, 106.4 and 92.1%, model bench at 640 MHz in the sign-off run of 95c4469; the lines bench read the fine path at 98.7 to 103.7% at tt (-40, 27, 125 C), ss and ff at its own band and code), which the loop-gain row holds, and outside lock at the full gain plus the fine path; the ring's own bias lines 5.5 ppb of f per rtHz at 1 MHz and 1.63 ps behind the loop at tt, an estimate (lines and model benches) |
| DAC | `rentrack_idac` | 31 cascoded PMOS units, 5 binary bits and 3 fine bits from the eight legs of a source built like d0; every source gate low-passed at 1.9 kHz (6 Mohm, 15 pF), shorted by fast_start; each bit steers through an NMOS pair into isum or a dump line that follows isum, with a dummy on isum; in standby the units keep running into the ring's diodes | span 64.86 uA, LSB 63.40 nA; step from x.875 to x + 1 0.128 to 0.129 LSB, fine bits within 4.3% of their weight from -40 to 125 C at tt, ss and ff; at most 0.07 fC into itune at a fine LSB or unit carry (0.22 fC at ss, 0.28 fC at ff), against 3 fC before; 11.9 ppb of the tuning current per rtHz at 1 MHz at code 512, against 18.9 before (idac and tuning benches, signoff sim at each corner); with mismatch (seed 1) worst unit carry 0.83 LSB, x.875 to x + 1 within 0.0041 LSB of 1/8, fine bits within 5.1%, 0.035 fC |
| Fine transconductor | `rentrack_fine_gm` | degenerated LVT pair on followers' sources, tail resistors R_t and R_g of 1.6 kohm poly segments; side a copied into itune by a degenerated LVT mirror, side b drawn from it, no standing output current | conductance 1/9.96 kohm at 27 C (model bench in the sign-off run, tt); 14.5 ppb of the tuning current per rtHz at 1 MHz at code 512 (tuning bench, tt) |
| Pump | `rentrack_cp` | current steering from the ring's replica, Rp 33.6 kohm (twenty-one 1.6 kohm segments), Cr 0.67 pF | I_cp/I_ref 0.9975 with I_rep/I_ring 0.0964, down and up within 0.32% (0.50% over vmid +-100 mV, 1.16% at 125 C); K 0.249 and ripple pole 6.90 MHz at 640 MHz (model bench in the sign-off run of 24 December 2026, tt) |
| PFD | `rentrack_pfd` | kit flops, delayed reset | reset pulse 579 ps |
| Bang-bang detector | `rentrack_bbpd` | StrongARM sampler, NAND latch, falling-edge retime | zero 3.9 ps from the PFD's (10.9 ps at ss, -40 C) |
| Prescaler | `rentrack_prescaler` | TSPC 2/3 | counts to 2164 MHz and beyond |
| Swallow counter | `rentrack_swallow` | P = 6 Johnson counter of kit flops | div duty 47.1 to 53.9% |
| FVC | `rentrack_fvc` | offset-free charge redistribution, I_c 20 uA, C1 = C2 = 590 fF | +-1.5% gives +12.1 / -11.5 mV |
| Comparator | `rentrack_cmp` | StrongARM with NAND latch | offset sigma 1.46 mV (40 mismatch instances) |
| Output buffer | `rentrack_outbuf` | three tapered inverters into 270 fF | duty 50.4%, 0.77 mW |

## Results against the specification

Figures from the sign-off run of 8a72b06 in a fresh clone (`.ci/run`, 26 December 2026), at the corner
named. `signoff/pending` lists every unmet row with its reason.

| Row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| Lowest band reaches down (<= 520 MHz) | 330.6 | 249.8 | 464.2 | model bench, schematic ring: codes 0 and 1023 of every band at -40 and 125 C |
| Highest band reaches up (>= 720 MHz) | 1445.2 | 1130.8 | 1731.0 | model bench, schematic ring, the same points |
| Band overlap (>= 20%) | 48.2 | 32.6 | 59.8 | model bench, schematic ring, the same points |
| Drift headroom (>= 20% spare) | 31.7 | 18.0 | 31.7 | model bench, schematic ring, the mid code at every temperature |
| Divide ratio errors (0) | 0 | 0 | 0 | divider bench, schematic, to 1.1 times the fastest ring |
| FVC sign errors at +-1.5% (0) | 0 | 0 | 0 | fvc bench, schematic; 0 over 8 mismatch samples at tt |
| Ramp slips at 520 and 720 MHz (0) | 0, 0 | 0, 0 | 0, 0 | model bench, model fitted to schematic blocks: noiseless ramps and ramps with the estimated jitter from seed 1, in the logic's lock sequence |
| Ramp phase error at 520, 720 MHz (<= 0.05 UI) | 0.005, 0.007 | 0.005, 0.007 | 0.005, 0.007 | model bench, model fitted to schematic blocks: noiseless ramps in the logic's lock sequence |
| Relock from standby (<= 1.5 us) | not measured | not measured | not measured | model bench: 0.40 us is the loop enable, and the model starts at 0 UI; a transistor wake at tt and ff slips one reference cycle first |
| Bandwidth (1.5 to 2.5 MHz) | 2.28 | 2.26 | 1.90 | model bench, model fitted to schematic blocks: worst of 640 MHz and both ends of every ramp, on the estimated dither |
| Peaking (<= 2 dB) | 0.63 | 0.65 | 0.62 | model bench, the same lock points |
| Lock, largest phase error over the last 20 cycles (<= 0.05 UI) | 0.015 | 0.033 | 0.020 | loop bench, settling run of 1.66 us: fitted ring and divider, other blocks schematic |
| Static phase error (stretch, <= 60 ps) | 11.4 | 25.7 | 15.1 | loop bench, settling run |
| Divider periods of the wrong count, ten cycles in lock (0) | 0 | 0 | 0 | loop bench, transistor run: every block schematic |
| Corrections of the wrong sign, pump and bang-bang path (0) | 0 | 0 | 0 | loop bench, transistor run |
| Reference spur (<= -30 dBc) | -36.4 | -41.7 | -39.4 | loop bench, transistor run on the schematic, read over the five cycles after its phase kicks |
| Power at 640 MHz (<= 25 mW, tt) | 4.65 |  |  | loop bench, transistor run |
| Integrated jitter at 640 MHz, 10 kHz to 20 MHz (<= 12 ps rms, tt; 10 ps stretch) | 6.62 | 6.54 | 6.78 | model bench, model fitted to schematic blocks: an estimate from the ring's impulse sensitivity function and `.noise` of every block through the loop model (ss and ff printed) |
| Logic bench failures (0), cases (>= 8), reset unknowns (0) | 5, 56, 0 |  |  | logic bench, RTL around the model on three ring sets that cover the corners' fitted values; the five misses are on the pending list |
| Route violations (0); setup and hold slack, slow and fast (>= 0 ns) | 0; 0.75, 0.63, 5.84, 0.16 |  |  | stock flow on sky130hd, routed |

The project's own design rows, from the same run:

| Design row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| Ring drift at fixed band and code, -40 to 125 C (<= 6%) | 2.97 | 9.17 | 6.87 | model bench, schematic ring |
| Top band at ss, -40 and 125 C (>= 950 MHz) |  | 1130.8 |  | model bench, schematic ring |
| Restart against held start (<= 0.2%) | 0.0007 | 0.0022 | 0.0004 | model bench, schematic ring, band 8, code 512: an enable restart against a held start of its own read from 50 ns (0.010, 0.030 and 0.004 before the line filters) |
| vmid back within 5 mV after enable (<= 300 ns) | 11 | 15 | 8 | bias bench, schematic |
| Ring within 0.05% of its held frequency after enable (<= 300 ns) | 28 | 38 | 21 | bias bench, schematic, and its slow wake over 400 us |
| Tuning-current noise at 1 MHz (<= 30 ppb/rtHz, tt; ss and ff a stretch) | 22.8 | 29.4 | 18.1 | tuning bench, schematic `.noise`; ss met by 2% |
| Ring bias-line jitter behind the loop (<= 3 ps, tt; ss and ff a stretch) | 1.67 | 1.75 | 1.82 | model bench: an estimate from `.noise` of the ring's own bias devices through each line's measured d ln f / dV and the loop model |
| Loop gain in lock within 15% of its design value 0.24 at every lock point (%) | 7.4 | 7.8 | 2.8 | model bench, model fitted to schematic blocks: K times the lines' fast share and the fine path (105.5, 109.1 and 94.7%), 0.248 to 0.258, 0.221 to 0.244 and 0.233 to 0.244 |
| Lock drops and slips while locked over the four ramps, with the estimated jitter (0) | 0, 0 | 0, 0 | 0, 0 | model bench, model fitted to schematic blocks: the logic's lock sequence, jitter from seed 1 |
| Integral path's own margin at the estimated dither (>= 45 deg) and at a quarter of its gain (>= 30 deg) | 82.5, 68.3 | 81.8, 66.4 | 80.8, 63.9 | model bench, model fitted to schematic blocks: linear model with the lines' measured pole and fast share at the smallest and largest K in lock, checked against event drift sweeps |
| The lines' drift once open, open loop at 640 MHz (<= 20 uV/us) | 11.7 | 17.1 | 12.5 | opening bench: the whole top level on transistors (schematic), pump parked, 31 ps step ceiling, the larger of nf - itune and pf - pd from 75 to 275 ns after line_short falls |
| Largest phase error over the 20 cycles after the lines open, 31 ps step ceiling (<= 0.05 UI) | 0.018 | 0.013 | 0.019 | outside the sign-off, whose 120 minutes can't hold these closed runs (pending, `opening_closed_runs`): `signoff sim` of the opening bench as of dfa322b with its closed runs, 26 December 2026 (tt read again to its digits by `make opening-closed` on 8a72b06), ff in the bench's run as of 4aa826c, ss read from its closed run's waves with the bench's own functions while the rest was still going: the whole top level on transistors (schematic) at 640 MHz, the DAC word at the open loop's level, line_short dropped on a reference falling edge (0.032, 0.021 and 0.072 UI in an earlier run with R_f shorted outside lock and half-size dummies) |
| The same at the corner's end of the range, 20 ps step ceiling (<= 0.05 UI) | 0.007 | 0.014 | 0.017 | outside the sign-off, the same runs, schematic, at 640, 720 and 520 MHz with the word from a shorted run at 20 ps (errors before the opening 0.013, 0.035 and 0.001 UI; ss read from its waves with the bench's own functions) |
| Plain resistor, capacitor and source lines in the cells besides the wire estimates (0) | 0 |  |  | passives check over every .subckt in cells/ |

With the lines open, the rows are read at reltol 1e-6 (trtol 7000), because the lines keep their
charge only to the Newton tolerance.

Printed beside the rows, from the same run:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Jitter of the ring's five stages behind the loop, 10 kHz to 20 MHz (ps rms) | 5.88 | 5.29 | 6.25 | model bench: an estimate from the schematic ring's impulse sensitivity (72 charge kicks placed by the bias run's slopes) and `.noise` of one stage at 96 bias points over its cycle; 0.80 of a dense reference at ss (pending) |
| Jitter of the tuning current behind the loop, 10 kHz to 20 MHz (ps rms) | 1.94 | 2.66 | 1.41 | model bench: an estimate from `.noise` of bias, DAC and fine transconductor through the ring's open filters and the loop model |
| Jitter of the pump and Rp behind the loop (ps rms) | 1.64 | 2.16 | 1.24 | model bench, the same estimate |
| The ring's step as the lines open, pump parked (ppm) | -125 | -39 | -284 | opening bench, whole top level on transistors (schematic), against a run that stays shorted (which wanders by -33, -29 and +61 ppm between its own windows); the model bench's pair on the ring and tuning blocks at its lock point read -161.5, -66.9 and -230.3 ppm, and its loop model opens its lines with that step |
| The lines' drift once open at the default reltol 1e-3 (uV/us) | 77.9 |  |  | opening bench, the same open-loop run at tt |
| Largest DAC-modulator tone, 13-bit word (dBc) | -73.5 | -73.1 | -73.6 | model bench, 8192 locked cycles a lock level, Hann window: the record now holds the loop's answer to the lines' opening step as it drains through the filters, which the tone search reads (-92.2, -91.5 and -93.6 dBc in the run of afc7e34, before the model took the step; pending); -70.9 dBc at tt with the first cut's 10-bit word |
| Cold start: tuning current within 0.05% after the enable (us) | 11.0 | 11.0 | 11.0 | bias bench, schematic, against the logic's 12.4 us of bias and ring waits |
| Standby draw of bias, ring, DAC, fine transconductor and parked pump (uA) | 622 | 519 | 751 | bias bench, schematic |

## Phase noise

![Phase noise by source at tt, an estimate](plots/phase_noise_tt.png)

The model bench wrote this plot at tt in the sign-off run of 237d86b (24 December 2026;
schematic blocks, an estimate; `benches/model.py` writes it under `build/` at every run, and
the committed copy is that run's). It shows each source at the output behind the loop, as L(f)
in dBc/Hz from 10 kHz to 20 MHz at 640 MHz. The ring's five stages lead at every offset, most of
it their tails' noise (97% at 10 kHz, 93% at 1 MHz), and the whole integrates to 6.55 ps rms:
ring stages 5.83 ps, tuning current 1.91 ps, the ring's bias lines 1.64 ps, pump and Rp 1.61 ps,
reference buffer and PFD 0.11 ps, bang-bang detector and modulator 0.02 ps. The model's
bandwidth and peaking sweeps take their dither from the same estimate (0.96 ps of ring period
jitter and 0.29 ps on the detectors' edges at tt).

## Operation

At start-up the logic holds the pump parked and the divider in reset, searches the band with
the FVC, then releases the divider and closes the loop. In lock the PFD and pump set the
proportional path through Rp and the fine transconductor, and the bang-bang detector steps a
20-bit accumulator (10.10 fixed point, Ki 1/16 LSB by default both while pulling in and once
lock is flagged).
The DAC word is the accumulator's top 13 bits: the 10 integer bits (t0..t30 and d0..d4) and
three fine bits f2..f0 of 1/2, 1/4 and 1/8 LSB. A first-order sigma-delta on the six bits below
the word adds its carry, so the DAC dithers by 1/8 LSB, and the word moves on
the reference's falling edge. The accumulator saturates at 1023 + 1023/1024 and the word at
1023 + 7/8. The loop's crossover is set by K = alpha (Rp/R_g)(I_cp/I_ring), a product of ratios
of like parts apart from alpha.

In the model bench of the sign-off run of 237d86b (model fitted to schematic blocks, no jitter), the
largest phase tone in lock at 640 MHz over 64 lock levels spread across one code is -92.2 dBc
at tt with the fine bits and the ring's line filters open, and -72.5 dBc with the first cut's
10-bit word. The fine segment's weights are taken from the measured DAC table, not from the
transistor segment.

Standby keeps the band and the integral code. The bias core, its reference divider, the vmid
buffer, the base current and the DAC stay on, and their currents keep flowing into the ring's
diodes, so the ring's filtered bias lines stay charged; en opens only the stages' common source
rails. Outside lock the logic holds line_short high, so the band search, the pull-in and a wake
see the ring's lines unfiltered; once lock is flagged it opens the filters. The fine current
crosses R_f either way, so outside lock it reaches the ring through the whole tuning gain and the
fine path beside it, about twice its reach in lock.

The lock detector judges windows of 64 reference cycles. It counts the divider's edges through
a 2-bit Gray counter clocked by div_logic, sampled on the reference's falling edge (half a
period from the divider's edge in lock) and passed through two more flops, and it counts the
bang-bang detector's early decisions. The first window after the loop closes is not judged.

| Event | Condition |
|---|---|
| Lock declared | two windows in a row with exactly 64 divider edges and an early count within the balance window (LOCK[3:0], reset 8) of 32 |
| Lock lost | a window whose divider count is not 64, or eight windows in a row with an early count within the far window (LOCK[7:4], reset 4) of either end |
| Pull-in steering | outside lock, each missing or extra divider edge in a window moves the accumulator by 32 codes |
| Lines shorted | on the edge that drops lock the accumulator takes the level the ring sees, a low-pass copy of the accumulator at 2^18/5 cycles (1.31 ms) plus 1/32 of the difference, and line_short rises on the next falling edge with the DAC word |

STATUS bit 7 is set whenever lock is lost and stays set until STATUS is written with bit 7
high. The steering is there because a ring beyond the pump's reach slips with the detector
seeing the previous divider edge just ahead of the reference, so the bang-bang decisions alone
pull the code the wrong way (the lock detector failure note).
A wake with valid codes therefore skips the bias wait and the band search, enables the bias
outputs and the ring together and gives the ring 12 reference cycles (300 ns) before the
divider's release. A cold start waits 480 cycles for the bias and 16 for the ring, and
searches. It is the first enable after reset, a wake after a write to N in standby, or a wake
after a search that did not finish. A write to N while the loop runs searches again without
a bias wait.

The base current and the DAC copy their references through gate lines low-passed near 2 kHz,
whose time constants are near 80 us. During a cold start fast_start shorts those filter
resistors for the first 440 of the 480 bias cycles (FAST_START_CYCLES), so that the lines
settle within the bias wait: the bias bench's cold start from the supply read the tuning
current within 0.05% 11.0 us after the enable at ss and 125 C, against
the 12.4 us of the bias and ring waits (schematic, a run of the bench's cold-start deck with
the present cells and wait; the sign-off run prints `bias.cold_start_ns` at each corner).
fast_start falls 40 cycles before the ring is enabled, to let the switches' charge steps
settle. fast_start is low out of reset, because reset leaves the sequencer off and the cold
start begins only with the enable. It stays low on a wake with valid codes, in standby and
in every other state. The sequencer's steps, in reference cycles after the edge that
registers the write to the control register (`signoff sim signoff/rentrack.toml logic
--corner tt`, RTL around the model, cases `start_up`, `cold_wake`, `fast_start` and
`short_wake`):

| Step | Cold start | Wake with valid codes |
|---|---|---|
| Bias enable | 2 | 2 |
| fast_start high | 2 to 442 (440 cycles) | never |
| Ring enable | 482 | 2 |
| Divider release | 498 | 14 |
| Loop enable (PFD, pump, accumulator) | after the band search | 16 (0.40 us) |

## Limitations of this cut

- At ss the lock range falls on bands 11 to 14, where the binary band capacitors step 10 to
  17% of f, and the ring gains about twice as much at fixed current as at tt. Drift headroom,
  the fixed-code drift rows are unmet there. A band ladder in equal
  frequency ratios and a bias whose slope follows the corner remain.
- The base current and the DAC run through standby into the ring's diodes, so that their
  filtered gate lines and the ring's own see no step at the wake; the ring is back within 0.05%
  25 ns after the enable at tt (bias bench in the sign-off run). The blocks then draw 622 uA in standby at tt (bias bench,
  `signoff sim` at tt, 23 December 2026), against about 120 uA when the DAC's reference gates
  were pulled to the supply.
- The model's relock figure assumes the ring's restart error instead of taking it from the
  bias bench's wake, and starts at 0 UI, so its 0.40 us is the sequencer's loop enable. A
  transistor wake at tt and ff slips one reference cycle first: the PFD leaves reset just after a
  reference edge and takes the divider's lagging edge as leading.
- The tuning-current noise at 1 MHz is 29.39 ppb/rtHz at ss, within 2% of the 30 of its
  stretch row (22.8 at tt, where the design row holds). `.noise` gives the body of the kit's xhigh poly
  resistor no thermal noise, so the gate-line filters' own noise is left out of the tuning
  bench and the model's tuning jitter: by estimate 1.3 and 1.6 ppb/rtHz at 1 MHz at tt.
- Nothing is drawn; the extracted ring and its rows are to come.
- The jitter estimate leaves out the divider's own edge noise and the detector stages' flicker
  (`jitter_left_out`), and the ring stages take 5.6 ps at tt against their 4 ps share.
- The lock figure is taken in a 2 us settling run at the pull-in Ki, with the ring and divider
  a model fitted at the corner. With the earlier tracking Ki of 1/64 the phase error over the
  last 20 cycles of a 5.8 us run at tt read 0.017 UI once lock was flagged (loop note); no run
  that long has been made with the tracking Ki of 1/16, nor at ss and ff.
