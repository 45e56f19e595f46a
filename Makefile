CELLS := C2_X1

export PDK := ihp-sg13g2
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
RULES := rules/sg13g2_template.tcl
PACKAGE := $(wildcard tcl/harc/*.tcl)

NETLISTS := $(foreach cell,$(CELLS),build/netlist/$(cell).spice)
LAYOUTS := $(foreach cell,$(CELLS),build/mag/$(cell).mag)
GDS := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
LEFS := $(foreach cell,$(CELLS),build/lef/$(cell).lef)

.PHONY: all netlist layout views template unit test signoff update-views clean
.DELETE_ON_ERROR:

all: netlist views

netlist: $(NETLISTS)
layout: $(LAYOUTS)
views: $(GDS) $(LEFS)

build/netlist/%.spice: cells/%.tcl $(PACKAGE) scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

build/mag/%.mag: cells/%.tcl $(RULES) $(PACKAGE) scripts/build_cell.tcl
	HARC_CELL=$* $(MAGIC) scripts/build_cell.tcl > build/$*.layout.log 2>&1 || { tail -20 build/$*.layout.log; exit 1; }
	@tail -1 build/$*.layout.log

# drc, gds and lef come from one Magic run
build/gds/%.gds build/lef/%.lef: build/mag/%.mag scripts/cell_views.tcl scripts/finish_gds.py
	HARC_CELL=$* $(MAGIC) scripts/cell_views.tcl > build/$*.views.log 2>&1 || { tail -20 build/$*.views.log; exit 1; }
	@tail -1 build/$*.views.log
	$(PYTHON_EXE) scripts/finish_gds.py build/gds/$*.gds $(RULES)

template:
	$(MAGIC) scripts/read_template.tcl

update-views: $(LEFS)
	cp $(LEFS) views/lef/

unit:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/harc.toml

test: unit all
	cat signoff/pending
	signoff run signoff/harc.toml

clean:
	rm -rf build
