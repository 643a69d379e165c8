# ------------------------------------------------------------------------------
# Makefile          egleakmon build, tests and sign-off
# ------------------------------------------------------------------------------

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG  := signoff/egleakmon.toml
CELLS   := $(shell echo 'source tcl/cells.tcl; puts [eg::cell_names]' | tclsh)

CORNER  := tt ss
JOBS    := $(shell nproc)
KIT_INV := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2

.PHONY: all cells views layout extract kit lef sim verilog lib ratio second models gmin hand tail refleak table block implant unit test check sizing clean
.PHONY: $(addprefix sim-,$(CORNER))
.DELETE_ON_ERROR:
.PRECIOUS: build/sizing/%/corner.spice build/sizing/%/.spiceinit

all: views

# ------------------------------------------------------------------------------
# layout
# ------------------------------------------------------------------------------

cells:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -n "$(CELLS)" || { echo "no cells in tcl/cells.tcl" >&2; exit 1; }
	mkdir -p build/log
	for cell in $(CELLS); do \
	  $(MAGIC) tcl/build.tcl $$cell > build/log/draw_$$cell.log 2>&1 \
	    || { cat build/log/draw_$$cell.log; exit 1; }; \
	  tail -n 1 build/log/draw_$$cell.log; \
	done

views: cells
	for cell in $(CELLS); do \
	  $(MAGIC) tcl/build.tcl -views $$cell > build/log/views_$$cell.log 2>&1 \
	    || { cat build/log/views_$$cell.log; exit 1; }; \
	  sed -n '/^wrote /,$$p' build/log/views_$$cell.log; \
	done

# GDS and LEF only; fault builds use this so that no signoff runs inside one
layout: cells
	for cell in $(CELLS); do \
	  $(MAGIC) tcl/build.tcl -layout $$cell > build/log/layout_$$cell.log 2>&1 \
	    || { cat build/log/layout_$$cell.log; exit 1; }; \
	done

# extracted netlists of every cell and of the kit's inverters, without the
# per-cell drc run of views, for make check, whose signoff run judges drc
extract: layout
	signoff extract $(CONFIG) $(CELLS) $(KIT_INV)

# the kit's inverters, which the characteriser and the benches run beside
# the library
kit:
	signoff extract $(CONFIG) $(KIT_INV)

# copies the LEF just built over the committed one
lef: views
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/

# ------------------------------------------------------------------------------
# characterisation
# ------------------------------------------------------------------------------

# one ngspice session a corner, in parallel
sim: views kit
	$(MAKE) -j$(JOBS) $(addprefix sim-,$(CORNER))

$(addprefix sim-,$(CORNER)): sim-%:
	tclsh char/run.tcl sim $*

verilog:
	tclsh char/run.tcl verilog

# copies the Liberty and Verilog just built over the committed ones
lib:
	cp build/lib/egleakmon__*.lib lib/
	cp $(foreach cell,$(CELLS),build/verilog/$(cell).v) verilog/

# standard and enable benches at tt against the tt Liberty
ratio: kit
	tclsh char/run.tcl ratio

# t_leak against C x VDD/2 / I, the sensitivity against the share s and the
# fitted slope of ln(t_leak) against a two-point slope, on the leakage and
# thermal logs of the last signoff run, and the p-side source currents of
# eg_lkmon_inv_1 at tt 0 C against its devices' own
second:
	tclsh char/run.tcl second build/signoff/egleakmon/spec

# held-output figures of eg_lkmon_inv_1 at tt 25 C under both model sets
models:
	tclsh char/run.tcl models

# held-output DC points of every stack from -40 C to 125 C at gmin 1e-18 S
# to 1e-25 S, both corners, for the benches' gmin
gmin:
	tclsh char/run.tcl gmin

# leakage of the kit's inverter alone at ss against its reference Liberty
refleak:
	tclsh char/run.tcl refleak

# the library, the reference cells and the kit's Liberty side by side
table:
	tclsh char/run.tcl table

# drive current and output capacitance of the NAND at tt, for the hand check
hand:
	tclsh char/run.tcl hand

# chain, ramp and lumped-load drive of one stage at tt, against the tt Liberty
tail:
	tclsh char/run.tcl tail

# ------------------------------------------------------------------------------
# ring block
# ------------------------------------------------------------------------------

