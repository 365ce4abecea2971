# Bowl: `make library` draws every cell and writes its views into build/; `make check` runs the tests and sign-off.

PYTHON ?= python3
CELLS := $(notdir $(basename $(wildcard cells/bowl_*.py)))
SOURCES := $(wildcard bowl/*.py)
JOBS ?= $(shell nproc)

# stage NAME BOUND_SECONDS COMMAND: runs COMMAND and prints its time against the budget; a stage that
# fails or overruns its bound fails the target
define stage
	@start=$$(date +%s); $(3); status=$$?; elapsed=$$(( $$(date +%s) - start )); \
	verdict=$$( [ $$status -ne 0 ] && echo failed || { [ $$elapsed -gt $(2) ] && echo "over budget" || echo ok; } ); \
	printf 'stage  %-44s %5d s  (bound %4d s)  %s\n' "$(1)" $$elapsed $(2) "$$verdict" | tee -a build/stages.txt; \
	[ "$$verdict" = ok ]
endef

.PHONY: library views check test signoff picture clean

library: $(CELLS:%=build/stamp/%)

build/stamp/%: cells/%.py $(SOURCES)
	@mkdir -p build/stamp
	$(PYTHON) -m bowl.build --out build --lef build/lef --schematics build/cells --verilog build/verilog $<
	@touch $@

# copy the views just built over the committed ones
views: library
	cp build/lef/*.lef lef/
	cp build/cells/*.spice cells/
	cp build/verilog/*.v verilog/

check:
	@mkdir -p build && rm -f build/stages.txt
	$(call stage,unit tests,120,$(PYTHON) -m pytest -q tests)
	$(call stage,drawing every cell and its views,60,$(MAKE) --no-print-directory -j$(JOBS) library)
	$(call stage,signoff run with its faults,1800,signoff run signoff/bowl.toml)

test:
	$(PYTHON) -m pytest -q tests

signoff: library
	signoff run signoff/bowl.toml

# the template drawing for doc/template.rst, rendered by KLayout from bowl_ptm_1's GDS
picture: build/doc/bowl_ptm_1.png

build/doc/%.png: build/stamp/% doc/render.py
	@mkdir -p build/doc
	$(PYTHON) doc/render.py build/gds/$*.gds $@

clean:
	rm -rf build
