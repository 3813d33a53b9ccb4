PYTHON ?= python3
IVERILOG ?= iverilog
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl sim test test-python signoff comparator-offset clean

all: rtl

rtl: build/trim_sar.vvp

build/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# The whole channel at the typical corner: power-up, trim at 27 C, pulses
sim: rtl
	signoff sim signoff/lagless.toml channel --corner tt

test: rtl test-python signoff

test-python:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

# Comparator offset over 100 mismatch samples at tt, too long for CI
comparator-offset:
	signoff sim signoff/lagless.toml comparator_offset --corner tt --samples 100 -j $(JOBS) --out build/comparator_offset
	$(PYTHON) -m lagless.offset build/comparator_offset/spec/comparator_offset | tee build/comparator_offset.txt

clean:
	rm -rf build spec
