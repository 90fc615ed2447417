kind = "models"
kit = "sky130"

[models]
no_liberty = "these benches measure the detectors' edge noise estimate and its known cases, for the project's tests"

[library]
cells = ["rentrack_pfd", "rentrack_cp", "rentrack_bbpd", "rentrack_swallow", "rentrack_fvc", "rentrack_cmp"]

[[cell]]
name = "rentrack_pfd"
schematic = "cells/pfd.spice"

[[cell]]
name = "rentrack_cp"
schematic = "cells/cp.spice"

[[cell]]
name = "rentrack_bbpd"
schematic = "cells/bbpd.spice"

[[cell]]
name = "rentrack_swallow"
schematic = "cells/swallow.spice"

[[cell]]
name = "rentrack_fvc"
schematic = "cells/fvc.spice"

[[cell]]
name = "rentrack_cmp"
schematic = "cells/cmp.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "edges_known"
command = "python3 tests/cases/edges_known.py"
minutes = 2

[[bench]]
name = "edges"
command = "python3 benches/edges.py"
cell = ["rentrack_pfd", "rentrack_cp", "rentrack_bbpd", "rentrack_swallow", "rentrack_fvc"]
minutes = 5
