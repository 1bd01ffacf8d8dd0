# =============================================================================
# Makefile  WHELM benches, layout, tests and sign-off
# =============================================================================
CONFIG ?= signoff/whelm.toml
CORNER ?= tt
BENCH  ?= macro
PYTHON ?= python3

VENV   := build/venv
STAMP  := $(VENV)/.installed

# Every target runs with the project's own environment first on PATH, so the
# bench scripts that signoff starts as python3 find its packages.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# numpy's OpenBLAS otherwise starts a spinning thread per core in every bench
# script, which costs about 0.8 core-seconds a run
export OPENBLAS_NUM_THREADS := 1

.PHONY: all test macro bench layout layout_plot plots records crossings crossings_mismatch signoff ci clean

all: test macro

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------
# The system Python may refuse pip installs (PEP 668), so the packages go
# into a virtual environment of the project's own.
$(STAMP): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# -----------------------------------------------------------------------------
# Tests and benches
# -----------------------------------------------------------------------------
test: $(STAMP)
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

# main job: macro bench at one corner
macro: $(STAMP) layout
	signoff sim $(CONFIG) macro --corner $(CORNER)

# one bench at one corner
bench: $(STAMP) layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/whelm_quad.tcl

# picture of the layout for the documents, committed
layout_plot: layout
	$(PYTHON_EXE) layout/plot_layout.py

# -----------------------------------------------------------------------------
# Datasheet plots and model records
# -----------------------------------------------------------------------------
# Both read a sign-off run folder, by default that of `make signoff`, and
# write committed files under doc/.
RUN ?= build/signoff/whelm

plots: $(STAMP)
	$(VENV)/bin/python -m whelm.plots $(RUN) doc/plots

# model tuning curves at every code and corner, phase noise from 10 kHz to 10 MHz
records: $(STAMP)
	$(VENV)/bin/python -m whelm.records $(RUN) doc/model_records.rst

# -----------------------------------------------------------------------------
# Crossing corners
# -----------------------------------------------------------------------------
# Run once before the corners count as closed, never in CI. Each bench runs at
# every crossing, one bench at a time, into its own folder.
CROSSINGS        := crossings/whelm_crossings.toml
CROSSING_CORNERS := ss_cold_high_vdd,ff_hot_low_vdd,ff_cold,ff_cold_rc_high,ss_hot_rc_low
CROSSING_BENCHES := macro startup tune wake pd quad model loop_gain
CROSSING_JOBS    ?= 3

crossings: $(STAMP) layout
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 \
	        -j $(CROSSING_JOBS) --out build/crossings/$$bench || status=1; \
	done; \
	exit $$status

# quad mismatch at the lowest and highest RC of the crossings
crossings_mismatch: $(STAMP) layout
	@status=0; \
	for corner in ff_cold ss_cold_high_vdd; do \
	    signoff sim $(CROSSINGS) quad --corner $$corner --samples 30 \
	        -j $(CROSSING_JOBS) --out build/crossings/quad_$$corner || status=1; \
	done; \
	exit $$status

# -----------------------------------------------------------------------------
# Sign-off
# -----------------------------------------------------------------------------
signoff: $(STAMP) layout
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
