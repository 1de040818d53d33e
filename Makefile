VENV := .venv
PYTHON ?= $(VENV)/bin/python
# the project root comes first on the path, so a copy of the project runs its own knoll
KNOLL = PYTHONPATH=$(CURDIR) $(PYTHON) -m knoll.cli

# corners of the default build, listed by knoll once its packages are installed; make
# reads the list after building it, so a fresh clone needs no setup step
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include build/corners.mk
endif

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

# a PYTHON given on the command line is used as it stands
SETUP := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)

build/corners.mk: $(SETUP) knoll/family.py
	@mkdir -p build
	@shifters=$$($(KNOLL) corners shifters) && isolation=$$($(KNOLL) corners isolation) && \
	test -n "$$shifters" -a -n "$$isolation" && \
	printf 'SHIFTERS := %s\nISOLATION := %s\n' "$$shifters" "$$isolation" > $@

LIBS := $(SHIFTERS:%=build/lib/shifters/knoll_shifters_%.lib) \
        $(ISOLATION:%=build/lib/isolation/knoll_isolation_%.lib)
SOURCES := $(wildcard knoll/*.py knoll/templates/*.j2 cells/*.toml)
DESIGNS := design/shifters.csv design/isolation.csv design/held_out.toml
CONFIGS := signoff/shifters.toml signoff/isolation.toml

.PHONY: libs design samples check test selftest converge signoff pending fault-build clean

libs: $(LIBS) build/train.stamp

build/lib/fragments.stamp: $(SOURCES)
	$(KNOLL) characterise
	@touch $@

build/lib/shifters/knoll_shifters_%.lib: build/lib/fragments.stamp
	$(KNOLL) merge --family shifters --corner $*

build/lib/isolation/knoll_isolation_%.lib: build/lib/fragments.stamp
	$(KNOLL) merge --family isolation --corner $*

# the training rows of each family; the count table reads the tables written above
build/train.stamp: build/lib/fragments.stamp $(DESIGNS)
	$(KNOLL) train --family shifters
	$(KNOLL) train --family isolation
	@touch $@

# the committed design CSVs, written afresh from the lattice, the held-out pairs and the seed
design: $(SETUP)
	$(KNOLL) design --family shifters
	$(KNOLL) design --family isolation

# committed copies of the built libraries, which signoff holds to the next build
samples: libs
	mkdir -p samples/shifters samples/isolation
	cp build/lib/shifters/*.lib samples/shifters/
	cp build/lib/isolation/*.lib samples/isolation/

# one cell at one corner, for a planted fault
fault-build:
	@test -n "$(FAMILY)" -a -n "$(CELL)" -a -n "$(CORNER)" || { echo "fault-build needs FAMILY, CELL and CORNER"; exit 2; }
	$(KNOLL) characterise --family $(FAMILY) --cell $(CELL) --corner $(CORNER)
	$(KNOLL) merge --family $(FAMILY) --corner $(CORNER)

# TESTS narrows the run to some test files
test:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q $(TESTS)

# known answers of the measurement path, and step convergence of every arc class
selftest:
	$(KNOLL) selftest

converge:
	$(KNOLL) converge

signoff: libs
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: libs
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory selftest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
