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
SEQC    := shd_tdpl_dff_x1 shd_tdpl_phgen_x1
DUAL    := $(filter-out $(SEQC),$(filter shd_tdpl_% shd_sabl_%,$(LOGIC)))
STATIC  := $(filter shd_inv_%,$(LOGIC))
SIMC    := $(DUAL) $(STATIC)
CORNERS := typ slow
B       := build/cells
TCL     := tclsh scripts/flow/cell.tcl
LAYOUT  := scripts/magic/shd_layout.tcl scripts/magic/shd_channel.tcl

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
$(B)/%/extract.ok: $(B)/%/ctx.ok scripts/magic/extract.tcl scripts/flow/cell.tcl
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
# case loads for every logic cell at both corners; swapped and doubled loads
# for the dual-rail cells at the typical corner (the TDPL-vs-SABL
# load-sensitivity comparison: the corner scales every cell alike, the slow
# runs added CI time and no finding)
SIMRES  := $(foreach c,$(SIMC),$(foreach k,$(CORNERS),build/sim/$(c)/$(k)_case.res)) \
           $(foreach c,$(DUAL),$(foreach l,swap double,build/sim/$(c)/typ_$(l).res))
$(foreach c,$(SIMC),$(foreach k,$(CORNERS),$(foreach l,case swap double,$(eval $(call SIMRULE,$(c),$(k),$(l))))))
# the kit's static CMOS cells of the same functions, the baseline of
# reports/energy.md (the list is sim::baseline in simlib.tcl): netlists read
# from the kit at run time, case loads only, a few seconds each
KITC    := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_and2_1 sg13g2_xor2_1
KITREF  := $(wildcard $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/,spice/sg13g2_stdcell.spice cdl/sg13g2_stdcell.cdl verilog/sg13g2_stdcell.v))
define KITRULE
build/sim/$(1)/$(2)_case.res: $(KITREF) $(SIMDEPS)
	@echo "sim  $(1) $(2) case (kit baseline)"; tclsh scripts/sim/bench.tcl $(1) $(2) case
endef
KITRES  := $(foreach c,$(KITC),$(foreach k,$(CORNERS),build/sim/$(c)/$(k)_case.res))
$(foreach c,$(KITC),$(foreach k,$(CORNERS),$(eval $(call KITRULE,$(c),$(k)))))
sim: $(SIMRES) $(KITRES)

# --- reports (committed) ---------------------------------------------------
# energy.md names the per-transition energy plots (gnuplot, not committed)
PLOTS   := $(CORNERS:%=build/report/energy_%.png)
build/report/energy_%.png: $(SIMRES) scripts/report/energy_plot.tcl scripts/sim/simlib.tcl
	@echo "plot energy $*"; tclsh scripts/report/energy_plot.tcl $*
reports: check-draw drc lvs sim reports/design.md $(PLOTS)
	@tclsh scripts/report/reports.tcl $(CELLS)

reports/design.md: build/sim/shd_tdpl_inv_x1/typ_case.res scripts/sim/study.tcl cells/shd_tdpl_inv_x1/shd_tdpl_inv_x1.cdl
	@echo "sim  design study"; tclsh scripts/sim/study.tcl

# --- library views and routed block (issue 5) -------------------------------
# build/views/: the library LEF and both Liberty files regenerated from the
# cells; `make test` fails if they differ from the committed lef/ and lib/
# (`make views-update` copies them there).  Then the routed test block, its
# sign-off and the view checks (asserted by tests/views_verdict.tcl).
VW      := build/views
VLIBS   := $(VW)/shadrail_typ_1p20V_25C.lib $(VW)/shadrail_slow_1p08V_125C.lib
CHARDEP := scripts/char/char.tcl scripts/char/charlib.tcl scripts/char/seqlib.tcl scripts/sim/simlib.tcl
BLK     := build/block
BLKFLOW := tclsh scripts/openroad/block.flow.tcl
VTESTS  := build/tests/lefpins.txt build/tests/xor.txt build/tests/arc_typ.txt \
           build/tests/arc_slow.txt build/tests/damage.txt
.PHONY: libviews views-update block
all: libviews

$(VW)/cells/%.lef: cells/$$*/$$*.mag scripts/lef/cell_lef.tcl
	@mkdir -p $(VW)/cells; CELL=$* MAG=$< OUT=$@ magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	   scripts/lef/cell_lef.tcl > $(VW)/cells/$*.log 2>&1 || { echo "error: Magic LEF of $*, see $(VW)/cells/$*.log"; exit 1; }
