FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = trim_reg
export DESIGN_NICKNAME = trim_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_reg.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The register runs from VOUT, 1.2 V in regulation, so the kit's 1.2 V Liberty set is used at
# every step, and the flow repairs at its slow (1.08 V) and fast (1.32 V) corners together.
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# PORTS
# No buffer on the ports: each input drives a cell or two and each output only its mux level's
# gates, and every cell costs simulation time in each whole-regulator run at transistor level.
export DONT_BUFFER_PORTS = 1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_MARGIN = 10
export PLACE_DENSITY = 0.6

# Custom tracks on the cells' own grid, because the platform's tracks miss it.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# No decap cells, which leave routing violations on this platform.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# POWER GRID
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
