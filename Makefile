PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CORNER ?= tt
RTL := rtl/rentrack_integral.sv rtl/rentrack_loop_logic.sv
LOGIC := rtl/rentrack_integral.sv rtl/rentrack_logic.sv

.PHONY: all venv build rtl synth loop slice ring divider fvc signoff sim test sizing clean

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

# Timing only: sign-off's rows stay unmeasured, so the slice's own line is the result
slice: venv
	-PATH=$(VENV)/bin:$$PATH LOOP_SLICE=1 signoff sim signoff/rentrack.toml loop --corner $(CORNER) --out build/slice >/dev/null
	grep "slice run:" build/slice/spec/loop/$(CORNER)/command.log

ring divider fvc: venv
	PATH=$(VENV)/bin:$$PATH python3 benches/$@.py --corner $(CORNER)

sizing: venv
	PATH=$(VENV)/bin:$$PATH python3 sizing/tables.py

signoff: venv
	PATH=$(VENV)/bin:$$PATH signoff run signoff/rentrack.toml

sim: venv
	PATH=$(VENV)/bin:$$PATH signoff sim signoff/rentrack.toml $(BENCH) --corner $(CORNER)

test: venv build
	PATH=$(VENV)/bin:$$PATH python3 -m pytest -q tests

clean:
	rm -rf build