$(VW)/shadrail.lef: $(CELLS:%=$(VW)/cells/%.lef) $(CELLS:%=$(B)/%/views.ok) scripts/lef/merge.tcl scripts/lef/cuts.py
	@echo "lef  $(words $(CELLS)) cells"; tclsh scripts/lef/merge.tcl $@ $(CELLS) >/dev/null
define CHARRULE
build/char/$(2)/$(1).res: $(B)/$(1)/extract.ok $(B)/$(1)/views.ok $(B)/shd_inv_x1/extract.ok cells/$(1)/$(1).cdl $(wildcard cells/$(1)/$(1).v) $(CHARDEP)
	@echo "char $(1) $(2)"; tclsh scripts/char/char.tcl $(1) $(2) >/dev/null
endef
$(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(eval $(call CHARRULE,$(c),$(k)))))
$(VW)/shadrail_typ_1p20V_25C.lib: $(CELLS:%=build/char/typ/%.res) scripts/char/libgen.tcl
	@tclsh scripts/char/libgen.tcl typ $@ $(CELLS)
$(VW)/shadrail_slow_1p08V_125C.lib: $(CELLS:%=build/char/slow/%.res) scripts/char/libgen.tcl
	@tclsh scripts/char/libgen.tcl slow $@ $(CELLS)
views-update: $(VW)/shadrail.lef $(VLIBS)
	cp $(VW)/shadrail.lef lef/shadrail.lef
	cp $(VLIBS) lib/

$(BLK)/shd_block.v: $(foreach c,$(CELLS),cells/$(c)/$(c).cdl) tests/cases/block_gen.tcl
	@echo "blk  netlist"; $(BLKFLOW) netlist $(CELLS)
$(BLK)/stats.txt: $(BLK)/shd_block.v $(VW)/shadrail.lef $(VLIBS) scripts/openroad/block.tcl scripts/openroad/block.flow.tcl
	@echo "blk  place and route"; $(BLKFLOW) route $(CELLS)
$(BLK)/shd_block.gds: $(BLK)/stats.txt scripts/klayout/block_gds.py
	@echo "blk  merge GDS"; $(BLKFLOW) gds $(CELLS)
$(BLK)/drc.txt: $(BLK)/shd_block.gds
	@echo "blk  kit DRC"; $(BLKFLOW) drc $(CELLS)
$(BLK)/lvs.txt: $(BLK)/shd_block.gds
	@echo "blk  kit LVS"; $(BLKFLOW) lvs $(CELLS)
$(BLK)/sta.txt: $(BLK)/stats.txt
	@echo "blk  OpenSTA"; $(BLKFLOW) sta $(CELLS)
block: $(BLK)/drc.txt $(BLK)/lvs.txt $(BLK)/sta.txt

build/tests/lefpins.txt: $(VW)/shadrail.lef scripts/klayout/lef_pins.py
	@mkdir -p build/tests; $(PYTHON_EXE) scripts/klayout/lef_pins.py $< $@ $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds) >/dev/null || true
build/tests/xor.txt: $(CELLS:%=$(B)/%/views.ok) scripts/klayout/xor_kit.py
	@mkdir -p build/tests; $(PYTHON_EXE) scripts/klayout/xor_kit.py $$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds $@ $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds) >/dev/null || true
build/tests/arc_typ.txt: $(VW)/shadrail_typ_1p20V_25C.lib tests/arc_check.tcl $(CHARDEP)
	@echo "arc  typ (10 % check)"; tclsh tests/arc_check.tcl typ $< $@ $(CELLS) >/dev/null
build/tests/arc_slow.txt: $(VW)/shadrail_slow_1p08V_125C.lib tests/arc_check.tcl $(CHARDEP)
	@echo "arc  slow (10 % check)"; tclsh tests/arc_check.tcl slow $< $@ $(CELLS) >/dev/null
# the damaged layouts (copies of shd_inv_x1, shd_tdpl_and2_x1) run the
# per-cell pipeline and are judged against their good cells' DRC/LVS results
DMGC    := shd_inv_x1 shd_tdpl_and2_x1
build/tests/damage.txt: $(VW)/shadrail.lef $(VLIBS) tests/damage.tcl tests/arc_check.tcl scripts/klayout/lef_pins.py scripts/klayout/xor_kit.py \
                        scripts/flow/cell.tcl scripts/lib/common.tcl $(B)/shd_tap/views.ok \
                        $(foreach c,$(DMGC),cells/$(c)/$(c).mag cells/$(c)/$(c).cdl $(B)/$(c)/drc.txt $(B)/$(c)/lvs.txt)
	@echo "dmg  damaged copies"; tclsh tests/damage.tcl $(CELLS) >/dev/null

