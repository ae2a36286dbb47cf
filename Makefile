# lowrad: views, tests and sign-off
KIT ?= sky130
CELLS_sky130 := ratf2 sram6t ratf1 dice
CELLS_sg13g2 := ratf2 sram6t
CELLS := $(CELLS_$(KIT))
VENV := .venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Python with klayout.db, for the SG13G2 generators and lowrad netlist
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

.PHONY: all install views netlists layouts layouts-sky130 layouts-sg13g2 arrays arrays-sky130 \
  arrays-sg13g2 render size bench-size full-evaluations test pytest signoff \
  pytest-extracted pending shrink-sweep shrink-length rivals stretch clean

all: views

# Python environment
install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# Views from source
views: netlists layouts arrays

netlists: install
	$(PYTHON) -m lowrad netlist --kit $(KIT) --out-dir build/$(KIT)/netlist $(CELLS)
	$(PYTHON) -m lowrad array --kit $(KIT) --out-dir build/$(KIT)/netlist $(CELLS)

layouts: layouts-$(KIT)

layouts-sky130:
	mkdir -p build/$(KIT)
	for cell in $(CELLS); do \
	  LOWRAD_CELL=$$cell LOWRAD_SIZING=sizing/$(KIT)/$$cell.json LOWRAD_OUT=build/$(KIT) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(KIT)/build.tcl \
	    > build/$(KIT)/$$cell.magic.log 2>&1 \
	    || { tail -20 build/$(KIT)/$$cell.magic.log; exit 1; }; \
	done

# Mirrored 2x2 arrays of the built tiles, named as in cells/$(KIT)/CELL_2x2.spice
arrays: arrays-$(KIT)

arrays-sky130: layouts-sky130
	for cell in $(CELLS); do \
	  LOWRAD_CELL=$$cell LOWRAD_OUT=build/$(KIT) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(KIT)/array.tcl \
	    > build/$(KIT)/$${cell}_2x2.magic.log 2>&1 \
	    || { tail -20 build/$(KIT)/$${cell}_2x2.magic.log; exit 1; }; \
	done

# KLayout generators; signoff's drc runs the kit's deck on what they write
layouts-sg13g2:
	mkdir -p build/$(KIT)
	for cell in $(CELLS); do \
	  $(PYTHON_EXE) layout/$(KIT)/$$cell.py --out build/$(KIT) sizing/$(KIT)/$$cell.json || exit 1; \
	done

arrays-sg13g2: layouts-sg13g2
	for cell in $(CELLS); do \
	  $(PYTHON_EXE) layout/$(KIT)/array.py $$cell sizing/$(KIT)/$$cell.json --out build/$(KIT) || exit 1; \
	done

# Committed netlists, rendered again after a sizing change
render: install
	$(PYTHON) -m lowrad netlist --kit $(KIT) $(CELLS)
	$(PYTHON) -m lowrad array --kit $(KIT) $(CELLS)

# Sizing search of ratf2: about 20 minutes on 8 cores, resumed from
# build/sizing/ when stopped, then the committed netlists from its choice
SIZE_TRIALS ?= 250
SIZE_SEED ?= 1
SIZE_WORKERS ?= 8
size: install
	$(PYTHON) -m lowrad size ratf2 --kit $(KIT) --trials $(SIZE_TRIALS) --seed $(SIZE_SEED) \
	  --workers $(SIZE_WORKERS)
	$(MAKE) render

# Benchmark of the sizing search, into build/bench_size/; it gates nothing
BENCH_POINTS ?= 8
BENCH_WORKERS ?= 8
bench-size: install
	$(PYTHON) -m lowrad.bench_size --kit $(KIT) --points $(BENCH_POINTS) --workers $(BENCH_WORKERS)

# Full evaluations of the three fixed points that the sizing tests compare
# cheapest-first trials with; run again after a bench, wiring or space change
full-evaluations: install
	$(PYTHON) tests/cases/sizing/full_evaluations.py

# Test command: views and sign-off of both kits. A failed sign-off of the
# first kit still lets the second run, and make fails after both.
KITS := sky130 sg13g2
test:
	for kit in $(KITS); do $(MAKE) views KIT=$$kit || exit 1; done
	$(MAKE) pytest
	status=0; \
	for kit in $(KITS); do $(MAKE) signoff KIT=$$kit || status=1; done; \
	$(MAKE) pytest-extracted || status=1; \
	exit $$status

# One pytest worker for each CPU that the process may use
TEST_WORKERS ?= $(shell nproc)
pytest: install
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS)

# Tests on the netlists that signoff extracts, so after signoff
pytest-extracted: install
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) -m extracted

# The pending list is printed whatever the verdict, then the verdict decides
signoff:
	signoff run signoff/bitcell_$(KIT).toml; status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# The reference paper's Table 1, Table 2 and Figure 10 for ratf2, ratf1, dice and
# the own 6T, from the last make signoff and its extracted netlists, into doc/
RIVALS_RUN ?= make signoff and make rivals, commit not named
rivals: install
	$(PYTHON) -m lowrad.rivals --run "$(RIVALS_RUN)"

# Full forms of the benches that sign-off runs short (strike-read and
# strike-margin with both writes, double-node with every split and the curve,
# write with the WL level search), at every corner on the extracted netlists
# of the last make signoff; logs and figures in build/stretch/KIT/. A bench
# that fails does not stop the others, and make fails after all have run.
CORNERS := tt slow_hot fast_cold fast_hot
EXTRACTED := build/signoff/bitcell_$(KIT)/netlists
stretch: install
	@failed=""; \
	for corner in $(CORNERS); do \
	  for bench in strike-read strike-margin double-node write; do \
	    out=build/stretch/$(KIT)/$$corner/$$bench; mkdir -p $$out; \
	    nets="--netlist $(EXTRACTED)/ratf2.spice"; \
	    [ $$bench = write ] && nets="$$nets --netlist $(EXTRACTED)/sram6t.spice"; \
	    echo "== $(KIT) $$corner $$bench"; \
	    if $(PYTHON) -m lowrad bench $$bench --kit $(KIT) --corner $$corner $$nets --workdir $$out \
	        > $$out/figures.txt 2> $$out/bench.log; then \
	      cat $$out/figures.txt; \
	    else \
	      tail -3 $$out/bench.log; failed="$$failed $$corner/$$bench"; \
	    fi; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "stretch: failed:$$failed" >&2; exit 1; fi

# Retention with one switch narrowed to the kit minimum, into tests/cases/shrunk_switch/
shrink-sweep: install
	$(PYTHON) -m lowrad.shrink --kit $(KIT)

# Retention with one switch lengthened step by step (to 13 um in sky130, 18 um in sg13g2), into
# tests/cases/shrunk_switch/length_$(KIT).csv
SHRINK_SWITCH ?= spb
shrink-length: install
	$(PYTHON) -m lowrad.shrink --kit $(KIT) --length --switch $(SHRINK_SWITCH)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
