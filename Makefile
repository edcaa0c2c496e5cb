# ============================================================================
# Makefile: Parlad design, simulation and sign-off
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export TMPDIR ?= /tmp

.PHONY: all typical gmid design netlists sizing check-netlists layout test unit signoff clean

all: typical

# ---------------------------------------------------------------- design steps
gmid: build/gmid/sg13_hv_nmos_tt.csv

build/gmid/sg13_hv_nmos_tt.csv: parlad/gmid.py parlad/spice.py
	$(PYTHON) -m parlad.gmid --out build/gmid --jobs 4

design:
	$(PYTHON) -m parlad.design --json build/design.json

# INT1 is drawn by a script; the GDS is built here and never committed.
layout: build/layout/int1.gds

build/layout/int1.gds: layout/int1.py layout/pcells.py parlad/design.py parlad/netlist.py circuits/ota.spice circuits/cmfb.spice circuits/tgate.spice circuits/trimcap.spice
	$(PYTHON) layout/int1.py --out build/layout
	$(PYTHON) layout/rules.py build/layout/int1.gds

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
typical: gmid design check-netlists layout
	$(SIGNOFF) sim signoff/parlad.toml response --corner tt --samples 0
	@cat build/signoff/parlad.sim.response/spec/table.md

# ---------------------------------------------------------------- tests and sign-off
unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for c in $(CONFIGS); do echo "== $(SIGNOFF) run $$c"; $(SIGNOFF) run $$c || status=1; done; exit $$status

test: gmid check-netlists layout unit signoff

clean:
	rm -rf build
