# ============================================================================
# Makefile    OUTGAP build, benches and tests
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(CONFIGS))
BENCH   ?= pulse
CORNER  ?= tt

GDS     := build/gds/outgap.gds

.PHONY: setup gds pulse sim unit test crossings clean

# Python package and its test tools
setup:
	$(PYTHON) -m pip install --quiet -e ".[test,layout]"

# Drawn core
gds: setup $(GDS)

$(GDS): layout/outgap.py
	$(PYTHON) layout/outgap.py

# One pulse pattern at the typical corner, with its figures
pulse: setup
	$(SIGNOFF) sim signoff/outgap.toml pulse --corner tt --samples 0

# Any bench at any corner while designing
sim: setup
	$(SIGNOFF) sim signoff/outgap.toml $(BENCH) --corner $(CORNER) --samples 0

unit: setup
	$(PYTHON) -m pytest -q

# Drawn core, unit tests, then every configuration, then the open items
test: gds unit
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# Block benches at the crossing corners, outside CI
crossings: setup
	$(SIGNOFF) run signoff/crossings.toml

clean:
	rm -rf build
