PYTHON ?= python3
IVERILOG ?= iverilog
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout plots sim test test-python signoff clean

all: rtl layout

rtl: build/trim_sar.vvp

build/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

layout: build/gds/trimdac.gds

build/gds/trimdac.gds: layout/trimdac.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/trimdac.py $@

# The committed picture for the README
plots: build/gds/trimdac.gds
	mkdir -p doc/plots
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/trimdac.gds doc/plots/trimdac_layout.png

# The whole channel at the typical corner: power-up, trim at 27 C, pulses
sim: rtl
	signoff sim signoff/lagless.toml channel --corner tt

test: rtl test-python signoff

test-python:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

clean:
	rm -rf build spec
