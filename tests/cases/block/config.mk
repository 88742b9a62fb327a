# ORFS design config: if12t_block (SEC-DED 13,8 codec + 8-bit ALU + library
# sampler) on the if12t platform in <repo>/platform.
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/tests/cases/block/config.mk \
#        WORK_HOME=<repo>/build/block/work NUM_CORES=$(nproc)
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = if12t_block
export DESIGN_NICKNAME = if12t_block
export PLATFORM        = if12t
export PLATFORM_DIR    = $(abspath $(BLOCK_DIR)/../../../platform)

export VERILOG_FILES = $(BLOCK_DIR)/secded_alu.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# Keep the hand-instantiated library sampler (u_lib_*) as written: no resizing,
# no buffer removal, so every cell of the library stays in the routed block.
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl

# Detailed route with ORFS's own arguments. Not -no_pin_access (reuse global route's pin
# access): after an antenna repair inserts a diode, ORFS routes again with the same
# arguments, and the new diode has no pin access (block_sync, 1 diode: DRT aborted in
# GuideProcessor::coverPins on an empty frPinAccess table).
