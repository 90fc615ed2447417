PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CORNER ?= tt
# Runs that signoff sim starts at once; each bench starts two ngspice of its own
JOBS ?= 1
LOGIC := rtl/rentrack_integral.sv rtl/rentrack_band_search.sv rtl/rentrack_drift.sv rtl/rentrack_registers.sv \
	rtl/rentrack_lock_detect.sv rtl/rentrack_line_control.sv rtl/rentrack_sequencer.sv rtl/rentrack_logic.sv
RTL := rtl/rentrack_integral.sv rtl/rentrack_lock_detect.sv rtl/rentrack_line_control.sv rtl/rentrack_loop_logic.sv

.PHONY: all venv build rtl synth loop settling slice ring divider fvc bias crossings isf-reference opening-sweep opening-closed signoff sim test sizing clean

all: build

# Python environment with the packages the benches and model import
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV) || (apt-get update && apt-get install -y python3-venv && $(PYTHON) -m venv $(VENV))
	PIP_CACHE_DIR=build/pip-cache $(VPY) -m pip install --quiet --upgrade pip
	PIP_CACHE_DIR=build/pip-cache $(VPY) -m pip install --quiet -r requirements.txt
	touch $@

build: venv rtl synth

rtl: build/rtl/loop_logic.vvp
build/rtl/loop_logic.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s rentrack_loop_logic $(RTL)

synth: build/rtl/synth.log build/rtl/synth_logic.log
build/rtl/synth.log: $(RTL)
	mkdir -p build/rtl
	yosys -q -p "read_slang $(RTL); synth -top rentrack_loop_logic; check -assert; stat" -l $@ >/dev/null
build/rtl/synth_logic.log: $(LOGIC)
	mkdir -p build/rtl
	yosys -q -p "read_slang $(LOGIC); synth -top rentrack_logic; check -assert; stat" -l $@ >/dev/null

# Main job: the whole transistor loop at one corner, with its lock plot. signoff sim also
# lists the loop's rows that are not built yet, so the bench's own log decides the status.
LOOP_LOG = build/loop/spec/loop/$(CORNER)/command.log
loop: venv
	-PATH=$(VENV)/bin:$$PATH LOOP_PLOT=doc/plots/lock_$(CORNER).png signoff sim signoff/rentrack.toml loop --corner $(CORNER) --out build/loop
	grep "^power_mw = " $(LOOP_LOG)

# The settling run alone, for the lock rows
settling: venv
	-PATH=$(VENV)/bin:$$PATH LOOP_SETTLING=1 signoff sim signoff/rentrack.toml loop --corner $(CORNER) --out build/settling >/dev/null
	grep "^lock_error_ui = \|settling run" build/settling/spec/loop/$(CORNER)/command.log

# Timing only: sign-off's rows stay unmeasured, so the slice's own line is the result
slice: venv
	-PATH=$(VENV)/bin:$$PATH LOOP_SLICE=1 signoff sim signoff/rentrack.toml loop --corner $(CORNER) --out build/slice >/dev/null
	grep "slice run:" build/slice/spec/loop/$(CORNER)/command.log

# One bench at one corner, with its own figure line as the status, as for the loop.
# SAMPLES=0 leaves out the mismatch samples of the fvc bench's row.
SAMPLES ?=
FIGURE_ring = high_mhz
FIGURE_divider = ratio_errors
FIGURE_fvc = sign_errors
FIGURE_bias = ibase_ua
ring divider fvc bias: venv
	-PATH=$(VENV)/bin:$$PATH signoff sim signoff/rentrack.toml $@ --corner $(CORNER) --out build/$@ -j $(JOBS) $(if $(SAMPLES),--samples $(SAMPLES))
	grep "^$(FIGURE_$@) = " build/$@/spec/$@/$(CORNER)/command.log

# The gm/ID and delay tables of every corner. No row names the bench, so signoff sim's status
# is the runs' own, and the tables are copied only when all three corners are built.
sizing: venv
	PATH=$(VENV)/bin:$$PATH signoff sim signoff/rentrack.toml sizing --corner tt,ss,ff --out build/sizing -j $(JOBS)
	for corner in tt ss ff; do grep -q "^tables = " build/sizing/spec/sizing/$$corner/command.log || exit 1; done
	cp build/sizing/spec/sizing/*/tables/*.csv sizing/tables/

# Bias, ring and divider at the crossings that the specification's ranges allow, outside CI.
# The corners are in benches/crossings.toml; every failure there is written in doc/crossings.md.
CROSSINGS ?= ss_cold,ff_hot_low,ff_passives_high,ss_passives_low
crossings: venv
	-PATH=$(VENV)/bin:$$PATH signoff sim benches/crossings.toml bias ring divider --corner $(CROSSINGS) --out build/crossings -j $(JOBS)
	cat build/crossings/spec/table.md

# Ring stages' share against the dense impulse-sensitivity reference, outside CI.
# Each corner is a whole model bench plus the reference's 192 kicks.
isf-reference: venv
	-PATH=$(VENV)/bin:$$PATH signoff sim signoff/rentrack.toml isf_reference --corner $(CORNER) --out build/isf_reference -j $(JOBS)
	grep -h "against the dense reference" build/isf_reference/spec/isf_reference/*/command.log

# The opening bench with its two closed runs through the opening, at every corner, outside CI;
# the results, failures too, are written in the line opening failure note.
OPENING_CORNERS ?= tt,ss,ff
opening-closed: venv
	-PATH=$(VENV)/bin:$$PATH signoff sim signoff/rentrack.toml opening_closed --corner $(OPENING_CORNERS) --out build/opening_closed -j $(JOBS)
	grep -H "^[a-z_]* = " build/opening_closed/spec/opening_closed/*/command.log

# The opening bench's closed run under each simulator setting of its SWEEP, outside CI; the
# results are written in the line opening failure note.
opening-sweep: venv
	-PATH=$(VENV)/bin:$$PATH signoff sim signoff/rentrack.toml opening_sweep --corner $(CORNER) --out build/opening_sweep
	grep -A8 "^  sweep at" build/opening_sweep/spec/opening_sweep/$(CORNER)/command.log

signoff: venv
	PATH=$(VENV)/bin:$$PATH signoff run signoff/rentrack.toml

sim: venv
	PATH=$(VENV)/bin:$$PATH signoff sim signoff/rentrack.toml $(BENCH) --corner $(CORNER) -j $(JOBS)

test: venv build
	PATH=$(VENV)/bin:$$PATH python3 -m pytest -q tests

clean:
	rm -rf build
