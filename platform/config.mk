# ORFS platform for the if12t library (idealfold, SKY130, 4.08 um rows).
# Used with PLATFORM_DIR pointing at this folder (see tests/cases/block/config.mk).
# Nothing here is written into $(FLOW_HOME); kit files are read in place.

export PROCESS = 130

IF12T_REPO    := $(abspath $(PLATFORM_DIR)/..)
# The library views (LEF + Liberty) made by idealfold; IF12T_LIB_DIR may be
# overridden (e.g. to a provisional copy) but defaults to the repo's lib/.
export IF12T_LIB_DIR ?= $(IF12T_REPO)/lib
# Cell GDS from `python3 -m idealfold build -o build`
export IF12T_GDS_DIR ?= $(IF12T_REPO)/build/gds

#-----------------------------------------------------
# Tech/Libs
#-----------------------------------------------------
# The kit's technology LEF (sky130_fd_sc_hd), read in place.  Its file name
# differs from our cell LEF (OpenROAD names a LEF library by its file).
export TECH_LEF ?= $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
export SC_LEF    = $(IF12T_LIB_DIR)/if12t.lef

# tt drives synthesis; OpenROAD reads all three sign-off corners (CORNERS:
# read_liberty.tcl's define_corners), so its setup and hold repair (repair_timing after
# CTS and global route) work at tt, ss and ff, where the block's STA judges them. With
# tt and ss only, hold was repaired where it is slowest and block_sync's ff hold went
# -0.028 ns after a change of clkbuf_1.
export TT_LIB_FILES = $(IF12T_LIB_DIR)/if12t__tt_025C_1v80.lib
export SS_LIB_FILES = $(IF12T_LIB_DIR)/if12t__ss_100C_1v60.lib
export FF_LIB_FILES = $(IF12T_LIB_DIR)/if12t__ff_n40C_1v95.lib
export LIB_FILES    = $(TT_LIB_FILES) $(ADDITIONAL_LIBS)
export CORNERS      ?= tt ss ff
export GDS_FILES    = $(sort $(wildcard $(IF12T_GDS_DIR)/if12t__*.gds)) $(ADDITIONAL_GDS)

# Tap and fill are physical only; the three special inverters (2P1N, 1P2N,
# clocked Muller C) are tri-state/contention cells with no Liberty function:
# only ever instantiated by name in the RTL, never chosen by the resizer.
# The antenna diode (if12t__diode_2, LEF CLASS CORE ANTENNACELL, pin DIODE) is
# not dont-use: OpenROAD's repair_antennas (global route, detailed route) takes
# the library's ANTENNACELL master by itself; it has no Liberty function, so
# synthesis and the resizer never pick it.
export DONT_USE_CELLS += if12t__tap_1 if12t__fill_1 if12t__fill_2 if12t__fill_4 \
    if12t__fill_8 if12t__inv2p1n_1 if12t__inv1p2n_1 if12t__mullerc3_1

# Fillers, widest first is OpenROAD's choice; every width the library has.
export FILL_CELLS ?= if12t__fill_1 if12t__fill_2 if12t__fill_4 if12t__fill_8

#-----------------------------------------------------
# Yosys
#-----------------------------------------------------
export TIEHI_CELL_AND_PORT = if12t__conb_1 HI
export TIELO_CELL_AND_PORT = if12t__conb_1 LO
export MIN_BUF_CELL_AND_PORTS = if12t__buf_2 A X
export ABC_DRIVER_CELL = if12t__buf_2
export ABC_LOAD_IN_FF = 5
# Flip-flops: ORFS's synth.tcl maps $_DFF_* with `dfflibmap` on LIB_FILES (no
# DFF_LIB_FILE or DFF_MAP_FILE needed): the Liberty `ff` groups of if12t__dfxtp_*
# (plain), if12t__dfrtp_* (clear, RESET_B), if12t__dfstp_* (preset, SET_B) and
# if12t__edfxtp_1 (enable) are what it matches.
# Latches: $_DLATCH_P_/$_DLATCH_N_ onto if12t__dlxtp_1 (cells_latch.v; the
# Figure 1 latch of A Novel High-Performance Low-Cost Double-Upset Tolerant Latch Design,
# transmission gates, clock inverter inside).
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
# No clock gate (dlclkp) and no full/half adder cell in this library: no
# CLKGATE_MAP_FILE, and ADDER_MAP_FILE stays empty (Yosys maps adders to gates).
export ADDER_MAP_FILE ?=

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
export PLACE_SITE = if12t_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PRE_IO_PLACEMENT_TCL ?= $(PLATFORM_DIR)/io_pins.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl

# Well taps: tap_1 every TAP_DISTANCE um, checkerboard (see tapcell.tcl for
# the latch-up argument, Magic LU.2/LU.3: every diffusion within 15 um of a tap).
export TAP_CELL_NAME = if12t__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export TAP_DISTANCE ?= 13

export MACRO_PLACE_HALO ?= 40 40

#-----------------------------------------------------
# Place
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.60

#-----------------------------------------------------
# CTS and hold repair
#-----------------------------------------------------
# Clock tree from the balanced clock buffers only (CTS_BUF_LIST is what this
# ORFS passes to clock_tree_synthesis -buf_list; older ORFS read CTS_BUF_CELL).
export CTS_BUF_LIST ?= if12t__clkbuf_1 if12t__clkbuf_2 if12t__clkbuf_4 if12t__clkbuf_8
export CTS_BUF_CELL ?= if12t__clkbuf_4
# Hold repair: this ORFS has no HOLD_BUF_CELL variable; OpenROAD's repair_timing
# -hold picks its buffer from the library's buffers, if12t__dlygate4sd3_1 (0.6 ns
# at tt) among them. The variable is set for flows that read it.
export HOLD_BUF_CELL ?= if12t__dlygate4sd3_1

#-----------------------------------------------------
# Route
#-----------------------------------------------------
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export SET_RC_TCL ?= $(PLATFORM_DIR)/setRC.tcl
# OpenRCX rules of the sky130hd platform (same tech LEF and metal stack), read
# in place: the final report then writes 6_final.spef for sign-off STA.
export RCX_RULES ?= $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

# KLayout tech (LEF/DEF layer map for the GDS merge); layer colours are the
# kit's sky130A.lyp, read in place.
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/if12t.lyt

# `make drc`: the kit's KLayout deck (sky130A_mr.drc, read in place) through a
# wrapper that maps ORFS's in_gds/report_file to the deck's input/report and turns
# on its FEOL, BEOL and off-grid checks (the deck checks nothing without them).
export KLAYOUT_DRC_FILE ?= $(PLATFORM_DIR)/drc/if12t_kit.drc

# `make lvs` and write_cdl: the cells' CDL (from the LVS schematics, one
# subckt per cell, written by `python3 -m idealfold.platform cdl`).
export CDL_FILE ?= $(PLATFORM_DIR)/cdl/if12t.cdl

export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
