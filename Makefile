PYTHON ?= python3
JELCAL := $(PYTHON) -m jelcal
CELLS := $(shell $(JELCAL) list)
ifneq ($(.SHELLSTATUS),0)
$(error jelcal list failed: cells.toml cannot be read)
endif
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

# copies under views/ are held to the built ones by signoff's rebuilt check
views: $(SPICE) $(SYM)
	mkdir -p views
	rm -f views/*.spice views/*.sym
	cp $(SPICE) $(SYM) views/

# centroid, dummy ring and guard ring of every built cell
check: $(GDS)
	$(JELCAL) check

# C-V fits, window, bank and switch constants at every oscillator corner; fails if the window moved
calibration: views/jc_mosarray_n_w10l10_r5c7.spice
	$(PYTHON) -m jelcal.calibration_report run -j 2 --out build/calibration/report.txt

test: check calibration
	$(PYTHON) -m pytest -q
	signoff run signoff/primitives.toml
	signoff run signoff/calosc.toml

clean:
	rm -rf build
