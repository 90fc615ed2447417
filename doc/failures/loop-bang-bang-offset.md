# Phase moves off zero once the tracking Ki takes over

We put the product's lock detector into the settling run's loop logic, so that Ki drops from
1/16 to 1/64 LSB after two good windows of 64 cycles, and ran the deck for 5.8 us at each
corner (loop bench settling run, `signoff sim` with `LOOP_SETTLING=1`, fitted ring and
divider, every other block schematic, Rp of fourteen units):

| Corner | lock flagged | lock_error_ui, last 20 cycles | static_phase_error_ps |
|---|---|---|---|
| tt | 3.2 us | 0.050 | 22 |
| ss | 3.2 us | 0.082 | 66 |
| ff | 4.8 us | 0.089 | 57 |

At ss and ff the phase error never returned inside 0.05 UI after the flag. At the pull-in Ki
the phase wanders through zero, so the mean over 20 cycles stays small. At 1/64 the phase
settles 57 to 66 ps from the reference and divider edges at half supply. The integral path
drives the phase to where the bang-bang detector decides, so we read this as an offset of the
detector against the PFD's edges; where it arises (the sampling flop's aperture, its
retiming, or the paths of ref and div to it) has not been simulated yet. An earlier deck with the ring
before its plate follower flagged lock at ff not at all: the detector's early count per
window (26, 46 and 22 of 64) strayed beyond the balance window of 8 while Ki was 1/16.

The lock row's settling run therefore stays at 2 us, where lock is not yet flagged and Ki is
the pull-in value, as before, and the bench prints the lock flag's state. The detector's
offset must be found on its own bench and balanced before the tracking Ki can be used in
the run. The
case is listed under ``lock_after_flag``.

## Located in the model, not the detector

With the detector's own nodes written in a 1.2 us run of the ff settling deck, its decision
flipped where the divider led by 20 to 25 ps at the pins but by only 4 ps at the sampler: the
model's divider drove div through a buf_2 with 83 ps edges, so both detectors' input buffers
saw it late. The model also read the ring current through a source that carried the diodes'
gate charge (the model sense failure note). With both mended, a 5.8 us run at tt flagged lock
at 3.2 us and settled 8.7 ps from zero. The lock figure of that run was still 0.050 UI, now
from a fast swing of the phase that is not the integral path's (``lock_margin``).
