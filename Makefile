# an active venv is used as it is; otherwise make keeps its own in .venv
ifdef VIRTUAL_ENV
OWN_VENV :=
VENV := $(VIRTUAL_ENV)
PYTHON := $(VENV)/bin/python3
else
OWN_VENV := yes
VENV := $(CURDIR)/.venv
PYTHON := .venv/bin/python3
endif
.DEFAULT_GOAL := all

# signoff runs the benches as plain python3, so the venv must come first on PATH
export VIRTUAL_ENV := $(VENV)
export PATH := $(VENV)/bin:$(PATH)

# own venv, made before anything else and again when pyproject.toml changes
ifneq ($(OWN_VENV),)
ifneq ($(MAKECMDGOALS),clean)
include .venv/jelcal.mk
endif

# the venv sees the system site packages, so the machine's klayout module can serve
.venv/jelcal.mk: pyproject.toml
	rm -rf .venv
	python3 -m venv --system-site-packages .venv
	.venv/bin/python3 -m pip install -q --disable-pip-version-check -e '.[test]'
	.venv/bin/python3 -c 'import sys, klayout, numpy, pytest; print("python", sys.version.split()[0], "klayout", klayout.__version__, "numpy", numpy.__version__, "pytest", pytest.__version__)'
	touch $@

READY := $(shell [ -f .venv/jelcal.mk ] && [ ! pyproject.toml -nt .venv/jelcal.mk ] && echo yes)
else
READY := yes
endif

# while the own venv is missing or stale the list waits for make's restart, since the old venv may not run it
ifeq ($(READY),yes)
CELLS := $(shell $(PYTHON) -m jelcal list)
ifneq ($(.SHELLSTATUS),0)
$(error jelcal list failed: cells.toml cannot be read)
endif
LEAVES := $(shell $(PYTHON) -m jelcal list --primitive leaf)
endif

JELCAL := $(PYTHON) -m jelcal
SOURCES := cells.toml $(wildcard jelcal/*.py jelcal/layout/*.py)

GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)
SYM := $(CELLS:%=build/sym/%.sym)
EXT := $(CELLS:%=build/ext/%.spice)

.PHONY: all views check calibration test clean
all: $(GDS) $(SPICE) $(SYM) $(EXT)

build/gds/%.gds: $(SOURCES)
	$(JELCAL) gds $*

build/spice/%.spice: $(SOURCES)
	$(JELCAL) spice $*

build/sym/%.sym: $(SOURCES)
	$(JELCAL) sym $*

build/ext/%.spice: build/gds/%.gds
	$(JELCAL) ext $*

# leaf cells are drawn from the oscillator's schematic
$(LEAVES:%=build/gds/%.gds) $(LEAVES:%=build/spice/%.spice) $(LEAVES:%=build/sym/%.sym): blocks/calosc/calosc.spice

# copies under views/ are held to the built ones by signoff's rebuilt check
views: $(SPICE) $(SYM)
	mkdir -p views
	rm -f views/*.spice views/*.sym
	cp $(SPICE) $(SYM) views/

# centroid, dummy ring and guard ring of every built cell
check: $(GDS)
	$(JELCAL) check

# C-V fits, window, bank and switch constants at every oscillator corner; fails if the window moved
calibration: blocks/calosc/calosc.spice
	$(PYTHON) -m jelcal.calibration_report run -j 2 --out build/calibration/report.txt

test: check calibration
	$(PYTHON) -m pytest -q
	signoff run signoff/primitives.toml
	signoff run signoff/calosc.toml

clean:
	rm -rf build
