# Loop model

The loop model in `model/` has two parts. `model/linear.py` is the small-signal loop and
`model/loop.py` is an event-driven time-domain loop stepped at every reference and divider
edge. `model/measure.py` takes bandwidth, peaking, static phase error, settling time and slips
from the event model, and `model/choose_k.py` sizes Rp and prints the bandwidth table below.
Every figure in this note comes from the model with the parametric ring described under
"Ring", not from the schematic or a layout, except those under "Modulator tones", which come
from the model bench's fit to the schematic blocks. The ring, DAC and fine transconductor
tables will be replaced by fits to the block testbenches.

## Proportional gain

With the phase error theta in radians of the reference, the pump's average current is
I_cp * theta / 2pi. Below the ripple pole it develops I_cp * Rp * theta / 2pi across Rp, and
the fine transconductor turns that into a tuning current 1/R_g times larger. The ring moves by
df/f = alpha * dI/I_ring, and the divided phase moves at 2pi * df / N with f = N * f_ref, so

    d(theta_div)/dt = f_ref * alpha * (Rp / R_g) * (I_cp / I_ring) * theta = f_ref * K * theta

The 1/2pi of the pump and the 2pi of the ring cancel. The open loop is w_c / s with
w_c = f_ref * K in rad/s, and the crossover frequency is f_ref * K / 2pi. At 40 MHz,
K = 0.21 gives w_c = 8.4 Mrad/s, a crossover of 1.34 MHz (1.35 MHz in the Loop section of
the rentrack architecture, rounded).
Because I_cp is a tenth of the ring's tuning current, K does not depend on the DAC code.

The ripple capacitor Cr across Rp adds a pole at 1 / (2pi Rp Cr).

## Sampling

The pump delivers a charge I_cp * dt at each reference edge, and the loop sees the ring only at
the edges. The exact frequency response at the edges is the alias sum
L_d(s) = sum_n L(s + j n w_ref), which has closed forms for the integrator with the ripple pole
and for the double integrator of the bang-bang path. This is the "sampled" form in
`model/linear.py`. The "continuous" form is the usual approximation, with exp(-s T_ref/2)
across the loop.

The half-cycle delay overstates the phase lag of the proportional path, because a charge
delivered at the edge is not held over the cycle. It therefore overstates the bandwidth.

| Case (proportional path only) | sampled form | continuous form with T/2 | event model |
|---|---|---|---|
| 2 MHz crossover, 6 / 7 / 8 MHz ripple pole | 2.87 / 2.80 / 2.74 MHz | 3.34 / 3.32 / 3.27 MHz | |
| K = 0.21, 7 MHz ripple pole | 1.68 MHz | 1.91 MHz | 1.68 MHz |

In a sweep run for this note (proportional path alone, nominal parameters, 0.02 UI
modulation), the event model matched the sampled form to within 0.01 dB and 0.1 degree from
0.2 to 12 MHz, and `tests/test_model.py` holds the two within 3%. The known answer of the
design review (R1, 2.7 to 2.9 MHz for a 2 MHz crossover) is the sampled result. The closed
loop "near 1.95 MHz" that the architecture gives for K = 0.21 is the continuous result. The
proportional loop at K = 0.21 closes at 1.68 MHz. The bang-bang path raises that to about 1.8 to 2.1 MHz (table below).

## Integral path

The model follows `rtl/rentrack_integral.sv` bit for bit. The bang-bang detector samples the
divider at the reference's rising edge, and early is true when the divider edge came first by
more than the bang-bang offset. The retimed bit is added to the 20-bit accumulator (10.10 fixed
point) on the next rising edge, lowering it by Ki when early and raising it otherwise,
saturating at 0 and 1023 + 1023/1024. The DAC word is the accumulator's top 13 bits, the
integer code and three fine bits of 1/2, 1/4 and 1/8 LSB. On the falling edge after the step,
a first-order sigma-delta modulator with a 6-bit residue, fed from the six bits below the word,
adds its carry to the word, which saturates at 1023 + 7/8. The word therefore moves 1.5
reference cycles after the sample, and it dithers by 1/8 LSB. Ki is ki_pull for the first
pull_in_cycles cycles and ki_track after that.

`fine_bits = 0` in the parameters gives the first cut's 10-bit word, whose residue took the top
six fractional bits and whose dither was a whole LSB. `model.loop.modulator_words` runs the
modulator alone with the accumulator held, and `tests/test_modulator.py` checks that it and the
event loop give the RTL's word sequence, run in Icarus, over 4096 cycles at six levels (two
fractions, 1/1024 below the carries into codes 32 and 512, and two levels at the top).

