CELLS := C2_X1 C2N_X1 C2R_X1 C2S_X1 ACP2_X1

export PDK := ihp-sg13g2
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
RULES := rules/sg13g2_template.tcl
DESCRIBE := tcl/harc/util.tcl tcl/harc/describe.tcl

LIB_CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
EXTRACTED := $(foreach cell,$(CELLS),build/extracted/$(cell).spice)
LIBS := $(foreach corner,$(LIB_CORNERS),build/lib/$(corner)/harc_$(corner).lib)
DESCRIPTIONS := $(foreach cell,$(CELLS),cells/$(cell).tcl)
CHARACTERISER := $(DESCRIBE) tcl/harc/spice.tcl tcl/harc/kit.tcl tcl/harc/walk.tcl tcl/harc/arcdeck.tcl \
	tcl/harc/pool.tcl tcl/harc/characterise.tcl tcl/harc/liberty.tcl

BASELINE := build/baseline/harc_baseline_typ_1p20V_25C.lib

NETLISTS := $(foreach cell,$(CELLS),build/netlist/$(cell).spice)
LAYOUTS := $(foreach cell,$(CELLS),build/mag/$(cell).mag)
GDS := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
LEFS := $(foreach cell,$(CELLS),build/lef/$(cell).lef)

# C2_X1 keeps the plain bench names of the first rows
bench_names = $(if $(filter C2_X1,$(1)),keeper_ratio retention_dc retention_hold,keeper_ratio_$(1) retention_dc_$(1) retention_hold_$(1))
BENCH_DECKS := $(foreach cell,$(CELLS),$(foreach bench,$(call bench_names,$(cell)),build/benches/$(bench).sp))

.PHONY: all netlist layout views benches template unit test signoff update-views clean block dims-check
.DELETE_ON_ERROR:

all: netlist views benches lib verilog block

netlist: $(NETLISTS)
layout: $(LAYOUTS)
views: $(GDS) $(LEFS)
benches: $(BENCH_DECKS)

build/netlist/%.spice: cells/%.tcl $(DESCRIBE) tcl/harc/netlist.tcl scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

build/mag/%.mag: cells/%.tcl $(RULES) $(DESCRIBE) tcl/harc/layout.tcl scripts/build_cell.tcl
	@mkdir -p build
	HARC_CELL=$* $(MAGIC) scripts/build_cell.tcl > build/$*.layout.log 2>&1 || { tail -20 build/$*.layout.log; exit 1; }
	@tail -1 build/$*.layout.log

# drc, gds and lef come from one Magic run
build/gds/%.gds build/lef/%.lef: build/mag/%.mag tcl/harc/layout.tcl tcl/harc/lef.tcl scripts/cell_views.tcl scripts/finish_gds.py
	HARC_CELL=$* $(MAGIC) scripts/cell_views.tcl > build/$*.views.log 2>&1 || { tail -20 build/$*.views.log; exit 1; }
	@tail -1 build/$*.views.log
	$(PYTHON_EXE) scripts/finish_gds.py build/gds/$*.gds $(RULES)

$(BENCH_DECKS) &: $(DESCRIPTIONS) $(DESCRIBE) tcl/harc/benches.tcl scripts/benches.tcl
	tclsh scripts/benches.tcl $(CELLS)

template:
	$(MAGIC) scripts/read_template.tcl

update-views: $(LEFS) $(LIBS) build/verilog/harc.v $(BASELINE)
	cp $(LEFS) views/lef/
	for corner in $(LIB_CORNERS); do cp build/lib/$$corner/harc_$$corner.lib views/lib/$$corner/; done
	cp build/verilog/harc.v views/verilog/
	mkdir -p views/baseline
	cp $(BASELINE) views/baseline/

unit:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/harc.toml

# sign-off judges the fresh build first, then the unit tests read it;
# each stage prints its wall time, and the simulating ones their runs.
# Hardening fails when a committed figure no longer brackets; the figures
# themselves gate nothing but the misses that the pending list must name.
# The shipped-gate references are committed in views/baseline and are not
# rebuilt here. The block is routed with the committed Liberty, so it
# comes before characterisation.
test:
	@start=$$(date +%s); $(MAKE) --no-print-directory netlist views benches && echo "stage layout: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory dims-check block && echo "stage generator and block: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory lib verilog && echo "stage characterisation: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory hardening && echo "stage hardening: $$(( $$(date +%s) - start )) s"
	tclsh scripts/hardening_report.tcl --print $(CELLS)
	cat signoff/pending
	@start=$$(date +%s); signoff run signoff/harc.toml && echo "stage signoff: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); tclsh tests/all.tcl > build/unit.out 2>&1; status=$$?; \
	echo "stage unit tests: $$(( $$(date +%s) - start )) s"; cat build/unit.out; exit $$status

clean:
	rm -rf build

# characterisation
.PHONY: lib verilog baseline datasheet

lib: $(LIBS)
verilog: build/verilog/harc.v

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	signoff extract signoff/harc.toml $*

# one run characterises every cell at every corner
$(LIBS) &: $(EXTRACTED) $(DESCRIPTIONS) $(LEFS) $(CHARACTERISER) scripts/characterise.tcl
	tclsh scripts/characterise.tcl $(CELLS)

