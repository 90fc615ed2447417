# Bang-bang sampler zero far from the PFD zero

The first bang-bang detector compared the buffered divider against a mid-rail
reference (a poly divider with a MIM capacitor) in a single-ended StrongARM. At tt
its zero sat at +143 ps of divider lag, against a PFD zero near +5 ps (pd bench,
schematic, first cut). With the reference side only 0.9 V on its gate, the output
nodes discharge slowly after the clock edge, so a divider edge arriving well after
the reference edge still overtakes it with its full 1.8 V of overdrive.

We now drive the sampler differentially from the divider itself. After the shared
input buffer the divider is split into true and complement by an inverter and an
always-on transmission gate, so one input pair device is fully on before the
crossing and the other is off. This brought the zero to -15 ps at tt.

A transmission gate in the sampler clock path was tried as the trim and moved the
zero by +30 to +45 ps, because the gate's diffusion adds to the load of the clock
buffer whatever its width. The clock now comes straight from the input buffer, and
one 2/0.15 NMOS gate load on that node delays it onto the PFD zero.
