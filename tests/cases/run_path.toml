kind = "models"
kit = "sky130"

[models]
no_liberty = "these benches measure single kit devices and the loop logic, for the project's tests"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "fingers"
command = "python3 tests/cases/fingers.py"
minutes = 2

[[bench]]
name = "cosim"
command = "python3 tests/cases/cosim.py"
minutes = 10

[[bench]]
name = "noise_known"
command = "python3 tests/cases/noise_known.py"
minutes = 2
