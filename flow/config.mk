# hop_logic on sky130hd, through the stock flow
export DESIGN_NAME = hop_logic
export DESIGN_NICKNAME = hop_logic
export PLATFORM = sky130hd

HOP_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
HOP_ROOT := $(abspath $(HOP_FLOW_DIR)/..)
HOP_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(HOP_ROOT)/rtl/hop_logic.sv $(HOP_ROOT)/rtl/hop_line_register.sv
export SDC_FILE = $(HOP_FLOW_DIR)/hop_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The IP runs from 1.71 to 1.89 V and -40 to 85 C. No Liberty sits at 1.71 V, so the slow side is
# bounded by the 1.60 V views at both temperature ends and the fast side by ff_n40C_1v95. Both
# slow views are needed because the cells are slower cold at 1.60 V (temperature inversion), by
# about 0.1 ns on an inv_8 into 0.2 pF, while clock-to-Q is slower hot.
export CORNERS = slow slow_cold fast
export SLOW_LIB_FILES = $(HOP_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(HOP_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HOP_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PRE_FLOORPLAN_TCL = $(HOP_FLOW_DIR)/pre_floorplan.tcl

# Clock
export PRE_CTS_TCL = $(HOP_FLOW_DIR)/pre_cts.tcl

# Repair
# Outputs are left unbuffered, so the inverters of DIV_DC and CAP_A are sized to drive their
# lines rather than feeding one more buffer. The larger clear flops are kept out because their
# clock-to-Q into a driver's input is longer than dfrtp_1's (at ss_n40C_1v60, 1.10 ns for
# dfrtp_4 into 9 fF against 0.83 ns for dfrtp_1 into 13 fF), and the repair picked them anyway.
export BUFFER_PORTS_ARGS = -inputs
export DONT_USE_CELLS = sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dfrtp_4
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

export OR_SEED = 1
