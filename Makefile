PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables netlists stimulus cases generated layout sim checkerboard crossings test pytest signoff clean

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

# Each block's shortest bench once at the crossings of the specification's ranges, outside CI.
crossings: generated
	$(PYTHON) -m biolat.crossings --out build/crossings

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
