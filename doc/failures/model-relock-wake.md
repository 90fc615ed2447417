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

The fix is a short wake path when the codes are valid: keep the bias core on in standby, as
the architecture allows, so that the 40-cycle bias wait can be dropped on wake, and shorten
the ring wait to the restart measured on transistors. A wake of the ring and bias on
transistors must then replace the assumed restart error.
