# Lonsac build, tests and sign-off

PYTHON_SYS ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test test-python test-rtl signoff layout layout-png plots jitter-png clean loop-long crossings vco-supply

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_SYS) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

test: test-python test-rtl

test-python: setup
	$(PY) -m pytest -q

test-rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/mash111_tb.vvp rtl/mash111.sv tb/mash111_tb.sv
	cd build/rtl && vvp -n mash111_tb.vvp
	iverilog -g2012 -Wall -o build/rtl/reset_tb.vvp rtl/mash111.sv rtl/regs.sv rtl/lock_detect.sv \
	  rtl/band_search.sv rtl/pump_trim.sv rtl/sequencer.sv rtl/lonsac_ctrl.sv tb/reset_tb.sv
	cd build/rtl && vvp -n reset_tb.vvp | tee reset.log && grep -q '^unknown_outputs = 0$$' reset.log

# every configuration whole, in one pool of at most eight simulator processes (lonsac.spice.slot):
# the command benches take a slot a run, and each drawn cell's configuration, whose deck benches
# signoff simulates itself, runs under -j 2 holding two slots (lonsac.pooled). Benches call
# python3, so the venv goes first on PATH. The peak number of ngspice processes is sampled every
# second and printed. signoff gives each planted fault's rerun its -j over the number of faults,
# so the main configuration asks three jobs a fault: each rerun then runs its three corners at
# once, and the pool, not -j, holds the simulators to eight.
MAIN_CONFIG := signoff/lonsac.toml
CELL_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
CELL_SLOTS := 2
MAIN_FAULTS := $(shell grep -c '^\[\[fault\]\]' $(MAIN_CONFIG))
# one job when there is no fault to rerun
MAIN_JOBS := $(shell echo $$(( $(MAIN_FAULTS) > 0 ? 3 * $(MAIN_FAULTS) : 1 )))

signoff: setup layout
	@mkdir -p build/logs; rm -f build/logs/minutes.txt; status=0; \
	export PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR)/python; \
	python3 -m lonsac.processes ngspice build/logs/peak_ngspice.txt & watcher=$$!; \
	started=$$(date +%s); pids=""; \
	for config in $(MAIN_CONFIG) $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  if [ $$config = $(MAIN_CONFIG) ]; then run="signoff run -j $(MAIN_JOBS) $$config"; \
	  else run="python3 -m lonsac.pooled $(CELL_SLOTS) signoff run -j $(CELL_SLOTS) $$config"; fi; \
	  ( $$run > build/logs/$$name.log 2>&1; code=$$?; \
	    echo "$$name: $$(( ($$(date +%s) - started) / 60 )) minutes from the start" >> build/logs/minutes.txt; \
	    exit $$code ) & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	kill $$watcher; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	echo "== sign-off wall time: $$(( ($$(date +%s) - started) / 60 )) minutes"; cat build/logs/minutes.txt; \
	echo "peak ngspice processes = $$(cat build/logs/peak_ngspice.txt)"; \
	exit $$status

# drawn vco_bank and vco_core, GDS under build/layout
layout:
	$(PYTHON_EXE) layout/vco_layout.py

# the same, and doc/layout.png of both cells
layout-png:
	$(PYTHON_EXE) layout/vco_layout.py doc/layout.png

plots: setup
	$(PY) doc/plots.py $(VCO_RUN) "$(VCO_LABEL)" $(LOOP_RUN) "$(LOOP_LABEL)"

# doc/jitter_ss.png from a model bench run at ss (its jitter/jitter_budget.csv)
jitter-png: setup
	$(PY) doc/plots.py noise $(MODEL_RUN) "$(MODEL_LABEL)"

# whole transistor loop in one run at tt, about an hour; its results are recorded in the README
loop-long: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/lonsac.toml loop_long --corner tt --out build/loop/long

# the VCO bench with its own supply run (the sign-off takes pushing from the model bench's)
vco-supply: setup
	VCO_SUPPLY=1 PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/lonsac.toml vco --corner ss --out build/vco/supply

# each block's shortest bench at the crossings of the specification's ranges; results in the README
crossings: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/crossings.py

.PHONY: flow flow-png

# lonsac_ctrl through the OpenROAD flow scripts to its GDS in build/flow. The flow bench runs the
# same script in a folder of its own.
flow:
	flow/run.sh build/flow

# doc/flow.png of the routed block, from the GDS that make flow left
flow-png:
	$(PYTHON_EXE) flow/picture.py build/flow/results/sky130hd/lonsac_ctrl/base/6_final.gds doc/flow.png

clean:
	rm -rf build
