export DESIGN_NAME = harc_demo
export DESIGN_NICKNAME = harc_demo
export PLATFORM = ihp-sg13g2

# the structural netlist goes in as synthesised, so nothing restructures it
export SYNTH_NETLIST_FILES = $(HARC_ROOT)/build/block/harc_demo.v
export SDC_FILE = $(HARC_ROOT)/block/harc_demo.sdc

# the cells as built now, and the committed Liberty, so the block runs before characterisation
HARC_CELLS = C2_X1 C2N_X1 C2R_X1 C2S_X1 ACP2_X1
export ADDITIONAL_LEFS = $(foreach cell,$(HARC_CELLS),$(HARC_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(HARC_CELLS),$(HARC_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(HARC_ROOT)/views/lib/typ_1p20V_25C/harc_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(HARC_ROOT)/views/lib/slow_1p08V_125C/harc_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(HARC_ROOT)/views/lib/fast_1p32V_m40C/harc_fast_1p32V_m40C.lib

# 56 sites by 7 rows; the kit's pdn.tcl needs a core at least 53.6 um
# wide for its TopMetal straps, so the block brings its own grid
export DIE_AREA = 0 0 40.32 41.58
export CORE_AREA = 6.72 7.56 33.6 34.02
export PDN_TCL = $(HARC_ROOT)/block/pdn.tcl

# no buffer or resize on the block's nets: a buffer on an isochronic
# fork breaks the delay-insensitive assumptions
export PRE_FLOORPLAN_TCL = $(HARC_ROOT)/block/keep.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export GPL_TIMING_DRIVEN = 0
export PLACE_DENSITY = 0.70
