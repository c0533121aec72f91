SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS ?= $(basename $(notdir $(wildcard mag/*.mag)))
CONFIG := signoff/ifstack.toml
CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBS := $(foreach c,$(CORNERS),build/lib/ifstack_$(c).lib)
JOBS ?= 4

.PHONY: all views mag lib verilog datasheets install study study-extracted study-models study-models-extracted test tests signoff clean

all: views lib install verilog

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

# netlists that signoff simulates, and the Liberty of both corners from them. Liberty stays out of
# make views, so that a planted fault never rebuilds it.
build/extracted/%.spice: mag/%.mag cdl/%.cdl
	signoff extract $(CONFIG) $* --out build/signoff/extract.$* > /dev/null

lib: $(LIBS)

$(LIBS) &: $(foreach c,$(CELLS),build/extracted/$(c).spice build/lef/$(c).lef) tcl/char.tcl tcl/study.tcl spec/cells.tcl signoff/ifstack.limits.toml
	tclsh tcl/char.tcl -cells "$(CELLS)" -jobs $(JOBS)

build/lef/%.lef: build/gds/%.gds ;

# verilog views from the committed typical library
verilog: lib/ifstack_typ_1p20V_25C.lib tcl/verilog.tcl tcl/liberty.tcl
	tclsh tcl/verilog.tcl lib/ifstack_typ_1p20V_25C.lib verilog

# datasheets, from the committed libraries and the figures of the last signoff run
datasheets: $(foreach c,$(CELLS),doc/datasheets/$(c).rst)

doc/datasheets/%.rst: lib/ifstack_typ_1p20V_25C.lib lib/ifstack_slow_1p08V_125C.lib lef/%.lef doc/datasheets/cells.tcl tcl/datasheet.tcl tcl/liberty.tcl signoff/ifstack.toml signoff/ifstack.limits.toml
	tclsh tcl/datasheet.tcl -typ lib/ifstack_typ_1p20V_25C.lib -slow lib/ifstack_slow_1p08V_125C.lib -lef lef/$*.lef -spec build/signoff/ifstack/spec -run "signoff run signoff/ifstack.toml, $$(date +%F)" $* $@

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

# the level-up shifters beside the kit's sg13g2_buf_1 and sg13g2_LevelUp, written to reports/compare.rst
.PHONY: compare
compare: $(foreach c,$(filter LS_STK_1 LS_UP_HV_1,$(CELLS)),build/extracted/$(c).spice)
	tclsh tcl/compare.tcl -cells "$(filter LS_STK_1 LS_UP_HV_1,$(CELLS)) sg13g2_buf_1 sg13g2_LevelUp"

# committed copies of the built abstracts and libraries
install: views lib
	cp build/lef/ifstack_site.lef $(foreach c,$(CELLS),build/lef/$(c).lef) lef/
	@mkdir -p lib
	cp $(LIBS) lib/

test: tests signoff

tests: views lib
	tclsh tests/all.tcl

signoff: views lib
	signoff run $(CONFIG)

clean:
	rm -rf build