Linearised with the describing-function gain K_bb of the sign detector (4 / (pi A) for a sine of
amplitude A in radians), the path is a zero at

    w_i = 2pi f_ref * alpha * (dI_dac / I_ring) * Ki * K_bb / K

At 0.005 UI, Ki = 1/64 LSB and nominal parameters, w_c / w_i = 2.3. The corner is well above
w_c / 8 at small phase errors, which is where the peaking below comes from.

## Event-driven loop

The state is the ring phase, vp across Rp || Cr, the tri-state PFD, the accumulator, the
modulator remainder and the DAC code. Between events the pump current is constant, so vp
relaxes exactly as an exponential and the ring phase is its integral of f(code, vp), taken by
four-point Gauss-Legendre quadrature. A divider edge is the time the ring phase reaches the next
multiple of N, found by Newton iteration on the same integral. The events are:

- reference rising edge: phase error sample, accumulator step, bang-bang sample, UP set,
- reference falling edge: modulator and DAC code,
- divider rising edge: DN set,
- PFD reset, 150 ps after both are set.

The pump current is taken as I_cp = I_ring / 10 at the instant each pump output turns on
(`icp_fixed` replaces it with a fixed current). An edge that reaches a PFD input already set is
counted as a cycle slip. The phase error at edge k is N * k minus the ring phase in cycles, in
UI, and it is positive when the reference leads. In seconds it is that number of UI at
N * f_ref. Reference edges can be shifted by any sequence (phase steps and modulation), and a
piecewise-linear factor on the ring frequency stands in for a temperature ramp.

Random jitter is optional and seeded: white frequency noise of the ring, given as period jitter,
and white jitter on the reference edges. The tables below were made with 0.85 ps of ring period
jitter and 1 ps on the reference, figures sized by hand to give about 6 ps rms of phase error
in lock. The model bench now takes both from its jitter estimate at the corner (below).

`model.loop.phase_step(params, step_ui, cycles)` starts in lock, moves every reference edge
from the step on by step_ui early, and returns the run from the step edge, with the phase error
at each reference edge.

### Ring

Until the block testbenches supply fits, the ring is f = f0 * (I_ring / I0)^alpha with
I_ring = I_base + code * 68 nA + I_fine, I_base = 115 uA, I_fine = 50 uA + (vp - vmid) / R_g
clipped to 0 to 100 uA, and R_g = 3.2 kohm. I0 is I_ring at the lock code with vp at vmid, where
the ring runs at N * f_ref. The model reads the ring as three tables (DAC current against code,
fine current against vp, frequency against tuning current), interpolated linearly with the last
one in log-log, so measured points drop in without changing the loop.

The loop indexes the DAC table by the 13-bit word. A word's current is its code's current plus
the fine bits' share of the local LSB, the step to the next code (the step below at code 1023).
The fine segment's own weights are not measured by any bench, so this is an assumption.

## Bandwidth and peaking

The reference is phase modulated by a sine of 0.02 UI and of 0.005 UI, at 30 frequencies from
0.2 to 12 MHz. Each point runs 800 cycles to settle and 12,800 cycles of lock-in over a whole
number of modulation periods. The -3 dB point is the first crossing above the peak, and the
worse of the two amplitudes is reported (for bandwidth, the one closer to an edge of the
specification's 1.5 to 2.5 MHz window; for peaking, the higher).

The table is from `python3 model/choose_k.py` (alpha 0.9, K = 0.21, tracking Ki = 1/64 LSB,
jitter estimate on, seed 1). Rp = 7.467 kohm and Cr = 3.045 pF.

| Case | K | f_c (MHz) | 0.02 UI (MHz, dB) | 0.005 UI (MHz, dB) | worse (MHz, dB) |
|---|---|---|---|---|---|
| K -15% | 0.178 | 1.136 | 1.532, 1.72 | 1.797, 2.45 | 1.532, 2.45 |
| nominal | 0.210 | 1.337 | 1.839, 1.46 | 2.109, 2.10 | 1.839, 2.10 |
| K +15% | 0.241 | 1.537 | 2.143, 1.31 | 2.351, 1.80 | 2.351, 1.80 |
| ripple pole 6 MHz | 0.210 | 1.337 | 1.891, 1.47 | 2.176, 2.08 | 2.176, 2.08 |
| ripple pole 8 MHz | 0.210 | 1.337 | 1.801, 1.46 | 2.062, 2.06 | 1.801, 2.06 |
| code 10% | 0.210 | 1.337 | 1.871, 1.64 | 2.156, 2.36 | 2.156, 2.36 |
| code 90% | 0.210 | 1.337 | 1.816, 1.40 | 2.054, 1.81 | 1.816, 1.81 |
| code 10%, I_cp fixed at 20 uA | 0.244 | 1.554 | 2.177, 1.43 | 2.385, 2.00 | 2.385, 2.00 |
| code 90%, I_cp fixed at 20 uA | 0.184 | 1.174 | 1.571, 1.61 | 1.842, 2.14 | 1.571, 2.14 |

The bandwidth stays inside the window in every case, but the peaking at 0.005 UI exceeds the
specification's 2 dB at nominal and at K -15%, and reaches 2.61 dB at alpha 1.0 (run
`--alpha 1.0`). With the pump tracking the ring, codes at 10% and 90% move the bandwidth at
either amplitude by at most 3%, against 13 to 18% with a fixed pump current.

