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

# ORFS's detailed-route arguments plus -no_pin_access: the router takes the pin access
# that global route computed and stored in the odb instead of computing it again
# (about 35 s of the route on 2 cores); 6_final.def is the same either way (checked on
# this block, as on block_sync).
export DETAILED_ROUTE_ARGS = -droute_end_iter $(DETAILED_ROUTE_END_ITERATION) -verbose 1 \
    -drc_report_iter_step 5 -no_pin_access