build/verilog/harc.v: build/lib/typ_1p20V_25C/harc_typ_1p20V_25C.lib $(DESCRIPTIONS) tcl/harc/walk.tcl tcl/harc/kit.tcl tcl/harc/verilog.tcl tcl/harc/liberty.tcl scripts/verilog.tcl
	tclsh scripts/verilog.tcl $(CELLS)

# shipped-gate reference, made outside CI and committed by update-views
baseline: $(BASELINE)

$(BASELINE): scripts/baseline.tcl $(CHARACTERISER) $(DESCRIPTIONS)
	tclsh scripts/baseline.tcl $(CELLS)

# datasheets are written from a clean tree; DATASHEET_OPTIONS=--uncommitted
# allows a tree with changes, and the datasheet says so
datasheet: $(LIBS) build/hardening/glitch.txt build/hardening/charge.txt hardening-rules
	tclsh scripts/datasheet.tcl $(DATASHEET_OPTIONS) $(CELLS)

# demonstration block: the AND gates from the generator, the ring and the
# top as written in block/, placed and routed by ORFS with the committed
# Liberty, so that it can run before characterisation
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/results/ihp-sg13g2/harc_demo/base
BLOCK_ROUTED := $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.v
VIEW_LIBS := $(foreach corner,$(LIB_CORNERS),views/lib/$(corner)/harc_$(corner).lib)
# ORFS's own targets race under a parallel make, so the flow runs in a
# make of its own with one job and without this make's jobserver
ORFS = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -j1 --no-print-directory -C $(FLOW_HOME) \
	DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK) HARC_ROOT=$(CURDIR)

BLOCK_SOURCES := $(BLOCK)/src/and_dims.v $(BLOCK)/src/and_dimxs.v block/wchb_ring.v block/harc_demo.v

block: $(BLOCK)/harc_demo.spice $(BLOCK)/forks.txt

# gate-level check of the 16 generated functions in both styles; phony,
# so that a failing run keeps its table
dims-check:
	tclsh scripts/dims_check.tcl

$(BLOCK)/src/and_dims.v: scripts/dims.tcl tcl/harc/dims.tcl
	tclsh scripts/dims.tcl and_dims 1000 dims $@

$(BLOCK)/src/and_dimxs.v: scripts/dims.tcl tcl/harc/dims.tcl
	tclsh scripts/dims.tcl and_dimxs 1000 dimxs $@

$(BLOCK)/harc_demo.v: $(BLOCK_SOURCES)
	cat $^ > $@

$(BLOCK_ROUTED) &: $(BLOCK)/harc_demo.v block/config.mk block/harc_demo.sdc block/keep.tcl block/pdn.tcl $(GDS) $(LEFS) $(VIEW_LIBS)
	rm -rf $(BLOCK)/results $(BLOCK)/logs $(BLOCK)/objects $(BLOCK)/reports
	$(ORFS) finish > $(BLOCK)/orfs.log 2>&1 || { tail -30 $(BLOCK)/orfs.log; exit 1; }
	@grep -h 'Number of violations\|utilization' $(BLOCK)/logs/ihp-sg13g2/harc_demo/base/5_2_route.log | tail -2

$(BLOCK)/extract/harc_demo.magic.spice: $(BLOCK_RESULTS)/6_final.gds scripts/extract_block.tcl
	rm -rf $(BLOCK)/extract && mkdir -p $(BLOCK)/extract
	cd $(BLOCK)/extract && HARC_BLOCK_GDS=$(CURDIR)/$< HARC_BLOCK_TOP=harc_demo \
	$(MAGIC) $(CURDIR)/scripts/extract_block.tcl > extract.log 2>&1 || { tail -20 extract.log; exit 1; }

$(BLOCK)/harc_demo.spice: $(BLOCK)/extract/harc_demo.magic.spice block/harc_demo.v $(NETLISTS) tcl/harc/block.tcl scripts/block_netlist.tcl
	tclsh scripts/block_netlist.tcl harc_demo block/harc_demo.v $< $@

# no cell between a fork's stem and its branches: the routed netlist against its source
$(BLOCK)/forks.txt: $(BLOCK_RESULTS)/6_final.v $(BLOCK_SOURCES) views/lib/typ_1p20V_25C/harc_typ_1p20V_25C.lib \
		tcl/harc/forks.tcl tcl/harc/liberty.tcl tcl/harc/dims.tcl scripts/check_forks.tcl
	tclsh scripts/check_forks.tcl -report $@ $(BLOCK_SOURCES) $<

# hardening study. CI walks the coarse glitch frontier at typ and slow and
# runs every committed critical width and charge of views/hardening one
# step either side; make hardening-update searches them again outside CI.
# The shipped-gate reference is made outside CI and committed by
# update-baseline-hardening.
.PHONY: hardening hardening-rules glitch-cross charge glitch-full glitch-frontier hardening-report \
	update-baseline-hardening hardening-update

