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
MAGIC   := build/extracted/outgap.spice
FINGERS := build/extracted/outgap_nf.spice

.PHONY: setup gds extract pulse sim unit test crossings plots clean

# Python package and its test tools
setup:
	$(PYTHON) -m pip install --quiet -e ".[test,layout]"

# Drawn core
gds: setup $(GDS)

$(GDS): layout/outgap.py
	$(PYTHON) layout/outgap.py

# Extracted core, fingers joined as the kit's model describes them
extract: gds $(FINGERS)

$(FINGERS): $(GDS) $(wildcard cells/*.spice)
	$(SIGNOFF) extract signoff/outgap_drawn.toml outgap
	$(PYTHON) -m outgap.netlist $(MAGIC) $(FINGERS)

# One pulse pattern at the typical corner, with its figures
pulse: extract
	$(SIGNOFF) sim signoff/outgap.toml pulse --corner tt --samples 0

# Any bench at any corner while designing
sim: extract
	$(SIGNOFF) sim signoff/outgap.toml $(BENCH) --corner $(CORNER) --samples 0

unit: setup
	$(PYTHON) -m pytest -q

# Drawn and extracted core, unit tests, then every configuration, then the open items
test: extract unit
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# Block benches at the crossing corners, outside CI
crossings: extract
	$(SIGNOFF) run signoff/crossings.toml

# Datasheet plots from the model bench's results of the last run
plots:
	$(PYTHON) -m pip install --quiet -e ".[plots]"
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