Halving the tracking Ki to 1/128 LSB brings the worse peaking down by 0.6 to 0.7 dB
(`--ki-track 0.0078125` at K = 0.21) but takes the K -15% case to 1.46 MHz, and raising K to
0.23 recentres the bandwidth. Run `python3 model/choose_k.py --k 0.23 --ki-track 0.0078125`
(alpha 0.9) gives:

| Case | 0.02 UI (MHz, dB) | 0.005 UI (MHz, dB) | worse (MHz, dB) |
|---|---|---|---|
| K -15% | 1.620, 1.12 | 1.753, 1.65 | 1.620, 1.65 |
| nominal | 1.964, 0.94 | 2.128, 1.34 | 2.128, 1.34 |
| K +15% | 2.300, 0.82 | 2.362, 1.14 | 2.362, 1.14 |
| ripple pole 6 MHz | 2.018, 0.96 | 2.213, 1.38 | 2.213, 1.38 |
| ripple pole 8 MHz | 1.928, 0.95 | 2.124, 1.36 | 2.124, 1.36 |
| code 10% | 1.976, 1.03 | 2.189, 1.38 | 2.189, 1.38 |
| code 90% | 1.959, 0.88 | 2.180, 1.30 | 2.180, 1.30 |

The same settings at alpha 0.8 and 1.0 keep every tracking case within 1.60 to 2.41 MHz and
1.69 dB. The tracking Ki of 1/128 still slews about 15 times faster than the 6% ramp below needs.

![Phase transfer, event model](plots/model_bandwidth.png)

The plot is from the default run (K = 0.21, Ki = 1/64). Without jitter the response at 0.005 UI
is irregular from point to point, because the bang-bang limit cycle locks to modulation
frequencies that are simple fractions of the reference, so the figures are taken with the
jitter estimate on.

## Recommended Rp

We recommend K = 0.23 with a tracking Ki of 1/128 LSB (R_g = 3.2 kohm, I_cp / I_ring = 0.1,
Cr for a 7 MHz ripple pole). K = 0.21 is listed for comparison.

| alpha | Rp at K = 0.23 | Cr | Rp at K = 0.21 | Cr |
|---|---|---|---|---|
| 0.8 | 9.200 kohm | 2.471 pF | 8.400 kohm | 2.707 pF |
| 0.9 | 8.178 kohm | 2.780 pF | 7.467 kohm | 3.045 pF |
| 1.0 | 7.360 kohm | 3.089 pF | 6.720 kohm | 3.383 pF |

Rp is fixed in the layout while alpha moves with corner and band. The K +-15% rows are the
allowance for that spread together with the resistor ratio.

## Modulator tones

The model bench (`signoff sim signoff/rentrack.toml model --corner tt`, model fitted to
schematic blocks at tt, 27 C) runs the loop locked at 640 MHz on band 9 at 64 lock levels,
code 522 + k/64 + 1/512 of an LSB for k = 0 to 63. A constant factor on the ring puts the lock
at each level. Each run has 6000 cycles of the lock sequence and 2000 more in lock, then 8192
cycles whose divider phase error is taken through a Hann window. The largest tone that is not
DC is summed over its main lobe and read as 20 log10(phi / 2) dBc for a peak of phi radians at
the output. Jitter is off, so every tone stands clear of a noise floor.

| DAC word | Largest tone (dBc) | at (MHz) | Lock level | Median over levels (dBc) | Largest p-p phase error (UI) |
|---|---|---|---|---|---|
| 13 bits, 1/8 LSB dither | -53.0 | 2.188 | 522.0645 | -55.1 | 0.0020 |
| 10 bits (first cut) | -46.7 | 5.000 | 522.5020 | -51.8 | 0.0081 |

