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

.PHONY: all test macro bench layout signoff ci clean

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
macro: $(STAMP)
	signoff sim $(CONFIG) macro --corner $(CORNER)

# one bench at one corner
bench: $(STAMP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/whelm_quad.tcl

# -----------------------------------------------------------------------------
# Sign-off
# -----------------------------------------------------------------------------
signoff: $(STAMP) layout
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