# ORFS on sky130hd with the LEF, GDS and tt Liberty of every cell under build/
BLOCK_WORK    := $(CURDIR)/build/block/flow
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/eg_ring_block/base

# block views
BLOCK_MAGS    := $(CELLS:%=build/mag/%.mag)
BLOCK_GDS     := $(CELLS:%=build/gds/%.gds)
BLOCK_LEFS    := $(CELLS:%=build/lef/%.lef)
BLOCK_SPICE   := $(CELLS:%=build/extracted/%.spice)
BLOCK_KIT     := $(KIT_INV:%=build/extracted/%.spice)
BLOCK_LIBS    := $(CELLS:%=build/lib/tt/%.lib)

# The flow is started through FLOW_MAKE, not $(MAKE), so that make -n prints
# its line instead of running the flow.
FLOW_MAKE     := $(MAKE)

$(BLOCK_MAGS): build/mag/%.mag: $(wildcard tcl/*.tcl)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/log
	$(MAGIC) tcl/build.tcl $* > build/log/draw_$*.log 2>&1 || { cat build/log/draw_$*.log; exit 1; }
	tail -n 1 build/log/draw_$*.log

build/gds/%.gds build/lef/%.lef: build/mag/%.mag
	$(MAGIC) tcl/build.tcl -layout $* > build/log/layout_$*.log 2>&1 || { cat build/log/layout_$*.log; exit 1; }

$(BLOCK_SPICE): build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract $(CONFIG) $*

$(BLOCK_KIT) &:
	signoff extract $(CONFIG) $(KIT_INV)

# Each signoff extract empties signoff's own run folder first, so the
# extractions must never run side by side under make -j.
.NOTPARALLEL: $(firstword $(BLOCK_LIBS))

# one tt session for every cell, as make sim-tt runs it
$(BLOCK_LIBS) &: $(BLOCK_SPICE) $(BLOCK_KIT) $(wildcard char/*.tcl) $(CELLS:%=lef/%.lef)
	tclsh char/run.tcl sim tt

block: $(BLOCK_GDS) $(BLOCK_LEFS) $(BLOCK_LIBS)
	rm -rf build/block && mkdir -p build/block
	/usr/bin/time -v -o build/block/time.txt \
	  $(FLOW_MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk EG_ROOT=$(CURDIR) EG_CELLS="$(CELLS)" \
	    WORK_HOME=$(BLOCK_WORK) NUM_CORES=$(JOBS) finish > build/block/flow.log 2>&1 \
	  || { tail -n 40 build/block/flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v build/block/
	sed -n '/Log .*Elapsed/,$$p' build/block/flow.log | tail -n 25
	grep -E 'Elapsed \(wall|Maximum resident' build/block/time.txt

# ------------------------------------------------------------------------------
# implant rules
# ------------------------------------------------------------------------------

# The project's own hvtp and lvtn extent rules, which signoff's drc does not
# judge, on every cell and on the routed block. It reads the GDS that make
# layout and make block wrote and rebuilds neither, so a missing GDS fails.
IMPLANT_DESIGNS := $(foreach cell,$(CELLS),build/gds/$(cell).gds $(cell)) build/block/6_final.gds eg_ring_block

implant:
	tclsh tcl/implant.tcl -dir build/implant $(IMPLANT_DESIGNS)

# ------------------------------------------------------------------------------
# schematic sizing benches
# ------------------------------------------------------------------------------

# ngspice exits 0 when a measure fails, so each log is searched for errors
# and its result lines are counted only where a number follows the '='.
# Every run folder holds the kit's spinit as .spiceinit (ngbehavior=hsa), as
# the characteriser's and signoff's do.

SIZING_CORNERS := tt ss
sizing_vdd_tt  := 1.80
sizing_temp_tt := 25
sizing_vdd_ss  := 1.60
sizing_temp_ss := 100

# Stack candidates of each monitor cell in 10 nm, run through one deck:
# p finger width and length, n stack width and length, and for lvt the
# width of the n device beside the footer
SIZING_STACKS := s1 s2 s3 d2 lvt
sizing_cand_s1 := cand_mon_s1
sizing_pw_s1   := 60 60 60 80 80 80 100 100 100 100 100 100 100 100 100 100 100
sizing_pl_s1   := 15 15 15 15 15 15 15 15 15 16 18 20 25 15 15 15 15
sizing_nw_s1   := 42 50 65 42 50 65 42 50 65 42 42 42 42 42 42 42 42
sizing_nl_s1   := 18 18 18 18 18 18 18 18 18 18 18 18 18 15 16 17 20
sizing_cand_s2 := cand_mon_s2
sizing_pw_s2   := 100 100 100 100 100 100 100 100 100 100 90
sizing_pl_s2   := 15 15 15 15 15 15 15 15 16 17 15
sizing_nw_s2   := 42 46 50 65 42 42 42 42 42 42 42
sizing_nl_s2   := 18 18 18 18 16 17 19 20 18 18 18
sizing_cand_s3 := cand_mon_s3
sizing_pw_s3   := 100 100 100 100 100 100 100 100 100 100 100 100 100 100 80 90
sizing_pl_s3   := 15 15 15 15 15 15 15 15 15 15 15 15 16 17 15 15
sizing_nw_s3   := 42 44 46 50 65 42 42 42 42 42 42 44 42 42 42 42
sizing_nl_s3   := 18 18 18 18 18 15 16 17 19 20 25 19 18 18 18 18
sizing_cand_d2 := cand_mon_s2_d2
sizing_pw_d2   := 100
sizing_pl_d2   := 15
sizing_nw_d2   := 42
sizing_nl_d2   := 18
sizing_cand_lvt := cand_mon_lvt
sizing_pw_lvt  := 42 50 60 80 100 42 42 42 42 42 42 42 42 42 42 42 42
sizing_pl_lvt  := 35 35 35 35 35 35 35 35 35 35 35 35 35 35 35 35 35
sizing_nw_lvt  := 42 42 42 42 42 44 46 48 50 52 55 60 42 42 42 42 44
sizing_nl_lvt  := 18 18 18 18 18 18 18 18 18 18 18 18 18 18 18 18 18
sizing_nb_lvt  := 42 42 42 42 42 44 46 48 50 52 55 60 50 55 60 65 65

# candidates of the other decks: tp ratio lines and held-output leakage sets
SIZING_DECKS := sizing_enable sizing_dlycfg
sizing_ratios_sizing_enable := 25
sizing_leaks_sizing_enable  := 0
sizing_ratios_sizing_dlycfg := 36
sizing_leaks_sizing_dlycfg  := 0

sizing: $(foreach corner,$(SIZING_CORNERS),build/sizing/$(corner)/sizing.log build/sizing/$(corner)/fo1_schematic.log \
	  $(foreach deck,$(SIZING_DECKS),build/sizing/$(corner)/$(deck).log) \
	  $(foreach stack,$(SIZING_STACKS),build/sizing/$(corner)/sizing_$(stack).log))

build/sizing/%/corner.spice:
	mkdir -p $(@D)
	printf '%s\n' '.lib $$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $*' \
	  '.param vdd=$(sizing_vdd_$*)' '.temp $(sizing_temp_$*)' > $@

build/sizing/%/.spiceinit: $(PDK_ROOT)/sky130A/libs.tech/combined/spinit
	mkdir -p $(@D)
	cp $< $@

build/sizing/%/sizing.log: benches/sizing_inv_1.sp build/sizing/%/corner.spice build/sizing/%/.spiceinit
	cd $(@D) && ngspice -b ../../../benches/sizing_inv_1.sp > sizing.log 2>&1 || { cat sizing.log; exit 1; }
	! grep -i -E 'error|failed' $@
	test $$(grep -c -E '_tp_ratio = [0-9]' $@) -eq 30

build/sizing/%/fo1_schematic.log: benches/fo1_schematic.sp cells/eg_lkmon_inv_1.cdl build/sizing/%/corner.spice build/sizing/%/.spiceinit
	cd $(@D) && ngspice -b ../../../benches/fo1_schematic.sp > fo1_schematic.log 2>&1 || { cat fo1_schematic.log; exit 1; }
	! grep -i -E 'error|failed' $@
	test $$(grep -c -E '_tp_ratio = [0-9]' $@) -eq 3

define sizing_deck
build/sizing/%/$(1).log: benches/$(1).sp benches/sizing_cells.sp build/sizing/%/corner.spice build/sizing/%/.spiceinit
	cd $$(@D) && ngspice -b ../../../benches/$(1).sp > $(1).log 2>&1 || { cat $(1).log; exit 1; }
	! grep -i -E 'error|failed' $$@
	test $$$$(grep -c -E '_tp_ratio = [0-9]' $$@) -eq $(sizing_ratios_$(1))
	test $$$$(grep -c -E '_rleak_[np] = [0-9]' $$@) -eq $$$$((2 * $(sizing_leaks_$(1))))
endef
$(foreach deck,$(SIZING_DECKS),$(eval $(call sizing_deck,$(deck))))

define sizing_stack
build/sizing/%/sizing_$(1).log: benches/sizing_stack.sp benches/sizing_cells.sp build/sizing/%/corner.spice build/sizing/%/.spiceinit
	sed -e 's|CELLS_PATH|$$(CURDIR)/benches/sizing_cells.sp|' -e 's/CANDIDATE/$(sizing_cand_$(1))/' \
	    -e 's/PREFIX/$(1)/' -e 's/PW_LIST/$(sizing_pw_$(1))/' -e 's/PL_LIST/$(sizing_pl_$(1))/' \
	    -e 's/NW_LIST/$(sizing_nw_$(1))/' -e 's/NL_LIST/$(sizing_nl_$(1))/' \
	    -e 's/NB_LIST/$(or $(sizing_nb_$(1)),$(sizing_nw_$(1)))/' \
	    -e 's/PW_FIRST/$(firstword $(sizing_pw_$(1)))/' -e 's/PL_FIRST/$(firstword $(sizing_pl_$(1)))/' \
	    -e 's/NW_FIRST/$(firstword $(sizing_nw_$(1)))/' -e 's/NL_FIRST/$(firstword $(sizing_nl_$(1)))/' \
	    -e 's/NB_FIRST/$(firstword $(or $(sizing_nb_$(1)),$(sizing_nw_$(1))))/' \
	    benches/sizing_stack.sp > $$(@D)/sizing_$(1).sp
	cd $$(@D) && ngspice -b sizing_$(1).sp > sizing_$(1).log 2>&1 || { cat sizing_$(1).log; exit 1; }
	! grep -i -E 'error|failed' $$@
	test $$$$(grep -c -E '_tp_ratio = [0-9]' $$@) -eq $(words $(sizing_pw_$(1)))
	test $$$$(grep -c -E '_rleak_[np] = [0-9]' $$@) -eq $$$$((2 * $(words $(sizing_pw_$(1)))))
endef
$(foreach stack,$(SIZING_STACKS),$(eval $(call sizing_stack,$(stack))))

# ------------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------------

# outline.test reads the GDS and LEF that make layout writes
test: layout
	$(MAKE) unit

unit:
	tclsh tests/all.tcl
	python3 -m pytest -q -p no:cacheprovider study

# Each step's wall time goes to build/steps.txt. The standard and enable
# benches are read at tt, and the leakage and thermal benches at both
# corners, from signoff's own runs of them rather than run again. The unit
# tests and the block's flow each hold one core for most of their time, so
# they run side by side.
STEPS := build/steps.txt
step = @started=$$(date +%s); $(2); status=$$?; \
	echo "$(1)|$$(( $$(date +%s) - started ))|$$status" >> $(STEPS); exit $$status

check:
	@mkdir -p build && rm -f $(STEPS)
	$(call step,cells and views,$(MAKE) extract)
	$(call step,sim,$(MAKE) -j$(JOBS) $(addprefix sim-,$(CORNER)))
	$(call step,unit tests beside verilog and block,$(MAKE) unit > build/unit.log 2>&1 & tests=$$!; \
	  $(MAKE) verilog refleak block; flow=$$?; wait $$tests; unit=$$?; cat build/unit.log; \
	  test $$flow -eq 0 && test $$unit -eq 0)
	$(call step,implant rules,$(MAKE) implant)
	$(call step,signoff run,signoff run $(CONFIG))
	$(call step,ratio,tclsh char/run.tcl ratio build/signoff/egleakmon/spec)
	$(call step,second methods,tclsh char/run.tcl second build/signoff/egleakmon/spec)

clean:
	rm -rf build
