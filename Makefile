# ============================================================================
# Makefile: Parlad design, simulation and sign-off
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export TMPDIR ?= /tmp

.PHONY: all typical gmid design netlists sizing check-netlists layout model-thd model-spectrum logic flow speed test unit signoff clean

all: typical

# ---------------------------------------------------------------- design steps
gmid: build/gmid/sg13_hv_nmos_tt.csv

build/gmid/sg13_hv_nmos_tt.csv: parlad/gmid.py parlad/spice.py
	$(PYTHON) -m parlad.gmid --out build/gmid --jobs 4

design:
	$(PYTHON) -m parlad.design --json build/design.json

# INT1 is drawn by a script; the GDS is built here and never committed. Its
# extraction is simulated with the fingers of each transistor merged.
layout: build/extracted/int1_merged.spice

build/layout/int1.gds: layout/int1.py layout/pcells.py parlad/design.py parlad/netlist.py circuits/ota.spice circuits/cmfb.spice circuits/tgate.spice circuits/trimcap.spice
	$(PYTHON) layout/int1.py --out build/layout
	$(PYTHON) layout/rules.py build/layout/int1.gds

build/extracted/int1_merged.spice: build/layout/int1.gds layout/merge_fingers.py circuits/int1.spice
	$(SIGNOFF) extract layout/extract.toml int1
	$(PYTHON) layout/merge_fingers.py build/extracted/int1.spice $@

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

# ---------------------------------------------------------------- long records on the model
model-thd:
	$(PYTHON) -m parlad.model thd --corner ss_cold --out build/model

model-spectrum:
	$(PYTHON) -m parlad.model spectrum --corner tt --out build/model

# ---------------------------------------------------------------- trim register
logic:
	SIGNOFF_DIR=build/logic $(PYTHON) -m parlad.logic

flow:
	$(PYTHON) -m parlad.flow --work $(TMPDIR)/parlad-flow

# ---------------------------------------------------------------- cost of a whole-filter transient
# Runs the response, THD and trim decks of REFERENCE and of HEAD side by side
# in their own work trees and prints each cpu_s, the ratio and every figure.
REFERENCE ?= 728a0a9
speed:
	$(PYTHON) -m parlad.speed --old $(REFERENCE) --new HEAD --out build/speed

# ---------------------------------------------------------------- tests and sign-off
unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side: INT1 alone takes a few minutes, the
# filter most of an hour. Each log is printed once its run ends.
signoff:
	@mkdir -p build/logs; status=0; pids=""; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); $(SIGNOFF) run $$c > build/logs/signoff-$$n.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for p in $$pids; do wait $$p || status=1; done; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== $(SIGNOFF) run $$c"; cat build/logs/signoff-$$n.log; done; \
	echo "== CPU of every whole-filter transient (cpu_s) and its stops"; \
	$(PYTHON) -m parlad.cost build/signoff/parlad || status=1; \
	echo "== open items (signoff/pending)"; cat signoff/pending || status=1; \
	exit $$status

test: gmid check-netlists layout unit signoff

clean:
	rm -rf build
