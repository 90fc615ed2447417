# Relock has no margin with the sequencer's wake timing

The logic's sequencer leaves standby through the same states as a cold start. It enables the
bias one cycle after the wake, waits 40 reference cycles for the bias and 16 for the ring,
releases the divider for 2 cycles and enables the loop one register later. The loop therefore
closes 60 reference cycles (1.50 us) after the wake, which is the whole of the specification's
1.5 us.

In the model bench at tt (`python3 benches/model.py --corner tt`, model) the loop restarted
with the retained code, the assumed 0.05% restart error and the phase that error builds over
the release (0.016 UI). The phase error never left 0.05 UI, so the relock figure is exactly
1.50 us. With the divider's first edge 1 UI late, a case the bench prints for comparison only,
the loop needs another 0.83 us.

## Fix

We gave the sequencer a short wake path. The bias core, its reference divider and the vmid
buffer now stay on in standby, and in the bias bench of the sign-off run vmid is back within
5 mV 53 to 114 ns after enable (schematic). A wake with valid codes therefore leaves out the 40-cycle bias wait, enables the
bias outputs and the ring together, and waits 12 reference cycles (300 ns, the ring's wake
design row) before the same 2-cycle divider release. The loop closes 16 reference cycles
(0.40 us) after the wake. A cold start (after reset, a write to N or an unfinished search)
keeps the full path and the band search.

The logic bench checks both paths (`signoff sim signoff/rentrack.toml logic --corner tt`,
RTL around the model, 20 cases, no failure). In case `short_wake` the bias and ring are
enabled 2 cycles after the write that ends standby, the divider is released at 14 and the
loop at 16, with no conversion. In case `cold_wake` a write to N in standby gives bias 2,
ring 42, divider release 58 and a new search.

The model bench at tt with the short path (`signoff sim signoff/rentrack.toml model --corner
tt`, model fitted to schematic blocks) prints relock_us = 0.40. The start error is again
0.016 UI and never leaves 0.05 UI, so the figure is the sequencer's wait alone. With the
divider's first edge 1 UI late the loop settles 0.65 us after its enable, 1.05 us after the
wake. The other rows of that run match the sign-off run's: no ramp slip, ramp phase 0.009 and
0.013 UI, bandwidth 1.60 MHz and peaking 1.50 dB.

The 12-cycle wait holds only once the ring meets its wake row. The bias bench of the sign-off
run still finds the ring 5 to 10% slow 600 ns after enable, and the model's restart error
(0.05%) is assumed, not measured.
