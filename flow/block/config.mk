# OpenROAD-flow-scripts configuration of vimux_block on ihp-sg13g2; VIMUX_ROOT is the repository,
# which `make block` sets
export DESIGN_NAME = vimux_block
export DESIGN_NICKNAME = vimux_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(VIMUX_ROOT)/flow/block/vimux_block.v
export SDC_FILE = $(VIMUX_ROOT)/flow/block/constraint.sdc

# the vimux views: LEF abstracts, the drawn GDS, and the Liberty of both corners; on this platform
# only ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS reach synthesis and timing
export ADDITIONAL_LEFS = $(sort $(wildcard $(VIMUX_ROOT)/lef/vimux_*.lef))
export ADDITIONAL_GDS = $(sort $(wildcard $(VIMUX_ROOT)/build/gds/vimux_*.gds))
export ADDITIONAL_TYP_LIBS = $(VIMUX_ROOT)/lib/vimux_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(VIMUX_ROOT)/lib/vimux_slow_1p08V_125C.lib

export PRE_FLOORPLAN_TCL = $(VIMUX_ROOT)/flow/block/dont_touch.tcl

# the platform's power ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.30
export USE_FILL = 1
export OR_SEED = 7
