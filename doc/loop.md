# Closing the loop on transistors

The loop bench (`benches/loop.py`) closes rentrack's loop at one corner, at 640 MHz
(N = 16), with the integral path's RTL acting through `d_cosim` in Icarus. It finds its
own preset from the ring at the same corner, runs the loop, and prints the figures of the
lock, count, correction, spur, power and static phase error rows. Every run prints its
simulated time, wall time and number of steps.

## Why the run is split

We timed 50 ns slices of the whole transistor deck (every block on transistors, the logic in
Icarus) before writing the bench, and again after the solver change below. The ring's ten
outputs switch every 78 ps at 640 MHz, so the step stays short.

| Run | Solver | Steps a ns | Time a step | Wall time for 50 ns |
|---|---|---|---|---|
| whole deck at tt, first cut, open loop | trtol forced to 1 | about 100 | 49 to 113 ms | 333 to 625 s |
| whole deck at tt, `make slice` | xtrtol = 7, 31 ps largest step | 40 | 61 ms | 136 s |
| whole deck at ss, `make slice CORNER=ss` | xtrtol = 7, 31 ps largest step | 35 | 60 ms | 116 s |
| whole deck at tt, `make slice`, bypass off | xtrtol = 7, 31 ps largest step | 41 | 90 ms | 195 s |

The first row comes from the first cut's runs without the kit's start-up settings; the
others were run under them, with KLU and `option bypass=1` unless the row says otherwise, one
other simulation sharing the machine. Every deck now runs with bypass off, which left the
ring's filtered lines drifting unevaluated (the bypass failure note). A deck with any XSPICE `A` device (the bridges and `d_cosim`) has its trtol
forced to 1, and `set xtrtol=7` restores the usual error control. The 31 ps largest step
stays, because without it the ring's period drifts by about 1%.

With xtrtol a settling run of 2 us on transistors alone would still take about 80,000
steps, near an hour a corner at 60 ms a step, which is past the 30 minutes that the
specification allows a corner. The bench therefore makes the specification's two runs.

- **Settling run.** The ring, prescaler and swallow counter are replaced by a model fitted
  at the corner; every other block (bias, idac, fine_gm, pump, PFD, bang-bang detector, FVC,
  output buffer and the kit buffers) is the schematic, and the logic is the RTL. The model
  loads the real tuning node with copies of the ring's own diodes and pump replica, reads
  the diodes' conducted current from one more copy whose drain follows their voltage (the
  model sense failure note), and integrates `f(I_ring)`, a quadratic fitted to five
  transistor-ring points around the preset (real bias, idac and fine_gm feeding the ring).
  The fine current reaches the copied diodes through copies of the ring's R_f and the PMOS
  diode that biases it, and R_f's drop moves f by the fine tails' d ln f / dV, which the lines
  bench's sensitivity run measures at the preset.
  Divider edges come from the total phase and reach the loop through the swallow counter's
  output cell. The run starts with the divider 0.25 of a reference period behind the
  reference and lasts 2 us after the pump and the logic are released. The loop logic holds
  the product's lock detector, which cannot flag lock before two windows of 64 cycles
  (3.2 us), so Ki stays at its pull-in 1/16 LSB throughout. Its figures are `lock_error_ui`
  (largest error over the last 20 cycles) and `static_phase_error_ps` (mean over the same
  cycles), and it prints the lock flag and when the phase error last entered 0.05 UI.
  `make settling CORNER=ff` runs it alone. This deck keeps trtol at 1 and turns device bypass
  off; see "Settling run and solver" below.
- **Transistor run.** Every block is the schematic, and the deck uses xtrtol. The run starts
  open, with the detectors, pump and logic held off while the divider leaves its reset. At the
  divider's third edge after the reset ngspice stops the run (`stop when`), measures that edge
  and the count before it (`meas`), places the reference and the release on them (`alter` of
  the two sources) and resumes, so the closed part starts in lock on the deck's own open loop
  (see "Placing the reference inside the run" below): the reference is placed 0.02 of a period
  early for two cycles (the divider lags), 0.02 late for two cycles (the divider leads), then
  on time. The bench checks that
  the pump's mean `vp - vmid` and the accumulator move the right way in each window
  (`correction_sign_errors`), that every divider period holds exactly 16 ring periods
  (`count_errors`), and takes the reference spur of `clk_out` and the supply power over the
  five cycles after the offsets. The closed run is about 300 ns, 10,000 to 17,000 steps.

## Placing the reference inside the run

Until 22 December 2026 a separate 38 ns run of the whole deck found where the divider's second
edge landed after its reset, and the closed run placed its reference from it. That run paid the
whole deck's operating point a second time, and in the fresh-clone sign-off runs it took 267 to
813 s of a loop corner's wall time before the closed run could start. The closed run's own first
nanoseconds are the same open loop, since the detectors, pump and logic are held off until the
release, so the closed run now places its reference itself: ngspice stops at the divider's edge,
measures it, alters the reference's and the release's piecewise-linear sources and resumes. The
bench reads the placed values back from the run's output and checks them against the run's own
record (within 1 ps and 1e-5).

The old run measured the ring as the median of its last 16 periods before 38 ns. In the whole
deck the ring starts 19% slow from its stopped operating point and is still 0.3% slow 20 ns
after its start: at tt its periods ran 1852, 1679, 1603, 1583 and 1580 ps and reached about
1560 ps only after 25 ns. The divider's count from its first to its second edge after the
reset spans that settling (25.018 ns at tt, against 24.96 ns later), so the reference is now
placed on the third edge, 61 ns after the start, with the ring's frequency taken over its last
16 periods before that edge. The open part grows from 36 to 61 ns, and the separate run and
its second operating point are gone.