The finer dither takes the worst tone down by 6.3 dB and the largest phase swing by four
times. Note that with the 13-bit word a tracking step (Ki = 1/64 LSB) is an eighth of the
dither step, where it was a sixty-fourth before. The same run
moved the other model rows: ramp phase error 0.0063 and 0.0087 UI at 520 and 720 MHz (0.0094
and 0.0130 UI before the change, in the same bench at tt), bandwidth 2.227 MHz and peaking
1.64 dB (2.221 MHz and 1.69 dB before).

## Run time

Numba compiles the event loop on first use in about 7 s. After that, on this machine:

| Run | Cycles | Time |
|---|---|---|
| 1.5 us phase step | 60 | 0.9 to 1.5 ms |
| 10 ms ramp at 40 MHz, ring drifting -6% | 400,000 | 1.6 to 2.8 s |
| one bandwidth table (9 cases, two amplitudes, two workers) | 0.8 million a case | 40 to 50 s |

The ramp (alpha 0.9, K = 0.21, Ki = 1/64, no jitter) ended with no slip and a peak phase error
of 0.0056 UI, with the code moving from 512 to 721.

## Jitter estimate

The model bench estimates the integrated jitter at 640 MHz from 10 kHz to 20 MHz at its corner.
ngspice has no periodic noise analysis and its devices are silent in transient, so every share
comes from simulated sensitivities and device noise and is an estimate.

| Source | How its spectrum is made | Through |
|---|---|---|
| Ring stages | impulse sensitivity of stage 1's outp, ns and ps from 72 kicks of 1 to 2 fC in one transient at the lock band and code (200 steps a cycle), and `.noise` of one stage held at 24 bias points over the cycle; each device's white part enters as the cycle mean of h^2 S, its flicker as the square of the cycle mean of h sqrt(S), times five stages (`benches/isf.py`) | 1 / (1 + L) |
| Ring bias lines | `.noise` of the ring's own bias devices through each line's measured d ln f / dV (the lines bench) | 1 / (1 + L) |
| Tuning current, pump and Rp | the same `.noise` deck, whose circuit is the tuning bench's | 1 / (1 + L) |
| Reference buffer and PFD | `.noise` of each switching stage from the reference source and the swallow counter's output cell to the pump's switch gates, integrated on its node over its transition, as white edge jitter (`benches/edges.py`) | L / (1 + L) |
| Bang-bang detector and modulator | the noiseless model's locked phase error over 8192 cycles, its spectrum summed over the band | none, already at the output |

L is the loop gain of the sampled form with the integral corner at an eighth of the crossover
and the line filters' pole. The shares add in power. The same estimate sets the dither of the
phase-modulation sweeps: the ring's period jitter is white frequency noise at the level of the
ring's whole estimate at 1 MHz, and the reference's is the two detector paths' edge jitter.

