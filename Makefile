# Bowl: `make library` draws every cell, characterises it and writes its views into build/;
# `make check` runs the tests, the library and sign-off.

PYTHON ?= python3
# where this kind of machine keeps the kit and the flow, unless the environment says otherwise
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
# the cells that take longest to route start first, so that a parallel make ends sooner
SLOWEST := bowl_xor2dr_1 bowl_and2dr_1
CELLS := $(SLOWEST) $(filter-out $(SLOWEST),$(notdir $(basename $(wildcard cells/bowl_*.py))))
LOGIC := $(shell grep -L '^KIND' cells/bowl_*.py)
SOURCES := $(wildcard bowl/*.py)
CORNERS ?= tt,ss
JOBS ?= $(shell nproc)

# stage NAME BOUND_SECONDS COMMAND: runs COMMAND and prints its time against the budget; a stage that
# fails or overruns its bound fails the target
define stage
	@start=$$(date +%s); $(3); status=$$?; elapsed=$$(( $$(date +%s) - start )); \
	verdict=$$( [ $$status -ne 0 ] && echo failed || { [ $$elapsed -gt $(2) ] && echo "over budget" || echo ok; } ); \
	printf 'stage  %-44s %5d s  (bound %4d s)  %s\n' "$(1)" $$elapsed $(2) "$$verdict" | tee -a build/stages.txt; \
	[ "$$verdict" = ok ]
endef

.PHONY: library drawing liberty views check test signoff figures picture study tune tune-beside check-tune clean

library: drawing liberty

drawing: $(CELLS:%=build/stamp/%)

build/stamp/%: cells/%.py $(SOURCES)
	@mkdir -p build/stamp
	$(PYTHON) -m bowl.build --only gds,schematic,lef --out build --lef build/lef --schematics build/cells $<
	@touch $@

# Liberty at every corner and the Verilog models with their delays, from the netlists that signoff extracts
liberty: build/stamp/liberty

build/stamp/liberty: $(CELLS:%=build/stamp/%)
	signoff extract signoff/bowl.toml $(notdir $(basename $(LOGIC)))
	$(PYTHON) -m bowl.characterise --corners $(CORNERS) --out build/lib --verilog build/verilog $(LOGIC)
	@touch $@

# copy the views just built over the committed ones
views: library
	cp build/lef/*.lef lef/
	cp build/cells/*.spice build/cells/*.rows cells/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

check:
	@mkdir -p build && rm -f build/stages.txt
	$(call stage,drawing every cell and its views,60,$(MAKE) --no-print-directory -j$(JOBS) drawing)
	$(call stage,signoff extract and characterisation at tt and ss,900,$(MAKE) --no-print-directory liberty)
	$(call stage,routed block Verilog to GDS and extraction,300,$(MAKE) --no-print-directory block)
	$(call stage,implant check of cell pairs and the block,60,$(MAKE) --no-print-directory implants)
	$(call stage,counter bench on the extracted block at tt and ss,900,$(MAKE) --no-print-directory counter-bench)
	$(call stage,unit tests,120,$(PYTHON) -m pytest -q tests)
	$(call stage,the optimum proof (make check-tune),900,$(MAKE) --no-print-directory check-tune)
	$(call stage,signoff run with its faults,900,signoff run signoff/bowl.toml)

test:
	$(PYTHON) -m pytest -q tests

signoff: library
	signoff run signoff/bowl.toml

# doc/cells.csv: each cell's figures beside its sky130_fd_sc_hd equivalent, at tt
figures: library
	$(PYTHON) -m bowl.figures --out doc/cells.csv $(LOGIC)

# doc/study.csv and its plots in build/doc: bowl_ptm_1 redrawn at every size of the four fine-tuning sweeps,
# each variant signed off for drc and lvs, extracted and simulated at tt and ss in build/study
study: drawing
	signoff extract signoff/bowl.toml bowl_ptm_1
	$(PYTHON) -m bowl.study --out doc/study.csv --plots build/doc

# doc/tune.csv: each logic cell of TUNE redrawn at every point of its grid, signed off for drc and lvs,
# extracted and simulated at tt and ss in build/tune, and ranked. bowl_ptm_1 goes first, because it is the FO4
# load of the others: its chosen sizes go into its description and `make views` before the rest are tuned.
TUNE ?= bowl_ptm_1 bowl_xor2dr_1 bowl_and2dr_1

tune: drawing
	signoff extract signoff/bowl.toml bowl_ptm_1
	$(PYTHON) -m bowl.tune --out doc/tune.csv $(TUNE:%=cells/%.py)

# the tuning loop's choice proven by re-simulation: each tuned cell's chosen point, its grid neighbours and the
# candidates tied with it, redrawn and extracted in build/check_tune and run at tt and ss on the plain FO4 decks
# of benches/, then set against doc/tune.csv
check-tune: liberty
	$(PYTHON) -m bowl.proof $(TUNE:%=cells/%.py)

# doc/tune_beside.csv: the library's tuned cells beside their first sizes (their descriptions at FIRST) and the
# kit's cells, on the loop's bench
FIRST ?= 0e5d1b7

tune-beside: liberty
	$(PYTHON) -m bowl.tune --beside $(FIRST) --out doc/tune_beside.csv $(TUNE:%=cells/%.py)

# the template drawing for doc/template.rst, rendered by KLayout from bowl_ptm_1's GDS
picture: build/doc/bowl_ptm_1.png

build/doc/%.png: build/stamp/% doc/render.py
	@mkdir -p build/doc
	$(PYTHON) doc/render.py build/gds/$*.gds $@

clean:
	rm -rf build

.PHONY: platform block counter counter_a counter_b counter-bench implants

# the OpenROAD platform of our cells in build/platform/bowl, with the kit's technology LEF and the
# flow's KLayout layer files copied in
platform: drawing
	flow/platform/assemble.sh build/platform/bowl

# route NAME: the design of flow/NAME, placed and routed by OpenROAD-flow-scripts from Verilog to GDS, afresh
# into build/NAME
define route
	rm -rf build/$(1)
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/$(1)/config.mk \
	    WORK_HOME=$(CURDIR)/build/$(1) PLATFORM_DIR=$(CURDIR)/build/platform/bowl NUM_CORES=$(shell nproc)
endef

# extract NAME: the routed bowl_counter of build/NAME extracted by Magic with its wiring's capacitance into
# build/NAME/extracted/bowl_counter.spice, for the counter deck
define extract
	mkdir -p build/$(1)/extracted
	cd build/$(1)/extracted && EXTRACT_GDS=$(CURDIR)/build/$(1)/results/bowl/bowl_counter/base/6_final.gds \
	    EXTRACT_TOP=bowl_counter EXTRACT_VERILOG=$(CURDIR)/flow/$(1)/bowl_counter.v \
	    magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    $(CURDIR)/flow/extract.tcl < /dev/null > extract.log
endef

# the counter bench of flow/block, which sign-off's routed check judges
block: platform
	$(call route,block)
	$(call extract,block)

# circuits A (no delay cells) and B (the block's counter) of the counter deck, each on the same bench, routed,
# extracted and simulated at tt and ss into doc/counter.csv, with their superimposed waveforms in build/doc;
# outside CI
counter: counter_a counter_b
	$(PYTHON) -m bowl.counter --circuits A=build/counter_a/extracted/bowl_counter.spice \
	    B=build/counter_b/extracted/bowl_counter.spice --table doc/counter.csv --plots build/doc --out build/counter

# the counter deck on the routed block at tt and ss; sign-off can't run a bench on a block, so this run stands
# in for its counter rows
counter-bench:
	$(PYTHON) -m bowl.counter build/block/extracted/bowl_counter.spice --out build/counter/block

counter_a counter_b: platform
	$(call route,$@)
	$(call extract,$@)

# our own deck for n/psd.7 and nsdm over psdm, which the kit's decks leave out: every cell against every other
# across both rails, and the routed block
BLOCK_GDS := build/block/results/bowl/bowl_counter/base/6_final.gds

implants:
	$(PYTHON) -m bowl.implants --pairs $(CELLS:%=build/gds/%.gds)
	$(PYTHON) -m bowl.implants --block $(BLOCK_GDS)
