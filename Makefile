PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables netlists stimulus cases generated layout sim checkerboard crossings test pytest signoff clean plots

all: generated tables

tables:
	$(PYTHON) -m biolat.tables --out build/tables

netlists:
	$(PYTHON) -m biolat.netlist --out cells

stimulus:
	$(PYTHON) -m biolat.stimulus --out benches

cases:
	$(PYTHON) tests/cases/make_cases.py

# Generated files are committed; rebuilding them must change nothing.
generated: netlists stimulus cases
	git diff --exit-code -- cells benches tests/cases

layout:
	$(PYTHON) layout/slice.py --out build/gds/slice.gds

sim: generated
	signoff sim signoff/biolat.toml read --corner tt

checkerboard: generated
	signoff sim signoff/biolat.toml checkerboard --corner tt

# Each block's shortest bench once at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := latch decoder control bitcell_write snm slice offset droop
CROSSINGS := ss:temp=105 sf:temp=-40 ff:vdd=1.62 fs:vdd=1.98

crossings: generated layout
	@mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; at=$${crossing#*:}; name=$$corner.$$(echo $$at | tr = _); \
	  signoff sim signoff/biolat.toml $(CROSSING_BENCHES) --corner $$corner --at $$at --samples 0 \
	    --out build/crossings/$$name > build/crossings/$$name.log 2>&1; status=$$?; \
	  cat build/crossings/$$name.log; [ $$status -eq 0 ] || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: generated layout
	@echo "Open items (signoff/pending):"; cat signoff/pending; echo
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: tables pytest signoff

clean:
	rm -rf build

# Datasheet curves in doc/ from the bench runs that exist, outside CI
plots:
	$(PYTHON) -m biolat.plots all
