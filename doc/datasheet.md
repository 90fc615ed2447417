# rentrack datasheet

rentrack multiplies a 40 MHz reference by N = 13 to 18 to clock a SAR ADC at 520 to
720 MHz on a SKY130 1.8 V die. This sheet describes the first cut: every block is a
hand-written schematic with junction areas and estimated wire loads, and nothing is drawn
yet. Each figure names the run that made it and says whether it comes from the schematic or
the model.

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
| early | out | bang-bang detector, high when the divider led the reference |
| faster, done | out | FVC decision and its valid flag |
| clk_out | out | sampling clock into the ADC sampler |
| vdd, vss | supply | 1.8 V +-5% |

## Blocks

Figures in this table come from each block's own bench on the schematic at tt, 27 C,
unless a corner is named.

| Block | Cell | Design | Key figures |
|---|---|---|---|
| Bias | `rentrack_bias` | beta multiplier with start-up, vmid buffer | I_base 95.9 uA; vmid 0.907 V, 3 ohm at 1 kHz, 100 ohm at 1 MHz |
| Ring | `rentrack_ring` | five starved differential stages, 4-bit MIM bands, ten equal tap loads | alpha 0.84, DAC span 29.1% of f, 2.42 mW, top band 1030 MHz at 125 C (ring bench in the sign-off run) |
| DAC | `rentrack_idac` | 31 cascoded PMOS units and 5 binary bits | span 69.7 uA, LSB 68.2 nA, worst carry 0.83 LSB with mismatch (seed 1) |
| Fine transconductor | `rentrack_fine_gm` | degenerated pair, R_g 3.2 kohm of poly | 296 uS, pole above 180 MHz |
| Pump | `rentrack_cp` | current steering from the ring's replica, Rp 9.6 kohm, Cr 2.37 pF | I_cp 19.5 uA, up and down within 0.82% (2.39% at ss) |
| PFD | `rentrack_pfd` | kit flops, delayed reset | reset pulse 579 ps |
| Bang-bang detector | `rentrack_bbpd` | StrongARM sampler, NAND latch, falling-edge retime | zero 3.9 ps from the PFD's (10.9 ps at ss, -40 C) |
| Prescaler | `rentrack_prescaler` | TSPC 2/3 | counts to 2164 MHz and beyond |
| Swallow counter | `rentrack_swallow` | P = 6 Johnson counter of kit flops | div duty 47.1 to 53.9% |
| FVC | `rentrack_fvc` | offset-free charge redistribution, I_c 20 uA, C1 = C2 = 590 fF | +-1.5% gives +10.3 / -12.5 mV |
| Comparator | `rentrack_cmp` | StrongARM with NAND latch | offset sigma 1.46 mV (40 mismatch instances) |
| Output buffer | `rentrack_outbuf` | three tapered inverters into 270 fF | duty 50.4%, 0.77 mW |

## Results against the specification

Figures from the sign-off run in a fresh clone, at the corner named. `signoff/pending`
lists every unmet row with its reason.

| Row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| Lowest band reaches down (<= 520 MHz) | 444.9 | 331.8 | 625.1 | ring bench, schematic |
| Highest band reaches up (>= 720 MHz) | 584.9 | 467.2 | 800.6 | ring bench, schematic |
| Band overlap (>= 20%) | 80.0 | 72.0 | 85.7 | ring bench, schematic |
| Drift headroom (>= 20% spare) | -93.2 | -214.0 | -55.6 | ring bench, schematic |
| Divide ratio errors (0) | 0 | 0 | 0 | divider bench, schematic, to 1.1 times the fastest ring |
| FVC sign errors at +-1.5% (0) | 0 | 0 | 0 | fvc bench, schematic; 0 over 8 mismatch samples at tt |
| Lock, largest phase error over the last 20 cycles (<= 0.05 UI) | 0.019 | 0.049 | 0.031 | loop bench, settling run: fitted ring and divider, other blocks schematic |
| Static phase error (stretch, <= 60 ps) | 0.16 | 37.6 | 23.1 | loop bench, settling run |
| Divider periods of the wrong count, ten cycles in lock (0) | 0 | 0 | 0 | loop bench, transistor run: every block schematic |
| Corrections of the wrong sign, pump and bang-bang path (0) | 0 | 0 | 0 | loop bench, transistor run |
| Reference spur (<= -30 dBc) | -37.9 | -42.6 | -44.8 | loop bench, transistor run |
| Power at 640 MHz (<= 25 mW, tt) | 4.24 | | | loop bench, transistor run |
| Bandwidth (1.5 to 2.5 MHz) | 2.22 | 1.83 | 2.36 | model bench, model fitted to schematic blocks; voided by its failed ramps |
| Peaking (<= 2 dB) | 1.24 | 1.36 | 1.15 | model bench, as above |
| Logic bench failures (0), cases (>= 8), reset unknowns (0) | 0, 18, 0 | | | logic bench, RTL around the model |
| Route violations (0); setup and hold slack, slow and fast (>= 0 ns) | 0; 1.07, 0.14, 6.55, 0.16 | | | stock flow on sky130hd, routed |

## Operation

At start-up the logic holds the pump parked and the divider in reset, searches the band with
the FVC, then releases the divider and closes the loop. In lock the PFD and pump set the
proportional path through Rp and the fine transconductor, and the bang-bang detector steps a
20-bit accumulator (Ki 1/16 LSB while pulling in) whose integer part, dithered by a
first-order sigma-delta on six fractional bits, drives the DAC on the reference's falling
edge. The loop's crossover is set by K = alpha (Rp/R_g)(I_cp/I_ring), a product of ratios of
like parts apart from alpha.

## Limitations of this cut

- The ring's frequency at a fixed code rises steeply from -40 to 125 C, because the bias
  current rises with temperature as the ring itself speeds up, so the range, drift and ramp
  rows fail (drift spare -56 to -214% in the sign-off run). The bias's temperature
  behaviour must be turned round.
- The schematic top band reaches 851 MHz at ss, 125 C, 1.71 V in the sign-off run, short of
  the 950 MHz the ring needs before extraction.
- Nothing is drawn; the extracted ring and its rows are to come.
- The jitter estimate (impulse sensitivity and .noise) is not built.
- vmid does not settle when the bias is enabled with the pump attached (see the loop note);
  the loop bench starts from the operating point.
- The lock figure samples a slow wander of the integral path at its pull-in gain. At tt the
  same settling deck gave 0.019 to 0.050 UI under four solver settings (loop note), so the
  lock rows have little margin yet.
