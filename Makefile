PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
IVERILOG ?= iverilog
JOBS ?= $(shell nproc)
TARGET ?= 0.629
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl model layout flow plots datasheet-plots crossings comparator-offset sweeps sweep-temperature sweep-inl sim trim test test-python signoff clean

all: rtl model layout

rtl: build/trim_sar.vvp build/sar_reset_tb.vvp

model: build/lagless_channel.osdi

build/lagless_channel.osdi: model/lagless_channel.va
	mkdir -p build
	openvaf $< -o $@

build/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

build/sar_reset_tb.vvp: benches/sar_reset_tb.sv rtl/trim_sar.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $^

layout: build/gds/preamp.gds build/gds/trimdac.gds

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(LAYOUT_PYTHON) $< $@

# Trim search through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	flow/run.sh build/flow

# Layout pictures for the documents, committed as doc/plots/*_layout.png and, from the
# flow's final GDS, doc/plots/trim_sar_routed.png
plots: layout flow
	$(LAYOUT_PYTHON) layout/render.py build/gds/preamp.gds doc/plots/preamp_layout.png
	$(LAYOUT_PYTHON) layout/render.py build/gds/trimdac.gds doc/plots/trimdac_layout.png
	$(LAYOUT_PYTHON) layout/render.py build/flow/results/sky130hd/trim_sar/base/6_final.gds doc/plots/trim_sar_routed.png 800

# Datasheet plots from the channel's benches at the three corners, outside CI (needs matplotlib)
DATASHEET_CORES ?= 6
datasheet-plots: rtl layout model
	$(PYTHON) doc/plots/datasheet.py --cores $(DATASHEET_CORES)

# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# CROSSINGS="startup pulse" reruns those benches alone and keeps the others' lines.
CROSSINGS ?=
crossings: rtl layout model
	$(PYTHON) crossings/run.py $(CROSSINGS)

# The whole channel at the typical corner: power-up, trim at 27 C, pulses
sim: rtl layout model
	signoff sim signoff/lagless.toml channel --corner tt

# The tester's trim procedure on the model, or with TRANSISTORS=1 on the transistors of CORNER
trim: rtl model $(if $(TRANSISTORS),layout)
ifdef TRANSISTORS
	signoff sim signoff/lagless.toml trim_procedure --corner $(CORNER) --at target=$(TARGET) --out build/trim_procedure
	@grep -h '^target' build/trim_procedure/spec/trim_procedure/*/command.log
else
	$(PYTHON) -m lagless.trim --target $(TARGET)
endif

test: rtl model test-python signoff

test-python:
	$(PYTHON) -m pytest -q tests

signoff: rtl model layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

# Comparator offset over 100 mismatch samples at tt, too long for CI
comparator-offset: layout model
	signoff sim signoff/lagless.toml comparator_offset --corner tt --samples 100 -j $(JOBS) --out build/comparator_offset
	$(PYTHON) -m lagless.offset build/comparator_offset/spec/comparator_offset | tee build/comparator_offset.txt

# Sweeps on the model fitted at tt, ss_cold and ff_hot, written to doc/model_sweeps.md, outside CI
sweeps: layout model
	$(PYTHON) -m lagless.sweep temperature inl

sweep-temperature: layout model
	$(PYTHON) -m lagless.sweep temperature

sweep-inl: layout model
	$(PYTHON) -m lagless.sweep inl

clean:
	rm -rf build spec
