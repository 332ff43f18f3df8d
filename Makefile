# nibblemux build
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export PDK := ihp-sg13g2

TABLE ?= cells/library.toml
CELLS := $(shell $(PYTHON) -m nibblemux.cells names --table $(TABLE))
ifeq ($(CELLS),)
$(error $(TABLE) cannot be read; see python3 -m nibblemux.cells names --table $(TABLE))
endif
SITE := nibble_site
GDS := $(CELLS:%=build/gds/%.gds)
CDL := $(CELLS:%=build/views/cdl/%.cdl)
LEF := $(CELLS:%=build/views/lef/%.lef) build/views/lef/$(SITE).lef
LIBRARY := cells/library.toml nibblemux/cells.py nibblemux/__init__.py nibblemux/rules.py nibblemux/layout.py nibblemux/fill.py rules/slice.toml
CORNERS := tt_1p20V_25C ss_1p08V_125C
LIB := $(CORNERS:%=build/views/lib/nibblemux_%.lib)
ARCS := $(shell $(PYTHON) -m nibblemux.cells arcs --table $(TABLE))
CONSTRAINTS := $(shell $(PYTHON) -m nibblemux.cells constraints --table $(TABLE))
BIAS_CELLS := $(shell $(PYTHON) -m nibblemux.cells bias --table $(TABLE))
CHARACTERISER := nibblemux/characterise.py nibblemux/cells.py $(TABLE) signoff/nibblemux.toml build/extracted/stamp

.PHONY: all gds cdl lef lib verilog rated-load views check-slices check-mirror block corners datasheets test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: gds cdl lef lib verilog rated-load

gds: $(GDS)
cdl: $(CDL)
lef: $(LEF)

build/gds/%.gds: cells/%/layout.py $(LIBRARY)
	$(PYTHON) cells/$*/layout.py

# xschem runs one cell at a time under a lock, even with make -j, because runs started together can exit with no netlist
build/views/cdl/%.cdl: cells/$$*/$$*.sch cells/$$*/$$*.sym scripts/export_cdl.sh
	@mkdir -p build
	flock build/xschem.lock bash scripts/export_cdl.sh $* build/views/cdl

build/views/lef/%.lef: build/gds/%.gds cells/$$*/$$*.sym nibblemux/lef.py rules/slice.toml cells/library.toml
	$(PYTHON) -m nibblemux.lef --out build/views/lef $*

build/views/lef/$(SITE).lef: $(GDS) nibblemux/lef.py rules/slice.toml
	$(PYTHON) -m nibblemux.lef --out build/views/lef $(CELLS)

# extract the netlists that the characteriser and signoff simulate
build/extracted/stamp: $(GDS) $(CDL)
	signoff extract signoff/nibblemux.toml $(CELLS)
	touch $@

# rated bias load of dcl_bias, from the widest gate slice
rated-load: build/rated_load.inc
build/rated_load.inc: build/extracted/stamp nibblemux/rated_load.py $(LEF)
	$(PYTHON) -m nibblemux.rated_load --out $@

# characterise each edge of each arc at each corner, one ngspice run each
define edge_rule
build/char/$(1)/$(2)_$(3).json: $$(CHARACTERISER)
	@mkdir -p $$(dir $$@)
	$$(PYTHON) -m nibblemux.characterise $(2) $(1) $(3) --out $$@ --table $$(TABLE)
endef
$(foreach corner,tt ss,$(foreach arc,$(ARCS),$(foreach edge,rise fall,$(eval $(call edge_rule,$(corner),$(arc),$(edge))))))

# search the setup and hold of each data edge and the least pulse of each latch at each corner
define constraint_rule
build/char/$(1)/$(2).json: nibblemux/constraints.py $$(CHARACTERISER)
	@mkdir -p $$(dir $$@)
	$$(PYTHON) -m nibblemux.constraints $(2) $(1) --out $$@ --table $$(TABLE)
endef
$(foreach corner,tt ss,$(foreach run,$(CONSTRAINTS),$(eval $(call constraint_rule,$(corner),$(run)))))

# measure the pin capacitance of the bias cell at each corner
build/char/%.pins.json: nibblemux/bias_pins.py $(CHARACTERISER)
	@mkdir -p $(dir $@)
	$(PYTHON) -m nibblemux.bias_pins $(basename $(notdir $*)) $(notdir $(patsubst %/,%,$(dir $*))) --out $@

lib: $(LIB)
build/views/lib/nibblemux_%.lib: nibblemux/liberty.py nibblemux/cells.py $(TABLE) $(LEF) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).sym)
	$(PYTHON) -m nibblemux.liberty $(firstword $(subst _, ,$*)) --out $@ --table $(TABLE)
