kind = "models"
kit = "sky130"

[models]
no_liberty = "this bench kicks an ideal LC tank, a known case for the project's tests"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "isf_known"
command = "python3 tests/cases/isf_known.py"
minutes = 2
