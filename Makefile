# nibblemux build
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export PDK := ihp-sg13g2

CELLS := dcl_buf dcl_bias tap_end dcl_fill_1 dcl_fill_2 dcl_fill_4
SITE := nibble_site
GDS := $(CELLS:%=build/gds/%.gds)
CDL := $(CELLS:%=build/views/cdl/%.cdl)
LEF := $(CELLS:%=build/views/lef/%.lef) build/views/lef/$(SITE).lef
LIBRARY := nibblemux/__init__.py nibblemux/rules.py nibblemux/layout.py nibblemux/fill.py rules/slice.toml

.PHONY: all gds cdl lef views check-slices check-mirror test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: gds cdl lef

gds: $(GDS)
cdl: $(CDL)
lef: $(LEF)

build/gds/%.gds: cells/%/layout.py $(LIBRARY)
	$(PYTHON) cells/$*/layout.py

# xschem is run one cell at a time, because runs started together can exit with no netlist
build/views/cdl/%.cdl: cells/$$*/$$*.sch cells/$$*/$$*.sym scripts/export_cdl.sh
	bash scripts/export_cdl.sh $* build/views/cdl

build/views/lef/%.lef: build/gds/%.gds cells/$$*/$$*.sym nibblemux/lef.py rules/slice.toml
	$(PYTHON) -m nibblemux.lef --out build/views/lef $*

build/views/lef/$(SITE).lef: $(GDS) nibblemux/lef.py rules/slice.toml
	$(PYTHON) -m nibblemux.lef --out build/views/lef $(CELLS)

# copy the built views over the committed ones
views: cdl lef
	mkdir -p views/cdl views/lef
	cp build/views/cdl/*.cdl views/cdl/
	cp build/views/lef/*.lef views/lef/

check-slices: gds
	$(PYTHON) -m nibblemux.check_slices $(GDS)

check-mirror: cdl
	$(PYTHON) -m nibblemux.mirror_check --cdl build/views/cdl

test: all check-slices check-mirror
	$(PYTHON) -m pytest -q tests
	signoff run signoff/nibblemux.toml

clean:
	rm -rf build
