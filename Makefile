# Shadrail -- secure-logic cell library for IHP SG13G2.
#   make setup   install what a fresh machine lacks (see README)
#   make         every view, check and report of every cell
#   make test    make, then assert every verdict (what CI runs)
#   make draw    redraw the committed .mag files from their Tcl scripts
SHELL   := /bin/bash
NPROC   ?= $(shell nproc)
MAKEFLAGS += --no-print-directory
CELLS   := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.mag))))
LOGIC   := $(filter-out shd_tap shd_fill_%,$(CELLS))
DUAL    := $(filter shd_tdpl_% shd_sabl_%,$(LOGIC))
STATIC  := $(filter shd_inv_%,$(LOGIC))
SIMC    := $(DUAL) $(STATIC)
CORNERS := typ slow
B       := build/cells
TCL     := tclsh scripts/flow/cell.tcl
LAYOUT  := scripts/magic/shd_layout.tcl

.PHONY: all setup test draw check-draw views drc lvs sim reports clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:
.SECONDARY:

all: reports

setup:
	bash scripts/setup.sh

# --- per-cell pipeline (stamps in build/cells/<cell>/) ----------------------
$(B)/%/draw.ok: cells/$$*/$$*.tcl cells/$$*/$$*.mag $(LAYOUT) scripts/magic/draw.tcl
	@$(TCL) draw $*
$(B)/%/views.ok: cells/$$*/$$*.mag scripts/magic/views.tcl
	@$(TCL) views $* && touch $@
$(B)/%/ctx.ok: $(B)/%/views.ok $(B)/shd_tap/views.ok $(B)/shd_inv_x1/views.ok scripts/klayout/assemble.py
	@$(TCL) ctx $* && touch $@
$(B)/%/extract.ok: $(B)/%/ctx.ok scripts/magic/extract.tcl
	@$(TCL) extract $* && touch $@
$(B)/%/drc.txt: $(B)/%/ctx.ok
	@$(TCL) drc $*
$(B)/%/lvs.txt: $(B)/%/extract.ok cells/$$*/$$*.cdl scripts/lvs/cdl2spice.tcl
	@$(TCL) lvs $*

views: $(CELLS:%=$(B)/%/views.ok)
check-draw: $(CELLS:%=$(B)/%/draw.ok)
drc: $(CELLS:%=$(B)/%/drc.txt) build/array/drc.txt
lvs: $(CELLS:%=$(B)/%/lvs.txt)

# abutment array: every cell beside every other, rows flipped as placed
build/array/drc.txt: $(CELLS:%=$(B)/%/views.ok) scripts/klayout/assemble.py scripts/drc/array.tcl
	@echo "drc  abutment array"; tclsh scripts/drc/array.tcl $(CELLS)

# --- simulation ------------------------------------------------------------
# every bench also uses the extracted drivers (real inverters on the inputs)
DRIVERS := $(filter shd_tdpl_inv_x1 shd_sabl_inv_x1 shd_inv_x1,$(CELLS))
SIMDEPS := $(DRIVERS:%=$(B)/%/extract.ok) scripts/sim/bench.tcl scripts/sim/simlib.tcl
define SIMRULE
build/sim/$(1)/$(2)_$(3).res: $(B)/$(1)/extract.ok cells/$(1)/$(1).v $(SIMDEPS)
	@echo "sim  $(1) $(2) $(3)"; tclsh scripts/sim/bench.tcl $(1) $(2) $(3)
endef
# case loads for every logic cell; swapped and doubled loads for the
# dual-rail cells (the TDPL-vs-SABL load-sensitivity comparison)
SIMRES  := $(foreach c,$(SIMC),$(foreach k,$(CORNERS),build/sim/$(c)/$(k)_case.res)) \
           $(foreach c,$(DUAL),$(foreach k,$(CORNERS),$(foreach l,swap double,build/sim/$(c)/$(k)_$(l).res)))
$(foreach c,$(SIMC),$(foreach k,$(CORNERS),$(foreach l,case swap double,$(eval $(call SIMRULE,$(c),$(k),$(l))))))
sim: $(SIMRES)

# --- reports (committed) ---------------------------------------------------
reports: check-draw drc lvs sim reports/design.md
	@tclsh scripts/report/reports.tcl $(CELLS)

reports/design.md: build/sim/shd_tdpl_inv_x1/typ_case.res scripts/sim/study.tcl cells/shd_tdpl_inv_x1/shd_tdpl_inv_x1.cdl
	@echo "sim  design study"; tclsh scripts/sim/study.tcl

test:
	@$(MAKE) -k -j$(NPROC) all; rc=$$?; \
	 tclsh tests/bad_inputs.tcl || rc=1; \
	 tclsh scripts/flow/verdict.tcl $(CELLS) || rc=1; \
	 exit $$rc

draw:
	@for c in $(CELLS); do echo "draw $$c"; \
	 SCRIPT=cells/$$c/$$c.tcl magic -dnull -noconsole \
	   -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	   scripts/magic/draw.tcl > /dev/null || exit 1; done

clean:
	rm -rf build