The bandwidth and peaking rows take the worst of 640 MHz at the corner's temperature and both
ends of every ramp (N = 13 and 18, -40 and 125 C, on the band that the search picks at the
ramp's start, at the code the ramp reaches there), each with the pump, the replica's share and
R_g measured at that temperature. The `gain_spread` row holds K at those points within 15% of
its design value.

## Integral loop behind the line filters

In lock the ring's bias lines are filtered. A DAC change reaches the ring at once only by the
share line_fast, and the rest arrives through the filters' pole, so the path has a zero at
line_pole / line_fast. The fine path's fast share moves the proportional loop's gain between the
filters' pole and about twice that frequency. `model/integral.py` closes the integral path's own
loop around the proportional one:

    L_i = K_bb * Ki z^-1.5 / (1 - z^-1) * (d ln f / d code) * H_line * 2pi f_ref / (s (1 + L_p))

K_bb is the sign detector's gain for Gaussian phase error, sqrt(2/pi) / sigma with sigma in
radians of the reference. H_line is the filters' share and L_p the sampled proportional loop with
the filters' weights. L_i is the integral term of `model/linear.py` divided by 1 + L_p, and the
tests hold the two within 0.2% from 300 Hz to 10 kHz. The least margin is the least of
180 degrees plus the phase of L_i below a tenth of the proportional crossover. It sits between
the lag's pole and zero whatever the gain, so it is the margin left if the dither moves the
crossover there.

The event check drifts the ring's frequency sinusoidally by 15 ppm and reads the code's response by
lock-in over whole periods, after 40,000 cycles to settle and at least 480,000 cycles of lock-in.
The code is compared with the code whose share through the filters would cancel the drift, so the
ratio is the closed integral loop L_i / (1 + L_i).

`python3 model/integral.py` gives these figures at alpha 0.75, K = 0.24, a 122 Hz pole,
line_fast 0.027, fine_fast 1.02, 0.9 ps rms of ring period jitter and 0.3 ps on the detector
edges (seed 1), at the logic's tracking Ki of 1/16 LSB and, for comparison, at 1/64
(`--ki-shift 6`), the tracking Ki until 24 December 2026.

| Figure | Ki 1/16 | Ki 1/64 |
|---|---|---|
| Phase error at the detector, event run of 200,000 cycles | 5.26 ps rms | 5.23 ps rms |
| Phase error at the detector, linear loop | 5.73 ps rms | 5.73 ps rms |
| Bang-bang gain at the event run's phase error | 604 per radian | 607 per radian |
| Crossover and margin | 41.7 kHz, 82.6 degrees | 11.2 kHz, 68.8 degrees |
| Crossover and margin at a quarter of the gain | 11.2 kHz, 68.8 degrees | 3.95 kHz, 44.4 degrees |
| Least margin | 25.7 degrees at 1.03 kHz | 25.7 degrees at 1.03 kHz |
| Closed-loop peaking, linear | 0.61 dB at 8.3 kHz | 1.73 dB at 5.2 kHz |
| Closed-loop peaking, event sweep of nine points from 50 Hz to 20 kHz | 0.86 dB at 9.46 kHz | 1.52 dB at 4.47 kHz |

At Ki 1/16 the sweep runs 5.4 million cycles in 34 s of CPU, and its points lie within 0.4 dB
of the linear model. The least margin sits between the lag's pole and zero whatever the gain,
so it is the margin left only if the dither moved the crossover down there.

The two phase errors differ because the event model adds each cycle's ring noise at the reference
edge, where the pump acts on it within the same cycle. The gap grows with K, from 2% at
K = 0.06 to 13% at K = 0.4, and with detector jitter alone the two agree within 1%. The margins take the
event run's figure.

## Lock sequence

The kernel runs the logic's lock detector and line control as the RTL has them, and
`tb_rentrack_lock_model` holds the two alike on the same random windows. The detector counts
the divider's edges through the same two-bit synchroniser, sampled on the reference's falling
edge, and the bang-bang decisions over windows of 64 cycles. Lock is declared on two exact and
balanced windows and lost on a window that is not exact or on eight far windows in a row. The
flag sets Ki and opens the lines, outside lock each missing or extra edge moves the accumulator
by 32 codes, and on the edge that drops lock the accumulator takes the lines' digital copy.
`loop.State(locked=True)` starts a run in lock, as the bandwidth sweeps and drift sweeps do,
and `simulate(..., unlock=(first, cycles))` holds the flag low for a stretch. A run returns the
flag at every edge, the early count of every window and whether the lines stayed open through
it, the drops and the slips while locked.

The fine current crosses R_f with the lines shorted as with them open, so its move from vmid
reaches the ring through the fine path in both states, and shorted also through the whole
tuning gain. The ring's table holds the fine current at vmid with its drop across R_f. As the
lines open, the held current moves by the step that the model bench measures on the transistor
ring at the lock point (the shorts' charge left on the lines, pump parked), and the move drains
with the filters' pole like the rest of the held current.

A noiseless bang-bang loop behind the lines' pole limit-cycles where the real one is
linearised by its jitter, so the model bench's ramps run twice: noiseless for the phase-error
row, and with the ring's period jitter and the detectors' edge jitter from the estimate,
seed 1, for the lock-drop and locked-slip rows.

## What the model leaves out

- The ring, DAC and fine transconductor are the parametric tables above. Temperature is a
  frequency factor, not the five-temperature interpolation, and band search, standby and
  relock are not modelled yet.
- Pump pulses are ideal current steps with the 150 ps reset overlap. Up/down mismatch is a
  parameter (zero here), and there is no charge sharing, clock feedthrough or pump output
  resistance.
- The pump current follows the ring's tuning current instantly, and the fine transconductor
  has no pole.
- The bang-bang detector has an offset but no metastability or dead zone, and the divider has
  no delay or jitter of its own.
- Random jitter in the loop runs is white (no flicker), at the level of the jitter estimate.
- The DAC's fine bits weigh exact fractions of the local LSB, and no switch puts charge into
  the tuning node when the word changes.
