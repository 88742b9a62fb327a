# ORFS design config: if12t_sync (UART TX/RX + two 4-byte FIFOs + two CRC-16
# engines, 166 flip-flops, most with asynchronous reset/set and a block-wide enable,
# and a latch) on the if12t platform in <repo>/platform: the synchronous proof block
# (issue 11).
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/tests/cases/block_sync/config.mk \
#        WORK_HOME=<repo>/build/block_sync/work NUM_CORES=$(nproc)
# Needs the flip-flops (dfrtp, dfstp; enables become muxes), clock buffers and the
# delay cell in lib/ (LEF and Liberty); synthesis maps flip-flops through the
# Liberty (dfflibmap), CTS builds the tree from platform CTS_BUF_LIST.
BLOCK_SYNC_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = if12t_sync
export DESIGN_NICKNAME = if12t_sync
export PLATFORM        = if12t
export PLATFORM_DIR    = $(abspath $(BLOCK_SYNC_DIR)/../../../platform)

export VERILOG_FILES = $(BLOCK_SYNC_DIR)/uart_crc.v
export SDC_FILE      = $(BLOCK_SYNC_DIR)/constraint.sdc

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60
# ORFS's CTS arguments plus -dont_use_dummy_load: a dummy load is a leaf cell with a
# floating output, and the detailed router kept a met1 short of the clock net to one
# (clkload*/Y) until a late full rip-up (48 iterations, 14 of 17 min on 2 cores).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {$(CTS_BUF_LIST)} \
    -dont_use_dummy_load
# Detailed route with ORFS's own arguments. Not -no_pin_access (reuse global route's pin
# access): after an antenna repair inserts a diode, ORFS routes again with the same
# arguments, and the new diode has no pin access (block_sync, 1 diode: DRT aborted in
# GuideProcessor::coverPins on an empty frPinAccess table).
# The FIFO arrays are registers, not a macro: let Yosys flatten them to flops.
export SYNTH_MEMORY_MAX_BITS = 4096
# Taps every 14.26 um (31 sites) instead of the platform's 13: a row then has a tap every
# 62 sites (28.52 um), room for the 60-site hldut_1 between two (at 13 um, 56 sites, it
# cannot be placed); the farthest diffusion from a tap along an nwell (platform
# tapcell.tcl) is then about 14.5 um horizontally and 2.6 um vertically, 14.7 um < 15
# (LU.2/LU.3), which the block's Magic drc(full) checks.
export TAP_DISTANCE = 14.26
