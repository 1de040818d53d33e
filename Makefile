VENV := .venv
PYTHON ?= $(VENV)/bin/python
# the project root comes first on the path, so a copy of the project runs its own knoll
KNOLL = PYTHONPATH=$(CURDIR) $(PYTHON) -m knoll.cli

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

# a PYTHON given on the command line is used as it stands
SETUP := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)

SOURCES := $(wildcard knoll/*.py knoll/templates/*.j2 cells/*.toml)
DESIGNS := design/shifters.csv design/isolation.csv design/held_out.toml
CONFIGS := signoff/shifters.toml signoff/isolation.toml

.PHONY: libs design samples check test selftest converge prove signoff pending fault-build clean

# the default build: training rows, a model per cell, and the libraries written from the models
# at the PDK's own pair, the 1.20 V low rail and every held-out pair
libs: build/lib.stamp

build/train.stamp: $(SETUP) $(SOURCES) $(DESIGNS)
	$(KNOLL) train --family shifters
	$(KNOLL) train --family isolation
	@mkdir -p build && touch $@

build/lib.stamp: build/train.stamp
	$(KNOLL) fit --family shifters
	$(KNOLL) fit --family isolation
	$(KNOLL) lib --family shifters
	$(KNOLL) lib --family isolation
	@touch $@

# the committed design CSVs, written afresh from the lattice, the held-out pairs and the seed
design: $(SETUP)
	$(KNOLL) design --family shifters
	$(KNOLL) design --family isolation

# committed copies of the built libraries, which signoff holds to the next build
samples: libs
	mkdir -p samples/shifters samples/isolation
	rm -f samples/shifters/*.lib samples/isolation/*.lib
	cp build/lib/shifters/*.lib samples/shifters/
	cp build/lib/isolation/*.lib samples/isolation/

# one cell at one corner on the direct grid, for a planted fault
fault-build:
	@test -n "$(FAMILY)" -a -n "$(CELL)" -a -n "$(CORNER)" || { echo "fault-build needs FAMILY, CELL and CORNER"; exit 2; }
	$(KNOLL) characterise --family $(FAMILY) --cell $(CELL) --corner $(CORNER)
	$(KNOLL) merge --family $(FAMILY) --cell $(CELL) --corner $(CORNER)

# TESTS narrows the run to some test files
test:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q $(TESTS)

# known answers of the measurement path, and step convergence of every arc class
selftest:
	$(KNOLL) selftest

converge:
	$(KNOLL) converge

# direct runs at every corner of the default build against the written libraries, then the energies at the
# PDK's own pair beside the PDK's tables, for information
prove: libs
	$(KNOLL) prove
	$(KNOLL) kit-energy

signoff: libs
	@status=0; for config in $(CONFIGS); do \
		started=$$(date +%s); \
		signoff run $$config || status=1; \
		echo "signoff: $$config took $$(( $$(date +%s) - started )) s"; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the proof runs before the tests, so that the copies that tests make of the project find its
# ngspice rows in the cache
check: libs
	@status=0; \
	for part in selftest prove test signoff; do \
		started=$$(date +%s); \
		$(MAKE) --no-print-directory $$part || status=1; \
		echo "check: $$part took $$(( $$(date +%s) - started )) s"; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
