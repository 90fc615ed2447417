# Kit delay cell without a valid ss model

The discharge of C1 was first held off by a `sky130_fd_sc_hd__dlygate4sd3_1` after the
half-period flop, so that C1 could not be emptied while a share switch was still closed.
At the ss corner ngspice stopped before the first time step with "Fatal: Dsub is
negative" and "Pclm is not positive" on the cell's `pfet_01v8_hvt` model bin (schematic,
fvc bench, ss, 1.71 V, 125 C). The run passed at tt, so the fault only showed at the
first slow corner.

The fix replaces each delay cell by four `inv_1`, which use the ordinary hvt bins that
every other standard cell in the block already uses. The hold-off is shorter (four gate
delays instead of about 0.7 ns), but the discharge path still has five more gate
delays than the share switch's turn-off path, which is the margin the order needs.
