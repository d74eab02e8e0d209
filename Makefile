# sonde-doubler build and checks

VENV   := build/venv
PYTHON := $(VENV)/bin/python
VVP    := build/rtl/sar_controller.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv rtl layout layout-png sim logic flow logic-delays test pending pytest signoff readme mismatch30 crossings model startup pd-search plots datasheet clean

all: venv rtl layout

# python environment
venv: $(PYTHON)
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

# SAR controller compiled for d_cosim
rtl: $(VVP)
$(VVP): rtl/sar_controller.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# doubler core GDS from the kit's cells and PCells
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/gds/doubler_core.gds

layout: $(GDS)
$(GDS): layout/doubler_core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/doubler_core.py

# layout picture for the documents
layout-png: $(GDS)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/plot_layout.py

# doubler bench at the typical corner
sim: all
	signoff sim signoff/doubler.toml doubler --corner tt

# SAR logic bench and reset test in Icarus, under a second together
logic:
	mkdir -p build/tb
	iverilog -g2012 -o build/tb/sar_bench.vvp benches/sar_bench.sv rtl/sar_controller.sv
	vvp -n build/tb/sar_bench.vvp
	iverilog -g2012 -o build/tb/sar_reset.vvp benches/sar_reset.sv rtl/sar_controller.sv
	vvp -n build/tb/sar_reset.vvp

# SAR controller through ORFS into build/flow, about 3 CPU minutes on one thread
flow:
	python3 flow/sar_flow.py

# bench delays of the routed SAR controller into spice/sar_logic_delays.inc
logic-delays: flow
	python3 flow/logic_delays.py

# unit tests, then every configuration
test: pending pytest signoff

# print the open items before the runs
pending:
	@echo "== open items in signoff/pending"
	@awk 'NF && $$1 !~ /^#/' signoff/pending

pytest: all
	$(PYTHON) -m pytest -q tests

# The commit stamp in each run folder names the runs in the datasheet's plot captions.
STAMP = git describe --always --dirty >

signoff: all
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
		$(STAMP) build/signoff/$$(basename $$config .toml)/commit; \
	done; exit $$status

# rejection over 30 mismatch samples of another draw at typical, outside CI
# Runs 33 doubler-path transients, about 12 minutes on 8 cores.
mismatch30: all
	signoff sim signoff/doubler.toml rf --corner tt --samples 30 --seed 2 --out build/mismatch30

# each block's shortest bench at the crossed corners, outside CI
# Runs about 40 simulations, about 10 minutes on 8 cores.
CROSSINGS := slow_cold,fast_hot_low,slow_fast_passives,fast_slow_passives
crossings: all
	signoff sim signoff/crossings/crossings.toml tank rf bias_op loopgain lock_hi amp cmp dac \
		--corner $(CROSSINGS) --samples 0 --out build/crossings

# model records at typical, outside CI: conversion, band, rejection and lock time
# Runs the model bench once for its header and netlist, then the model's own block simulations
# again and the model sweeps, about 3.5 CPU minutes on one thread.
model: all
	signoff sim signoff/doubler.toml model --corner tt -j 1 --out build/model/signoff
	$(PYTHON) -m model.records build/model/signoff/spec/model/tt build/model

# start-up from vos_n held at either rail, drive on and off, at the locked corners, outside CI
# Runs 16 simulations of 2 to 10 CPU minutes, about 70 CPU minutes (about 15 minutes on 8 cores);
# SIM_JOBS=1 keeps it on one core.
SIM_JOBS ?= 8
STARTUP_CORNERS := tt,slow_cold,slow_hot,fast_cold
startup: all
	signoff sim signoff/startup/startup.toml startup --corner $(STARTUP_CORNERS) --at drive=1,0 --at rail=1,0 \
		-j $(SIM_JOBS) --out build/startup; status=$$?; $(STAMP) build/startup/commit; exit $$status

# PD pulsed during a search with TEST high, the counted wake and the search after it, outside CI
# Runs one whole-circuit transient of 380 ns at tt, about 60 CPU minutes.
pd-search: all
	signoff sim signoff/records/pd_search.toml pd_search --corner tt --out build/pd_search; \
		status=$$?; $(STAMP) build/pd_search/commit; exit $$status

# datasheet plots from the last full run and the start-up run
# The output-against-drive plot takes the model's sweep; NO_MODEL=1 draws it without.
MODEL ?= build/model/drive_sweep.csv
PLOT_MODEL = $(if $(NO_MODEL),--no-model,--model $(MODEL))
plots: venv
	$(PYTHON) doc/plot_datasheet.py build/signoff/doubler build/startup $(PLOT_MODEL)

# README results table from the last full run
readme: venv
	$(PYTHON) doc/results_table.py README.md build/signoff/doubler build/signoff/core

# datasheet tables and plots from the last full run and the start-up run
# STARTUP=- keeps the start-up table that the datasheet holds.
STARTUP ?= build/startup
datasheet: venv plots
	$(PYTHON) doc/datasheet_table.py doc/datasheet.rst signoff/doubler.toml build/signoff/doubler $(STARTUP)

clean:
	rm -rf build
