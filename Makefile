# Lonsac build, tests and sign-off

PYTHON_SYS ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test test-python test-rtl signoff layout layout-png plots clean loop-long crossings vco-supply supply-ends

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

# every configuration, whole and side by side, each log printed when all have ended; benches call
# python3, so the venv goes first on PATH. Equal block decks run once a sign-off run, the planted
# faults' runs included, from a store outside the project that each run starts empty
# (lonsac.spice.run_shared).
signoff: setup layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( store=$$(mktemp -d -t lonsac-runs.XXXXXX); \
	    LONSAC_RUN_CACHE=$$store PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config > build/logs/$$name.log 2>&1; \
	    code=$$?; rm -rf $$store; exit $$code ) & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# drawn vco_bank and vco_core, GDS under build/layout
layout:
	$(PYTHON_EXE) layout/vco_layout.py

# the same, and doc/layout.png of both cells
layout-png:
	$(PYTHON_EXE) layout/vco_layout.py doc/layout.png

plots: setup
	$(PY) doc/plots.py $(VCO_RUN) "$(VCO_LABEL)" $(LOOP_RUN) "$(LOOP_LABEL)"

# whole transistor loop in one run at tt, about an hour; its results are recorded in the README
loop-long: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/lonsac.toml loop_long --corner tt --out build/loop/long

# the VCO bench with its own supply run (the sign-off takes pushing from the model bench's)
vco-supply: setup
	VCO_SUPPLY=1 PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/lonsac.toml vco --corner ss --out build/vco/supply

# the model bench with its supply runs at -40 C, 125 C and each corner's own temperature
supply-ends: setup
	for corner in tt ss ff; do \
	  SUPPLY_ENDS=1 PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/lonsac.toml model --corner $$corner --out build/supply/$$corner || exit 1; \
	done

# each block's shortest bench at the crossings of the specification's ranges; results in the README
crossings: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/crossings.py -j 4

clean:
	rm -rf build