Two runs at tt checked the placement before the sign-off (the bench's `transistor_runs` under
the kit's start-up settings, band 9, code 513). With the reference on the third edge and the
count between the second and third divider edges, the run kept every count and sign, read
5.006 mW against 5.01 mW in the sign-off run with the old placement, and read the spur at
-46.1 dBc against -58.5 dBc. After the kicks the ring ran 0.03% slower than it had run open
(1560.6 against 1560.1 ps), so over the five steady cycles the divider lagged by 116 to 155 ps
and the accumulator was still climbing (513.0 to 513.25 LSB); the spur is read over those
cycles, where it follows the trajectory (`spur_locked_stretch`). A run cut after one closed
cycle checked the ring's 16 periods as the run measures them: 641.001 MHz and the third edge
at 61.112 ns, equal to the bench's own reading of the record.

In the fresh-clone sign-off run of 22 December 2026 with the placement in the run (98.2
minutes, below), every count and sign held at tt, ss and ff, the settling run's figures were
unchanged, and the transistor run read:

| Figure | tt | ss | ff |
|---|---|---|---|
| ring before the release, MHz | 641.001 | 640.402 | 641.073 |
| divider's third edge, ns | 61.112 | 61.749 | 60.582 |
| mean vp - vmid, divider lagging / leading, mV | +10.76 / -9.50 | +10.29 / -8.37 | +7.29 / -11.61 |
| reference spur, dBc (before: separate open-loop run) | -48.5 (-58.5) | -55.8 (-71.6) | -46.4 (-59.6) |
| power, mW (tt row) | 5.010 (5.007) | 4.306 | 5.902 |
| run, simulated ns / steps / wall s | 325 / 12,715 / 2206 | 327 / 11,105 / 1947 | 325 / 18,653 / 3043 |

## Settling run and solver

The lock figure is the largest error over the last 20 cycles of the settling run. At the
pull-in Ki of 1/16 LSB those cycles sample a slow wander of the integral path: the
accumulator ramps by about 1.5 LSB peak to peak over roughly a microsecond, and the phase
error follows it by 20 to 130 ps. The lock detector leaves the first window of 64 cycles
after the release unjudged and needs two good windows after it before it flags lock, so no
run of this bench reaches the flag.

Until the redesigned ring the run was 1.4 us long with Ki fixed at 1/16. At ff the
proportional path pulls the 0.25 period in while the bang-bang detector reports the same sign
for about 20 cycles, so the accumulator winds up by 1.4 LSB and carries the phase 0.09 UI past
zero, and the last 20 cycles still held the return (0.077 UI in the sign-off run). A 2 us run
of the same deck read 0.029 UI with Rp of twelve units, but 0.051 UI with fifteen, where the
pull-in was clean and the wander at 1/16 itself reached the row (`make settling CORNER=ff`).
The figure a user sees is the one after lock is flagged. Runs of 5.8 us with the lock
detector, in which Ki dropped to 1/64, settled 22 to 66 ps off zero and read 0.050 to 0.089
UI (the bang-bang offset failure note). That offset came from the model's sensing and its
divider cell (the model sense failure note); with both mended a 5.8 us run at tt settled 8.7
ps from zero, yet still read 0.050 UI, because the phase swings by about 0.05 UI within a few
cycles while the DAC code stays put. That swing came from device bypass (the bypass failure
note, and "Tracing the phase swing" below); with bypass off the 2 us run reads 0.019 UI at tt
and 0.025 UI at ss, and a 5.8 us run at tt flagged lock 3.2 us after the release and read
0.017 UI and 9.3 ps over its last 20 cycles with Ki at 1/64 (the loop bench with its run
lengthened, under `signoff sim`). The row's run stays at 2 us on the pull-in Ki.

The wander is sensitive to the time step. We ran the same settling deck at tt (band 13,
code 567, schematic blocks with the fitted ring and divider, under the kit's start-up
settings) four ways:

| Solver | Time points written | lock_error_ui | static_phase_error_ps |
|---|---|---|---|
| trtol forced to 1, 400 ps largest step, bypass on (the bench then) | 10,714 | 0.019 | -0.2 |
| trtol forced to 1, 100 ps largest step, bypass off | 20,181 | 0.022 | -20.0 |
| xtrtol = 7, 400 ps largest step, bypass on | 6,429 | 0.033 | 19.5 |
| xtrtol = 7, 100 ps largest step, bypass on | 15,964 | 0.050 | -40.7 |

The four trajectories agree until about 0.45 us after the release and then take different
phases of the same wander. Three of the four had device bypass on, which itself made a swing
of about 0.05 UI (the bypass failure note), so their spread says more about the solver than
about the loop. The bench keeps the settling deck on trtol 1 with the 400 ps step and now turns
bypass off; xtrtol is used only on the whole transistor decks, where it was checked.

## Transistor run and solver

We checked xtrtol on the closed transistor run at tt by running its deck again with trtol
left at 1 (same open-loop start, band 13, code 567, under the kit's start-up settings). It
wrote 30,491 time points in 1978 s, against 10,631 in 773 s with xtrtol.

| Figure | xtrtol = 7 (the bench) | trtol 1 |
|---|---|---|
| divider periods of the wrong count | 0 | 0 |
| mean vp - vmid, divider lagging / leading | +2.34 / -2.87 mV | +1.18 / -4.85 mV |
| accumulator, divider lagging / leading | +1/16 / -1/16 LSB | +1/16 / -1/16 LSB |
| ring period after 200 ns | 1564.95 ps | 1564.34 ps |
| power | 4.24 mW | 4.33 mW |
| reference spur | -37.9 dBc | -51.6 dBc |

Counts and signs agree. The ring runs 0.04% faster with trtol 1, and since the reference was
placed from the xtrtol open-loop run, that run starts about 10 ps a cycle off lock, which
explains the lopsided pump voltages. The spur is read over the five cycles after the phase
kicks, where the loop's answer to them is still in the record, so it depends on the
trajectory. Reading it on a locked stretch is on the pending list (`spur_locked_stretch`),
and until then the bench prints the xtrtol figure, the worse of the two.

## Preset

`choose_preset` takes the band whose code for 640 MHz at the corner's temperature lies nearest
mid-scale, and `fit_ring` refines the code from five points around it. It asks the ring
bench's `frequencies` for two bands at mid-scale at a time until it has the pair whose
mid-scale frequencies bracket 640 MHz, then for that pair at codes 0 and 1023: since the ring
rises with band at every code, any other band needs a code further from mid-scale. That is
at most ten ring points instead of 32 (the bench's tests hold it to the whole scan's choice),
and it measures every band where the pair does not reach. With it the preset and fit took 5 to 6 minutes at ss and ff in `signoff sim`
runs with four other simulations on the machine, and chose the same bands and codes as the
whole scan. With the redesigned ring the
sign-off run chose band 9, code 530 at tt, band 11, code 706 at ss and band 5, code 460 at ff.

## Loop gain

The first ring's alpha of 0.79 at tt set Rp at twelve 800 ohm units (9.6 kohm) for K near
0.22, with Cr of 2.37 pF for a 7 MHz ripple pole. The loop now runs with Rp of twenty-one
1.6 kohm segments (33.6 kohm at tt and 27 C) over R_g of about 10 kohm, both poly, so their
ratio holds over temperature. The model bench measures K = alpha (Rp/R_g)(I_cp/I_ring) at
640 MHz and at both ends of every ramp, each with the pump, the replica's share and R_g taken
at that temperature (`signoff sim` of the model bench, schematic, 24 December 2026):

| Corner | K over the lock points | Worst bandwidth | Most peaking |
|---|---|---|---|
| tt | 0.239 to 0.255 | 2.344 MHz (N = 13, 125 C) | 0.43 dB |
| ss | 0.207 to 0.230 | 2.285 MHz (N = 13, 125 C) | 0.44 dB |
| ff | 0.253 to 0.272 | 2.177 MHz (N = 13, 125 C) | 0.40 dB |

alpha and the replica's share move with the process, so K spreads from 0.207 at ss to 0.272
at ff. The design value was moved from 0.23 to 0.24, midway between them, which leaves every
corner within 13.9% of it (13.5% at ff). With R_g taken at the corner's temperature alone, as the bench did
at first, K at 125 C read 3 to 5% high, since the pump's Rp there was measured and R_g was not.

## Results

The sign-off run in a fresh clone (`.ci/run`, 81 minutes, after the settling deck turned
device bypass off) gave these figures. The settling run's are from the fitted ring and
divider with every other block schematic; the transistor run's are from every block
schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_error_ui, settling run | 0.019 | 0.025 | 0.010 |
| static_phase_error_ps, settling run | 9.8 | 12.6 | 11.3 |
| count_errors, transistor run | 0 | 0 | 0 |
| correction_sign_errors, transistor run | 0 | 0 | 0 |
| ref_spur_dbc, transistor run | -52.4 | -52.4 | -47.3 |
| power_mw, transistor run | 5.24 | 4.48 | 6.23 |

The settling run's figures are those that `signoff sim` of the settling run alone gave at each
corner before, to every printed digit. With the first ring the same run gave 0.019, 0.049 and
0.031 UI, and with the redesigned ring and bypass on 0.062, 0.059 and 0.042 UI.

## Start-up seen in the loop

The first settling runs enabled the bias at 1 ns, with the pump parked. `vmid` rose to
1.41 V and stayed between 1.23 and 1.26 V for the 290 ns simulated, where the bias alone
settles at 0.907 V. The bias's core, divider and vmid buffer now stay on in standby, and the
bias bench's wake with the pump and fine transconductor attached keeps vmid within 5 mV
(the bias's failure note). The bench still starts from the operating point with every block
enabled, which is the preset the specification allows.

## Operating point of the whole transistor deck at ff

The sign-off run in a fresh clone after the plate follower printed the open-loop ring at
730.69 MHz at ff where the preset gives 640 MHz. In that deck's operating point every kit cell
sat near half supply (the enable's buffer at 0.90 V with its input at 1.89 V): with bypass on,
dynamic gmin stepping failed, and true gmin stepping ended on that state. The ring then spent
the 38 ns open-loop run recovering, and the closed run started far from lock, so the pump's
mean voltage had the wrong sign in both windows and the spur read -19.8 dBc (a run of the
loop bench at ff under `signoff sim`). The same deck with bypass off, or with 2000 Newton
iterations, found the right operating point. The whole transistor decks now allow 2000
iterations, and the bench stops with an error when the open-loop ring is more than 2% from
the preset's frequency (read now from the transistor run's own open part, after the run).

## Tracing the phase swing

The settling run's phase error swings by about 0.05 UI within three or four cycles, at the
pull-in Ki and after lock is flagged alike. We ran the tt settling deck for 1.6 us with 0 V
sources between the tuning node and each block that feeds it (fitted ring and divider,
every other block schematic, under the kit's start-up settings; diagnostic runs outside the
bench). Over each reference cycle after 0.6 us:

- the bias's base current (about 74.7 uA) moved by 0.34 uA peak to peak from cycle to
  cycle, and the PMOS gate line it shares with the vmid buffer and the other outputs by
  0.6 mV; at the ring's 2.3 MHz/uA that is enough to move the phase by 0.01 UI a cycle;
- the DAC's mean current differed by 0.17 uA between cycles at codes 524 and 525, against a
  63 nA LSB, because each code change added about 3 fC with the DAC's switches of then
  (the idac switch charge failure note);
- the fine transconductor's current followed vp - vmid as designed.

A 5 pF capacitor on that gate line (an ideal part, for the experiment only) cut the base
current's movement to 0.20 uA and the line's to 0.4 mV, but the phase error's rms over the
same stretch rose from 0.020 to 0.026 UI, so the gate line alone does not set the swing.
A third run fed the pump and the fine transconductor from an ideal vmid at the bias's own
level and left the bias's vmid buffer unloaded: the phase error's rms stayed at 0.020 UI and
the base current still moved by 0.31 uA, so vmid's loading is not the path either. What
remains is the tuning node itself: the base current's source (64/2 um, no cascode) has its
drain on that node, which moves with every change of the fine and DAC currents, and a
wide device couples that movement into the shared gate line. That would feed part of the
proportional correction back through the bias, with the gate line's delay, which the model
does not have. A cascode on the base current's source was the next thing to try.

Before trying it we wrote the bias's internal nodes. Every node of its core moved by 0.5 to
0.8 mV from cycle to cycle with no trend, including the beta multiplier's PMOS gate, which no
load reaches, and vmid moved by 1.0 mV. An ideal reference for the fine transconductor left the
phase error's rms at 0.023 UI; an ideal base current cut it to 0.016 UI. The deck had device
bypass on, which skips a device whose terminal voltages moved less than the tolerances. With
bypass off and nothing else changed, the core's nodes held to within 1 nV, vmid to 5.5 uV, the
base current to 45 pA, and the phase error's rms fell from 0.021 to 0.007 UI over the same
stretch, in about the same wall time. The swing was the simulator's, not the circuit's; the
settling deck now turns bypass off (the bypass failure note). What remains is the DAC's
modulator and the integral path's slow wander: with the relative tolerance at 1e-4 as well the
phase error's rms was 0.0065 UI, the per-cycle phase step followed the summed tuning currents
with a correlation of 0.998, and the DAC carried 98% of their variance.

## Sign-off run time

A fresh-clone `.ci/run` on 8 cores with nothing else running took 86.5 minutes, 85 of them in
`signoff run -j 8`. signoff starts the (bench, corner, sample) runs in the order of the rows,
the locked rows first, and counts a command bench as one core, but each of our benches starts
two ngspice workers, so about 16 simulations shared the 8 cores for most of the run. The ring
bench took 34 to 42 minutes a corner there, each FVC run about 11 minutes, and the loop bench
started 38 minutes in. Its ff run ended last, 48 minutes later.

### Bench times at tt

This machine's speed drifted by up to a factor of two while we worked: the same unchanged FVC
deck took 253 s in one `signoff sim` and 107 s two hours later. We therefore ran each bench
before and after the changes below side by side, one worker each, so that both saw the same
machine (`signoff sim` at tt, schematic, each bench's two workers made one for these runs,
with 3 to 18 simulations of other work running).

| Bench | Before | After | Change |
|---|---|---|---|
| ring | 630 s | 553 s | KLU, points shared between the workers by their steps |
| ring at ss | 626 s | 545 s | as at tt |
| ring at ff | 790 s | 704 s | as at tt |
| model | 496 s | 496 s | KLU |
| bias | 419 s | 330 s | KLU |
| fvc (+-1.5%) | 257 s | 168 s | KLU, trtol 1 with a 1 ns largest step |
| divider | 256 s | 217 s | KLU |

The small benches that no row uses were run one after the other with their two workers: cp
82 s before and 72 s after, idac 70 and 56 s before and 76 and 55 s after in two pairs, pd 93
and 105 s before and 97 and 92 s after, and outbuf 2 s either way. On these small circuits KLU
makes no difference that the runs can show. The tuning, logic and flow benches are unchanged
(23, 39 and 291 s with two workers).

### Changes and agreement

Every transient and operating-point deck of these benches now sets `option klu`. The tuning
bench's `.noise` deck keeps the default solver, which KLU would spoil. KLU gains less here than
on the whole loop: in the ring bench's grid at tt the devices' evaluation took 75% of the time
and the matrix factor and solve 12%, which KLU cut to 10% (`rusage` in the bench's decks).

The ring bench printed every figure as before at tt, ss and ff, except the restart difference
at ff, 0.0023183 against 0.00232166%. The model bench printed every figure as before, the
pump's AC point included, and so did outbuf, pd and idac. The bias bench kept its wake times
and currents, and its retained frequency moved from 587.41 to 587.39 MHz, which moved the first
cycle's error from 15.525 to 15.522%. The divider kept every count, and its fastest ring moved
from 1690.61 to 1690.58 MHz and the swept inputs with it. The charge pump's printed currents
moved by 0.01 uA in three entries of its table and nowhere else. These moves are within each
figure's numerical scatter. The runs took the same time points (the divider's 8 fewer of
90,330), and only the linear solves differ in their last digits.

The FVC kept its signs at tt, ss and ff and in the eight mismatch samples. Its held voltages
had depended on the time step by more than a millivolt, so it now steps at trtol 1 with a 1 ns
ceiling, which brings them within 0.3 mV of a 0.02 ns reference in 58% of the steps (the FVC
time step failure note). The margin reads 11.50 mV against 10.41 mV before at tt, 9.97 against
9.57 mV at ss and 13.63 against 13.32 mV at ff, and 10.36 to 12.54 mV over the samples against
9.58 to 12.74 mV. The ring bench now shares its grid, its middle band on the tuning blocks and
its restart between the two workers by their steps, so that neither waits at the end of a set.

Three more changes were tried and not kept, each in one ring or FVC run at tt. Without the
ring's 20 ps step ceiling (50 steps a cycle at 1.375 times the frequency guess, and no ceiling)
the low bands moved by up to 0.17%. 1000 Newton iterations before gmin stepping made the
ring's operating points slower, not faster. Device bypass in the FVC deck saved 7% and moved
the +1.5% difference by 0.16 mV.

### Whole sign-off

We summed the side-by-side times over the sign-off's 29 runs, with the FVC's ss and ff runs
from single runs (229 and 344 s) and the logic, flow and tuning benches unchanged. The loop
bench was not run whole. A 50 ns slice of its whole transistor deck at tt (`make slice`) took
45 ms a step beside an FVC run, 52 ms in the units of the table. With that we take the closed
transistor run as the sign-off run's 17,505 steps at ff and 10,000 to 11,000 at tt and ss, the
open-loop run as 1,560 steps, the two operating points of the whole deck as 60 s each, and the
settling run as 0.84 of the ff closed run, their ratio in the sign-off run. The preset and fit
are about 19 ring points and 17 operating points, 180 s of CPU time on two workers, and speed
up as the ring bench's decks do.

| Bench | Runs | Before (CPU min) | After (CPU min) |
|---|---|---|---|
| loop | 3 corners | 90 | 89 |
| fvc | 3 corners and 8 samples | 48 | 31 |
| ring | 3 corners | 34 | 30 |
| model | 3 corners | 25 | 25 |
| bias | 3 corners | 21 | 16 |
| divider | 3 corners | 13 | 11 |
| flow, logic, tuning | 1 each | 7 | 7 |
| total | 29 | 237 | 208 |

We packed these runs in the order signoff starts them, at most 8 at once, with the processes
running sharing a fixed throughput. A throughput of 2.9 of these side-by-side workers
reproduces the 85 minutes, a ring corner of 29 minutes, an FVC run of 12 and the loop's start
at 35 minutes, so the 16 simulations on 8 cores ran far below 8 workers' worth. At that
throughput the changed benches take about 76 minutes (73 to 78 for a throughput of 3.0 to 2.8).
The loop's ff run is the long pole before and after. It starts at 35 and then 25 minutes and
takes about 50 minutes beside the other runs. Starting the loop's runs first would save about
2 minutes, so the order in `signoff/rentrack.toml` matters little and was left as it is.

The 60 minutes are not met by solver settings alone. The ring and model benches spend three
quarters of their time evaluating devices, at 4.4 Newton iterations a time point, and their
steps and windows are what the band tables' 0.1 MHz needs. The loop bench's own runs are now
43% of the CPU time and set the end of the run. The sign-off run's ring and FVC took 5 to 8
times as long as with two workers here, while its closed transistor run took 84 ms a step
against the slice's 45 ms. Two simulations on each core do not explain the first, so a run
with fewer simulations at once (`-j 4`) may gain more than any bench change, and should be
timed.

### Fresh-clone runs with the quiet tuning current

The project's CI record of the sign-off with the changes above took 43.7 minutes for the whole
`.ci/run` (2619 s, 8 processors). Two fresh-clone runs of `.ci/run` on this machine on
22 December 2026, with the quiet tuning current and its longer bias wait, took 72.9 and
92.9 minutes (4371 and 5571 s) with nothing else running, and printed the same figures in every
row. Each bench's wall time in them, from the start of its run to its last line (the FVC's
from its folder's times):

| Bench | tt | ss | ff | Other runs |
|---|---|---|---|---|
| ring | 1635, 2310 s | 1433, 2068 s | 1827, 2530 s | |
| divider | 623, 1032 s | 617, 1009 s | 665, 1155 s | |
| fvc | 313, 511 s | 303, 476 s | 356, 560 s | 8 samples at tt, 326 to 374 s and 473 to 503 s each |
| model | 1334, 1677 s | 1187, 1578 s | 1514, 1904 s | |
| loop | 2226, 2546 s | 1947, 2300 s | 2874, 3385 s | |
| bias | 1368, 1584 s | 1094, 1137 s | 1282, 1402 s | |
| tuning | 59, 70 s | 56, 63 s | 76, 83 s | |
| logic | 81, 106 s | | | |
| flow | 1050, 1231 s | | | |

The loop bench's runs began 23 and 33 minutes in, once the ring, divider, FVC and model runs
had been started in the locked rows' order, and its ff run ended last both times: in the second
run its closed transistor run took 1789 s for 17,331 steps (93 ms a step), against the 60 ms a
step of the slice alone.

These runs are not limited by the order alone. Eight copies of one deck at once (the bias
bench's cold-start deck at ss, cut to 100 us) took 38 to 43 s each, four copies 21 to 25 s and
one alone 15.2 s, so the eight processors here gave 2.9 times the throughput of one, while
`/proc/stat` over two minutes of the second run showed all eight busy and almost no time
stolen. At that throughput 60 minutes give about 175 minutes of one processor, against the 208
that the benches' work sums to (Whole sign-off, above), so the run is unlikely to end within
60 minutes here however it is packed; the machine's own speed also moved by a quarter between the two
runs. The CI record of that commit then took 95.1 minutes (5704 s), so the 60 minutes were not
met there either.

### Less work in the sign-off

Where the work went, from the second run above: each run folder's time from its deck to its
last output, summed over a bench's folders and corners, in thousands of process-seconds while
seven to fifteen other processes ran: ring 13.5, loop 12.7, model 9.7, bias 6.4, divider 6.2,
FVC 5.4 and tuning 0.4, with the flow's 1.2 from its own log. A ring point alone took 12.5 s, 11.3 s of it in the transient, and three quarters of
that in evaluating the devices at 4.4 Newton iterations a time point.

Kept:

- The transistor run places its reference itself (above), which removes the open-loop run:
  267, 580 and 813 s of the loop's wall time at ss, tt and ff before its closed run could
  start, and a second operating point of the whole deck.
- The ring bench's module finds each tuning operating point once a process. The loop bench's
  preset search and ring fit had asked for the same points up to five times, each a new deck
  with the bias, DAC and fine transconductor (70 to 110 s a time in the sign-off run).
- The bias bench's wake run ends 420 ns after the start, 100 ns past the wake rows' 300 ns after
  the enable; the slow wake run over 400 us judges the tuning current from there on, as it did
  from 600 ns before. Run at ss alone, every figure printed as in the sign-off run, in 512 s.

The fresh-clone run of `.ci/run` with these changes took 98.2 minutes (5893 s) against 92.9
for the last before them, and printed every figure as before except the transistor run's spur
and power (above). It was a slower run of the machine: the ring and model benches, whose work
did not change, summed 13.9 and 10.6 thousand process-seconds against 13.5 and 9.7. The loop
bench's runs began 41 to 46 minutes in, after the ring, divider, FVC and model runs had been
started in the locked rows' order, and its transistor run at ff, 3043 s beside up to fourteen
other processes, ran alone for the last 18 minutes. At 2.9 times one process's throughput and
no idle tail the same work would by estimate take about 85 minutes on this run's machine, so the 60 minutes
need both an earlier start for the loop (more benches at once than processors, with their
time-outs raised to match) and about a quarter less work in the benches.

Tried and not kept:

- A settling run of 1.2 us instead of 2 us: the loop's figures come from its last 20 cycles,
  and a 1.4 us run once caught the pull-in's return at ff (the lock wander failure note).
- Ring points of the model bench on the bands the search reaches (4 to 12 and the bow bands,
  78 points instead of 108): at tt every figure printed as before in 529 s, but the band search
  of the sign-off run's tables visits bands 13 and 14 at ss and bands 1 and 2 at ff, so the set
  would have to follow the corner, from a first batch at the mid code.
- The ring decks' kit buffers on the band bits and enables in place of a source and 1 kohm:
  11.3 against 11.5 s for one point, no gain.


### Fewer vectors, an earlier start and a priority for the loop

Two measurements on this machine (23 December 2026, ngspice under the kit's start-up
settings) showed where the throughput goes. Eight copies of one ring point at once took 10.7 to
12.4 s each against 10.8 s for one alone, so the small ring decks share the eight processors
fully. Eight copies of a 60 ns slice of the FVC deck took 21.3 to 23.5 s against 13.7 s alone,
and a three-point ring deck took 231 to 235 s beside the loop bench's two whole decks (1.1 and
1.4 GB each once parsed) and two FVC decks, against 75 to 90 s alone. The large decks slow
every run beside them, so the large decks' own work and the order in which the runs start
both count.

Kept:

- The loop's settling and transistor decks keep only the vectors the bench reads (`save`);
  they had kept every node of the whole deck at every step. A 40 ns slice of the settling deck
  at tt took 27.8 s in its transient with every node and 21.7 s with its four vectors, over the
  same 450 time points and to the same waveform file, byte for byte. `signoff sim` of the loop
  bench at tt then printed every figure as in the sign-off run, with the same 18,835 and 12,715
  steps.
- The FVC deck keeps its seven vectors and ends 3 ns after `done` rises instead of at its
  bound about 80 ns later: it pauses at 50 ns, when `done` is low, and again at its rise. The
  pause changes the steps after it slightly. In the sign-off run below the held margins moved
  by 0.01 to 0.20 mV (11.49 against 11.50 mV at tt, 9.79 against 9.97 at ss, 13.43 against
  13.63 at ff, 10.34 to 12.45 against 10.36 to 12.54 over the eight samples), within the 0.3 mV
  that the FVC time step failure note gives its step; the power moved by at most 0.006%, and
  every sign and conversion time printed as before.
- The transistor run's placeholder release lies past the run's bound instead of at 1 s, where
  its two nine-digit PWL times read equal and ngspice warned of non-increasing time points.
- `.ci/run` starts twice as many runs as processors (`signoff run -j 16`), and the benches'
  time-outs in `signoff/rentrack.toml` allow for each taking about twice as long.

The fresh-clone run of `.ci/run` with these changes on 23 December 2026 took 92.0 minutes
(5518 s), SIGNOFF OPEN with every failing row on the pending list and 512 tests passed. Every
figure printed as in the run before except the FVC's margins and power (above). The loop
bench's runs began 16 minutes in instead of 35 to 46, but beside about 30 other simulations its
preset and fit then took 11 to 18 minutes (4 minutes at ff in the run before), and its closed
transistor run at ff 3346 s for 18,653 steps (160 ms a step), the last 17 minutes of it alone.
Every other bench had ended 64 minutes in (the bias bench at ff). Each bench's wall time, from
the start of its run to its last line:

| Bench | tt | ss | ff | Started |
|---|---|---|---|---|
| ring | 3502 s | 3177 s | 3641 s | at once |
| divider | 1856 s | 1843 s | 1975 s | at once |
| fvc | 944 s | 892 s | 1060 s | at once; 8 samples at tt, 937 to 968 s each, the eighth from 892 s |
| model | 2537 s | 2389 s | 2661 s | 937 to 944 s in |
| loop | 3293 s | 3197 s | 4430 s | 948 to 957 s in |
| bias | 2171 s | 1874 s | 2084 s | 1060 to 1748 s in |
| tuning | 126 s | 104 s | 142 s | 1844 to 1960 s in |
| logic | 301 s | | | 958 s in |
| flow | 1950 s | | | 968 s in |

So the loop bench's chain, not the sum of the work, set the end: ngspice ran more than eight
simulations until about 60 minutes in, and at most five after 65 minutes. The benches now start
ngspice at a lower priority (`nice -n 10`), all but the loop bench, whose runs keep the normal
one; with nothing else running the priority changes nothing.

The fresh-clone run of `.ci/run` with the priority, later on 23 December 2026, took 72.6
minutes (4357 s): the sign-off 71.2 minutes (4270 s), 514 tests passed, SIGNOFF OPEN with every
failing row on the pending list, and every figure printed exactly as in the run before. The
loop bench's preset and fit took 4 to 8 minutes (261, 305 and 472 s at ss, tt and ff), its
settling runs 1601 to 1628 s (81 to 87 ms a step) and its closed transistor runs 1351 to 2541 s
(114 to 126 ms a step), and it ended 66.6 minutes in. The other benches' wall times:

| Bench | tt | ss | ff | Started |
|---|---|---|---|---|
| ring | 4202 s | 4096 s | 4257 s | at once |
| divider | 3196 s | 3130 s | 3277 s | at once |
| fvc | 967 s | 891 s | 1232 s | at once; 8 samples at tt, 944 to 987 s each, the eighth 2107 s from 891 s |
| model | 3238 s | 3172 s | 3289 s | 944 to 967 s in |
| loop | 1973 s | 1885 s | 3013 s | 976 to 981 s in |
| bias | 3042 s | 2775 s | 2380 s | 1061 to 1889 s in |
| tuning | 193 s | 140 s | 173 s | 2864 to 2998 s in |
| logic | 78 s | | | 982 s in |
| flow | 902 s | | | 987 s in |

More than eight simulations ran until 68 minutes in and the ring, model, loop and bias benches
all ended between 66.6 and 71.0 minutes, so this run is bound by the benches' work, not by their order. The most memory
in use was 17.6 GB of 23. The 60 minutes on this machine now need about a sixth less work:
the ring and model benches' ring points (about a third of the simulations' process time in the run of 22 December), whose
windows the settling finding P1 would rather lengthen, and the FVC's eleven conversions of
0.94 us are the largest parts left.

### CPU time of each bench, before and after the settled grid and the line filters

A machine's speed moves by up to two times between sessions and with its load, so the work is
measured as user and system time (each bench prints its own, with its simulations', and
`.ci/run` prints the whole run's), and each changed bench beside its earlier version in one job:
`signoff sim` of both at tt, the earlier version being the main line before the CPU-time lines.
The ring, model and divider pairs below were run on 23 December 2026 after the ring's start
state was moved to the running level (the ring's held-start failure note): the ring and model
pairs together, eight ngspice at once on eight processors, then the divider pair beside other
benches; the bias, FVC and tuning pairs come from an earlier job of the same day.

| Bench | Before | After | Ratio | Change |
|---|---|---|---|---|
| ring | 641 s | 888 s | 1.39 | 94 points read after they settle (design review P1, P4): 1804 ns simulated against 1545 ns, each step about 20% dearer with the line filters |
| model | 478 s | 663 s | 1.39 | ring points read after they settle, on the bands the band search reaches (58 at tt); the lines bench's run in place of the tuning current's `.noise` |
| divider | 286 s | 275 s | 0.96 | ring runs of 30 ns and a trapezoid clock at the top frequencies; the ring's start state |
| bias | 446 s | 381 s | 0.86 | slow runs at a 1 us step ceiling, the wake run ending 320 ns after the enable |
| fvc, tt with its 8 samples | 1662 s | 1095 s | 0.66 | the conversions share one start and fork before the last integration |
| tuning | 44.5 s | 50.3 s | 1.13 | the ring with its line filters and both sense sources |
| lines | none | 107 s | new | the ring's bias-line noise (design review R33), run beside the divider and ring benches |

Taking the first job's times before (ring 742 s, model 522 s, divider 253 s, bias 446 s, tuning
44.5 s at each of three corners, the FVC's eleven runs 2038 s: 8060 s in all) and applying each
ratio, and the lines bench at 107 s scaled by the day's machine speed (the earlier ring ran in
641 s against 742 s), these benches do about 9000 s after, 1.12 times the work (1.07 without the
new lines bench), against the four fifths that the sign-off's budget asks for. The loop, logic
and flow benches were not timed this way; the loop's decks hold the ring with its line filters.
Points are read only once two windows agree within 0.02%, and signoff takes the ring rows only
from the ring bench and the model's figures only from the model bench, so the grid is still
simulated in both (pending, `ring_grid_once`). Figures moved within the runs' own scatter where
only the bench changed (FVC margins within 0.11 mV, power within 0.02%; bias and divider figures
unchanged); the ring's and the model's moved with the start state by up to 0.04% in f and 0.6% in alpha at tt, and the
restart row from 0.136% to 0.003% at tt. The budget stands in the pending list with this ratio
(`ci_work_budget`).

On 24 December 2026 the line filters were drawn as one resistor and one multi-finger MOS
capacitor each, in place of ten resistor segments and seven or three capacitors, and the
changed benches were timed again at tt in one job, six to eight ngspice at once on eight
processors:

| Bench | Before | After | Ratio | Change |
|---|---|---|---|---|
| ring | 461 s | 521 s | 1.13 | the settled grid as above, and the filters as one device each |
| model | 363 s | 406 s | 1.12 | the same |
| lines, segmented filters against one device each | 89.2 s | 78.1 s | 0.88 | the filters as one device each |
| tuning, the same | 24.0 s | 21.5 s | 0.90 | the same |

The ring bench's band tables moved by at most 0.044% in f and alpha by 0.15% at tt. The lines
bench read 137.0 ppb at 10 kHz and 5.55 ppb at 1 MHz against 141.2 and 6.56 with the segments.
Applying these ratios to the first job's times as above gives about 7950 s, 0.99 times the
work (0.95 without the lines bench), against the four fifths of the budget.

The whole transistor decks now run with bypass off as well (the bypass failure note). In a
62 ns open run of the transistor deck at ff (`signoff sim` probe, schematic, 24 December 2026)
that cost 1.30 times the CPU time with the segmented filters and 1.27 times with one device
each, so the transistor run with one-device filters and bypass off costs about 1.22 times that
of the segmented filters with bypass on.

### One ring grid a corner and a shorter settling run

The range, overlap and drift-headroom rows now take their figures from the model bench, which
simulates codes 0 and 1023 on every band at -40 and 125 C, the mid code on the bands that the
band searches reach and on bands 0, 5, 10 and 15 at every temperature, and the restart pair,
once a corner (96 to 100 points). The ring bench left the sign-off and stays for `signoff sim`
and `make ring`. Timed at tt in one job (`signoff sim`, schematic, 24 December 2026):

| Bench | Before | After | Ratio | Change |
|---|---|---|---|---|
| model and ring | 822 s and 700 s | 1033 s | 0.68 | one grid a corner, the ring rows printed by the model bench |
| ring stages' impulse sensitivity (inside the model bench) | 246 s | 248 s | 1.01 | kicks placed by the bias run's slopes, 96 bias points |

The model bench's ring figures read as the ring bench's within 0.06% in f: at tt the top band
1445.5 against 1446.3 MHz, drift spare 31.7 against 31.8%, fixed-code drift 2.97 against 2.96%,
restart 0.0015 against 0.0015%; at ss (`signoff sim` of the model bench) the lowest band 249.8
MHz as before, drift spare 18.1 against 18.2% and fixed-code drift 9.16 against 9.15%. The two
benches take the tuning current of each code from their own operating-point decks, which differ
by about 0.05%.

The settling run now ends 1.66 us after the release: the slowest corner's last entry into 0.05
UI (0.77 us at ss in the sign-off run of 24 December 2026) times 1.5, and the lock rows' 20
cycles. The bench fails when the last entry leaves fewer than 20 cycles. At ss it entered 0.05
UI 0.767 us after the release, 36 cycles before the end, and read 0.0096 UI against 0.010 in the
2 us run (`signoff sim`, schematic, 24 December 2026).

Timed at ss in one job (`signoff sim` of the loop bench with only its settling run, schematic,
24 December 2026), the settling run took 504 s for 1687 ns against 595 s for 2032 ns, and the
whole `signoff sim` 604 s of user and system time against 689 s (0.88; the bench's preset and start are the same in both). Both
read the lock row at 0.00958 UI; the static phase error read 7.00 against 6.92 ps, over 20 cycles
that now lie earlier in the run.

A transistor step at ff cost about 1.3 times one at tt. The ring's eight dummy taps, whole copies
of the output tap whose inverters drove only 3 fF, made sharp edges that set
the step at ff and -40 C (the failure note on the dummy taps). A dummy is now the tap's input
stage with its first driver's gates as its load. In 20 ns runs of the deck's start the
transient took 49 s against 103 s at ff and 33 s against 46 s at tt.

Timed in one job beside main before these changes (bbdb100, `signoff sim` at the corner named,
schematic, 24 December 2026, four to ten ngspice at once on eight processors), user and system
time of the whole `signoff sim`:

| Bench | Before | After | Ratio | Change |
|---|---|---|---|---|
| loop at tt | 1510 s | 1230 s | 0.81 | the settling run ends at 1.66 us; the dummy taps |
| loop at ff | 2636 s | 1470 s | 0.56 | the same; the transistor run 800 s against 1824 s, 12642 steps against 19017 |
| model and ring at tt | 1018 s and 795 s | 1237 s | 0.68 | one ring grid a corner; the dummy taps |
| bias at tt | 336 s | 309 s | 0.92 | the dummy taps in its ring runs |
| divider at tt | 280 s | 282 s | 1.01 | none that its runs see |

The loop bench's rows moved with the ring's new load and the shorter run, all of them still met:
lock 0.0105 against 0.0108 UI at tt and 0.0129 against 0.0192 at ff, static phase error 9.8
against 9.7 ps and 13.0 against 13.5 ps, spur -46.4 against -45.5 dBc and -46.0 against -48.6
dBc, power 4.65 against 5.09 mW at tt and 5.69 against 6.12 mW at ff (the dummies' drivers drew
the difference). The bias bench read the ring's wake at 24.8 against 26.3 ns, the ring's restart error at 3.334
against 3.330%, and its other figures within 0.01 ns and 0.01 uA; the divider's figures did not
move.

Weighing these ratios by each bench's share of the slow machine's sign-off run on main (loop
9350, model 6552, ring 6073, bias 2032, divider 2080 s; the loop at ss taken at tt's ratio, since
its pair was not run, and the FVC, flow, tuning and logic benches at 1) gives 0.77 of that run's
work, short of the three quarters of the budget (`ci_work_budget`).

### The logic's lock sequence

The model and logic benches run the logic's lock sequence (the lock detector failure note),
and the loop bench's logic counts the divider's edges. Timed at tt in one job beside 3278d63
(`signoff sim`, schematic, 24 December 2026, six to eight processes at once on eight
processors), user and system time of the whole `signoff sim`:

| Bench | Before | After | Ratio | Change |
|---|---|---|---|---|
| model | 1154 s | 1258 s | 1.09 | ramps in the lock sequence, noiseless and with seeded jitter, a ramp with lock held low, the integral loop's drift sweeps |
| logic | 66 s | 701 s | 10.7 | ramps at the specification's 10 ms in place of 2 ms, on three ring sets, and six new cases a set |
| loop | 1497 s | 1510 s | 1.01 | div_logic into the logic through d_cosim |

Weighing these with the ratios above by main's shares gives about 0.83 of main's work
(`ci_work_budget`). The logic bench's ramps take most of its time, since the harness exchanges
a line with Icarus every reference cycle.

### CPU time of each bench in the sign-off run

For placing the faults: each bench's user and system time in the sign-off run of 237d86b
(`.ci/run` in a fresh clone, 8 processors, nothing else running, 24 December 2026; 12946 s in
all, 12789 s of it in the benches). `signoff run` reruns a fault's bench at every corner.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 1370 s | 1304 s | 1647 s |
| model | 1288 s | 1392 s | 1409 s |
| bias | 357 s | 347 s | 389 s |
| divider | 328 s | 317 s | 361 s |
| fvc | 152 s, and 138 to 151 s for each of 8 mismatch samples | 136 s | 154 s |
| tuning | 44 s | 38 s | 56 s |
| flow | 471 s, one run | | |
| logic | 69 s, one run | | |

The benches that no row uses, at tt (`signoff sim` of 237d86b, schematic, 24 December 2026, one
after another beside the timing runs above, so these read high by up to the machine's sharing): idac
734 s, ring 695 s, cp 180 s, lines 121 s, pd 102 s, outbuf 1.4 s. cp, pd, lines and outbuf run in
one to three minutes a corner.

