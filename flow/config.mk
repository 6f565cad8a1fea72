# ----------------------------------------------------------------------------
# config.mk: ORFS settings for the sequencer on sky130hd
# ----------------------------------------------------------------------------

PDK_ROOT     ?= /opt/pdk
PROJECT_HOME := $(abspath $(dir $(DESIGN_CONFIG))..)
SC_LIB_HOME  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design

export DESIGN_NAME   = sequencer
export PLATFORM      = sky130hd
export VERILOG_FILES = $(PROJECT_HOME)/rtl/sequencer.sv
export SDC_FILE      = $(PROJECT_HOME)/flow/constraint.sdc

# ---------------------------------------------------------------- outputs

export WORK_HOME     = $(PROJECT_HOME)/build/flow
export NUM_CORES     = 1

# ---------------------------------------------------------------- corners

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_HOME)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan

# The die is set by hand, 60 um square, so that the core holds two of the
# platform's met4 and met5 power stripes (27 um pitch) around 36 cells.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# ---------------------------------------------------------------- repair

export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------- placement

export PRE_DETAIL_PLACE_TCL             = $(PROJECT_HOME)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_HOME)/flow/padding.tcl
export PRE_CTS_TCL                      = $(PROJECT_HOME)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(PROJECT_HOME)/flow/padding.tcl
