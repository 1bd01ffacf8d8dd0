# =============================================================================
# Makefile  WHELM benches, tests and sign-off
# =============================================================================
CONFIG ?= signoff/whelm.toml
CORNER ?= tt
BENCH  ?= macro

.PHONY: all test macro bench signoff ci clean

all: test macro

# measurement tests
test:
	python3 -m pytest -q tests

# main job: macro bench at one corner
macro:
	signoff sim $(CONFIG) macro --corner $(CORNER)

# one bench at one corner
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole sign-off
signoff:
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