reports/library.md: $(CELLS:%=build/char/typ/%.res) $(CELLS:%=build/char/slow/%.res) scripts/char/library_report.tcl scripts/char/phases.md
	@tclsh scripts/char/library_report.tcl $@ $(CELLS) >/dev/null
reports/block.md: block scripts/openroad/block_report.tcl
	@tclsh scripts/openroad/block_report.tcl $@ $(CELLS) >/dev/null
libviews: $(VW)/shadrail.lef $(VLIBS) block $(VTESTS) reports/library.md reports/block.md
# --- end of library views and routed block (issue 5) ------------------------

# --- sequential cells and planted faults (issue 4) ---------------------------
# shd_tdpl_dff_x1 and shd_tdpl_phgen_x1 (SEQC, kept out of the combinational
# benches above) run in scripts/sim/seq.tcl: the generator drives the
# flip-flop, beside the kit's sg13g2_dfrbp_1; one run per corner writes
# build/seq/shd_tdpl_dff_x1/<corner>.res and the two cells' case results that
# verdict.tcl asserts.  Planted faults (scripts/faults/faults.tcl): faulty
# copies made in build/faults/, each must fail a check; the summary asserts it.
SEQDEPS := scripts/sim/seq.tcl scripts/sim/simlib.tcl \
           $(foreach c,$(SEQC) shd_tdpl_inv_x1 shd_inv_x1,$(B)/$(c)/extract.ok) \
           $(foreach c,$(SEQC),cells/$(c)/$(c).v)
FAULTS  := dff_rails dff_nodis inv_nodis
build/seq/shd_tdpl_dff_x1/%.res: $(SEQDEPS)
	@echo "seq  flip-flop + phase generator $*"; tclsh scripts/sim/seq.tcl run $* >/dev/null
build/faults/%.lvs: scripts/faults/faults.tcl scripts/lib/common.tcl scripts/flow/cell.tcl \
                    $(B)/shd_tap/views.ok $(foreach c,shd_tdpl_dff_x1 shd_tdpl_inv_x1,cells/$(c)/$(c).mag cells/$(c)/$(c).cdl cells/$(c)/$(c).v)
	@echo "flt  plant $*"; tclsh scripts/faults/faults.tcl make $* >/dev/null && touch $@
build/faults/%.sim: build/faults/%.lvs $(SEQDEPS) scripts/sim/bench.tcl
	@echo "flt  simulate $*"; tclsh scripts/faults/faults.tcl sim $* >/dev/null && touch $@
build/faults/summary.res: $(FAULTS:%=build/faults/%.sim)
	@tclsh scripts/faults/faults.tcl summary
reports/sequential.md: build/seq/shd_tdpl_dff_x1/typ.res build/seq/shd_tdpl_dff_x1/slow.res build/faults/summary.res
	@tclsh scripts/sim/seq.tcl report >/dev/null
sim: build/seq/shd_tdpl_dff_x1/typ.res build/seq/shd_tdpl_dff_x1/slow.res
reports: reports/sequential.md
# --- end of sequential cells and planted faults (issue 4) --------------------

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

# --- per-cell pin access (OpenROAD) -------------------------------------------
# Every signal pin of every logic cell reachable by the router from our LEF,
# all pins at once, in all four orientations (tests/pin_access.tcl,
# scripts/openroad/pin_access.tcl): one line per cell, "ok" or "FAIL <pins>".
# one job per cell (the flip-flop and the generator take minutes), then joined
PADEPS := $(VW)/shadrail.lef tests/pin_access.tcl scripts/openroad/pin_access.tcl scripts/lib/common.tcl
build/tests/pa/%.txt: $(PADEPS)
	@echo "pa   pin access $*"; mkdir -p build/tests/pa; tclsh tests/pin_access.tcl $@ $< $* >/dev/null
build/tests/pinaccess.txt: $(LOGIC:%=build/tests/pa/%.txt)
	@cat $^ > $@.tmp && mv $@.tmp $@
all: build/tests/pinaccess.txt
# --- end of per-cell pin access ------------------------------------------------
