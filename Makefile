# ============================================================================
# Makefile: Parlad design, simulation and sign-off
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export TMPDIR ?= /tmp

.PHONY: all typical gmid design netlists sizing check-netlists test unit signoff clean

all: typical

# ---------------------------------------------------------------- design steps
gmid: build/gmid/sg13_hv_nmos_tt.csv

build/gmid/sg13_hv_nmos_tt.csv: parlad/gmid.py parlad/spice.py
	$(PYTHON) -m parlad.gmid --out build/gmid --jobs 4

design:
	$(PYTHON) -m parlad.design --json build/design.json

netlists:
	$(PYTHON) -m parlad.netlist

sizing:
	$(PYTHON) -m parlad.sizing

# The integrator netlists are generated; this fails if the committed copies differ.
check-netlists:
	rm -rf build/netcheck && mkdir -p build/netcheck
	$(PYTHON) -m parlad.netlist --out build/netcheck > /dev/null
	for f in build/netcheck/*.spice; do cmp $$f circuits/$$(basename $$f) || exit 1; done

# ---------------------------------------------------------------- the filter at typical
typical: gmid design check-netlists
	$(SIGNOFF) sim signoff/parlad.toml response --corner tt --samples 0
	@cat build/signoff/parlad.sim.response/spec/table.md

# ---------------------------------------------------------------- tests and sign-off
unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for c in $(CONFIGS); do echo "== $(SIGNOFF) run $$c"; $(SIGNOFF) run $$c || exit 1; done

test: gmid check-netlists unit signoff

clean:
	rm -rf build
