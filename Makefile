SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS ?= $(basename $(notdir $(wildcard mag/*.mag)))
CONFIG := signoff/ifstack.toml

.PHONY: all views mag install study study-extracted study-models study-models-extracted test tests signoff clean

all: views install

# gds, ext2spice with parasitics and lef, one magic session a cell
views: $(foreach c,$(CELLS),build/gds/$(c).gds) build/lef/ifstack_site.lef

build/gds/%.gds: mag/%.mag tcl/views.tcl
	@mkdir -p build/log
	$(MAGIC) tcl/views.tcl $* > build/log/views_$*.log 2>&1 || { tail -20 build/log/views_$*.log; exit 1; }
	@grep -q "^MACRO $*" build/lef/$*.lef
	@test -s build/pex/$*.spice

build/lef/ifstack_site.lef: tcl/site_lef.tcl spec/template.tcl
	@mkdir -p build/lef
	tclsh tcl/site_lef.tcl $@

# rewrite the layouts that a generator paints
mag:
	@mkdir -p build/log
	for gen in $(foreach c,$(CELLS),$(wildcard mag/gen/$(c).tcl)); do \
	    $(MAGIC) $$gen > build/log/gen_$$(basename $$gen .tcl).log 2>&1 || exit 1; \
	done

# schematic stress study of the stacked converter, both specification corners
study:
	tclsh tcl/study.tcl -corners "typ slow" -cases all cdl/LS_STK_1.cdl

# the same study on the netlist that signoff extracts from the layout
study-extracted:
	signoff extract $(CONFIG) LS_STK_1
	tclsh tcl/study.tcl -netlist build/extracted/LS_STK_1.spice -corners "typ slow" -cases all cdl/LS_STK_1.cdl

# every model corner at -40 C and 125 C, at the stated maximum supply
study-models:
	tclsh tcl/study.tcl -corners models -cases all cdl/LS_STK_1.cdl

study-models-extracted:
	signoff extract $(CONFIG) LS_STK_1
	tclsh tcl/study.tcl -netlist build/extracted/LS_STK_1.spice -corners models -cases all cdl/LS_STK_1.cdl

# committed copies of the built abstracts
install: views
	cp build/lef/ifstack_site.lef $(foreach c,$(CELLS),build/lef/$(c).lef) lef/

test: tests signoff

tests: views
	tclsh tests/all.tcl

signoff: views
	signoff run $(CONFIG)

clean:
	rm -rf build