build/views/lib/nibblemux_tt_1p20V_25C.lib: $(foreach arc,$(ARCS),build/char/tt/$(arc)_rise.json build/char/tt/$(arc)_fall.json) \
	$(CONSTRAINTS:%=build/char/tt/%.json) $(BIAS_CELLS:%=build/char/tt/%.pins.json)
build/views/lib/nibblemux_ss_1p08V_125C.lib: $(foreach arc,$(ARCS),build/char/ss/$(arc)_rise.json build/char/ss/$(arc)_fall.json) \
	$(CONSTRAINTS:%=build/char/ss/%.json) $(BIAS_CELLS:%=build/char/ss/%.pins.json)

verilog: build/views/verilog/stamp
build/views/verilog/stamp: build/views/lib/nibblemux_tt_1p20V_25C.lib nibblemux/verilog.py $(TABLE)
	$(PYTHON) -m nibblemux.verilog $< --out build/views/verilog --table $(TABLE)
	touch $@

# copy the built views over the committed ones
views: cdl lef lib verilog rated-load
	mkdir -p views/cdl views/lef views/lib views/verilog
	cp build/views/cdl/*.cdl views/cdl/
	cp build/views/lef/*.lef views/lef/
	cp build/views/lib/*.lib views/lib/
	cp build/views/verilog/*.v views/verilog/
	cp build/rated_load.inc benches/rated_load.inc

# place and route the demonstration block, then stream it out with the slices' layouts
BLOCK := build/block/mux2_bus
block: $(BLOCK).gds
$(BLOCK).odb $(BLOCK).def &: blocks/mux2_bus/flow.tcl blocks/mux2_bus/mux2_bus.v $(LEF) $(LIB)
	@mkdir -p $(dir $@)
	openroad -no_init -exit -threads 2 -log $(BLOCK).log blocks/mux2_bus/flow.tcl
$(BLOCK).gds: $(BLOCK).def blocks/mux2_bus/stream.py $(GDS)
	$(PYTHON) blocks/mux2_bus/stream.py --def $(BLOCK).def --out $@

# run the benches at every process corner and temperature, one ngspice thread a run
CORES ?= 2
MAKE_START := $(shell date +%s)
corners: build/extracted/stamp
	$(PYTHON) -m nibblemux.corners --cores $(CORES) --since $(MAKE_START)
	$(MAKE) datasheets

# datasheet pages of every cell from the committed views, the corner figures and the kit's Liberty
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
DATASHEET_INPUTS := nibblemux/datasheet.py nibblemux/libread.py nibblemux/liberty.py nibblemux/cells.py nibblemux/characterise.py \
	cells/library.toml signoff/nibblemux.toml rules/slice.toml $(foreach cell,$(CELLS),cells/$(cell)/$(cell).sym) \
	$(CELLS:%=views/lef/%.lef) $(CORNERS:%=views/lib/nibblemux_%.lib) doc/corners/figures.csv doc/corners/load_curve.csv \
	$(foreach corner,typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C,$(KIT_LIB)/sg13g2_stdcell_$(corner).lib)
datasheets: $(DATASHEET_INPUTS)
	$(PYTHON) -m nibblemux.datasheet --out doc/datasheets --readme README.md

check-slices: gds
	$(PYTHON) -m nibblemux.check_slices $(GDS)

check-mirror: cdl
	$(PYTHON) -m nibblemux.mirror_check --cdl build/views/cdl

# build, route the block, test and sign off, each step timed, with one job a core
# The tests that share a fixed folder carry an xdist group, so pytest needs --dist loadgroup.
JOBS ?= $(shell nproc)
test:
	bash scripts/timed.sh build $(MAKE) -j$(JOBS) all check-slices check-mirror
	bash scripts/timed.sh block $(MAKE) block
	bash scripts/timed.sh pytest $(PYTHON) -m pytest -q -n $(JOBS) --dist loadgroup tests
	bash scripts/timed.sh signoff signoff run signoff/nibblemux.toml

clean:
	rm -rf build

# highest PRBS7 rate of a chain of each gate, searched outside CI because it takes many runs;
# name a gate without a layout in TOGGLE_SCHEMATIC to search it on its exported schematic
TOGGLE_GATES ?= dcl_buf dcl_mux2 dcl_latch
TOGGLE_SCHEMATIC ?=
.PHONY: toggle
toggle: build/extracted/stamp
	$(PYTHON) -m nibblemux.toggle_table --cores $(CORES) --gates $(TOGGLE_GATES) $(if $(TOGGLE_SCHEMATIC),--schematic $(TOGGLE_SCHEMATIC))
