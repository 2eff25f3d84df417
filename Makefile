# Lonsac build, tests and sign-off

PYTHON_SYS ?= /usr/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test test-python test-rtl signoff plots clean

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

# every configuration, whole; benches call python3, so the venv goes first on PATH
signoff: setup
	@for config in $(CONFIGS); do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || exit 1; \
	done

plots: setup
	$(PY) doc/plots.py $(VCO_RUN) "$(VCO_LABEL)" $(LOOP_RUN) "$(LOOP_LABEL)"

clean:
	rm -rf build