HARDENING := build/hardening
HARDENING_CORNERS := typ_1p20V_25C slow_1p08V_125C
HARDENING_OPTIONS := $(foreach corner,$(HARDENING_CORNERS),-corner $(corner))
REFERENCE := views/hardening

GLITCH := $(DESCRIBE) tcl/harc/spice.tcl tcl/harc/pool.tcl tcl/harc/glitch.tcl tcl/harc/hardening.tcl \
	scripts/glitch.tcl signoff/harc.limits.toml
CHARGE := tcl/harc/charge.tcl tcl/harc/glitch.tcl tcl/harc/budget.tcl tcl/harc/spice.tcl \
	tcl/harc/pool.tcl scripts/charge.tcl signoff/harc.limits.toml

hardening: $(HARDENING)/glitch.txt $(HARDENING)/charge.txt hardening-rules glitch-cross

$(HARDENING)/glitch.txt: $(EXTRACTED) $(DESCRIPTIONS) $(GLITCH) $(REFERENCE)/glitch.txt
	tclsh scripts/glitch.tcl $(HARDENING_OPTIONS) -check $(REFERENCE)/glitch.txt $(CELLS)

$(HARDENING)/charge.txt: $(EXTRACTED) $(DESCRIPTIONS) $(DESCRIBE) $(CHARGE) $(REFERENCE)/charge.txt
	tclsh scripts/charge.tcl $(HARDENING_OPTIONS) -nodes storage -check $(REFERENCE)/charge.txt -out $@ $(CELLS)

# the searches of the committed reference; the files name the commit they
# were made at, so run it on a clean tree
UPDATE_NOTE = at commit $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain), with uncommitted changes)

hardening-update: $(EXTRACTED) $(DESCRIPTIONS) $(GLITCH) $(CHARGE)
	tclsh scripts/glitch.tcl $(HARDENING_OPTIONS) -update -note "$(UPDATE_NOTE)" -out $(HARDENING)/update/glitch.txt $(CELLS)
	tclsh scripts/charge.tcl $(HARDENING_OPTIONS) -nodes storage -update -note "$(UPDATE_NOTE)" \
		-out $(HARDENING)/update/charge.txt $(CELLS)
	mkdir -p $(REFERENCE)
	cp $(HARDENING)/update/glitch.txt $(HARDENING)/update/charge.txt $(REFERENCE)/

# every node at the five corners, outside CI
charge: $(HARDENING)/charge_all.txt

$(HARDENING)/charge_all.txt: $(EXTRACTED) $(DESCRIPTIONS) $(DESCRIBE) $(CHARGE)
	tclsh scripts/charge.tcl -nodes all -out $@ $(CELLS)

$(HARDENING)/baseline/charge.txt: $(DESCRIPTIONS) $(DESCRIBE) $(CHARGE) scripts/baseline.tcl
	tclsh scripts/charge.tcl $(HARDENING_OPTIONS) -baseline -out $@ $(CELLS)

# phony, so that a failing run keeps its report
hardening-rules: $(LAYOUTS) $(DESCRIPTIONS) tcl/harc/checker.tcl scripts/check_hardening.tcl
	@mkdir -p $(HARDENING)
	@rm -f $(HARDENING)/rules.txt
	HARC_CELLS="$(CELLS)" $(MAGIC) scripts/check_hardening.tcl > $(HARDENING)/check.log 2>&1; status=$$?; \
	grep '^check_hardening:' $(HARDENING)/check.log; \
	cat $(HARDENING)/rules.txt 2>/dev/null || tail -20 $(HARDENING)/check.log; exit $$status

# the second simulation of one committed critical width and of one height
# of the frontier just walked
glitch-cross: $(HARDENING)/glitch.txt
	tclsh scripts/glitch_cross.tcl -figure width
	tclsh scripts/glitch_cross.tcl -figure height

$(HARDENING)/baseline/glitch.txt: $(DESCRIPTIONS) $(GLITCH) scripts/baseline.tcl
	tclsh scripts/glitch.tcl $(HARDENING_OPTIONS) -baseline -out $@ $(CELLS)

# full glitch grid and frontier, outside CI, run as shards; the merge
# names every shard that is missing or failed
GLITCH_CELLS ?= $(CELLS)
GLITCH_CORNERS ?=

glitch-full glitch-frontier: glitch-%: $(EXTRACTED)
	tclsh scripts/glitch_shards.tcl $* $(foreach corner,$(GLITCH_CORNERS),-corner $(corner)) $(GLITCH_CELLS)
	$(MAKE) --no-print-directory -k -f $(HARDENING)/$*/shards.mk || true
	tclsh scripts/glitch_merge.tcl $*

# the report is written from the committed reference once CI's runs have
# proved it, and from a clean tree, as the datasheets are
hardening-report: $(HARDENING)/glitch.txt $(HARDENING)/charge.txt hardening-rules
	tclsh scripts/hardening_report.tcl $(DATASHEET_OPTIONS) $(CELLS)

update-baseline-hardening: $(HARDENING)/baseline/glitch.txt $(HARDENING)/baseline/charge.txt
	mkdir -p views/baseline
	cp $(HARDENING)/baseline/glitch.txt $(HARDENING)/baseline/charge.txt views/baseline/
