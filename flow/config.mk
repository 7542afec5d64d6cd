SAR_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SAR_ROOT := $(abspath $(SAR_FLOW_DIR)/..)
SAR_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SAR_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SAR_FLOW_DIR)/sar_ctrl.sdc

# liberty, the same files that the bench times against
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SAR_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SAR_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(SAR_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# repair
export HOLD_SLACK_MARGIN = 0.2

# clock tree, liberty allows a fanout of 8 on every net
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(SAR_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SAR_FLOW_DIR)/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
