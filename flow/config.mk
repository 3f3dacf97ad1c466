export DESIGN_NAME = xo_ready
export DESIGN_NICKNAME = xo_ready
export PLATFORM = sky130hd

export VERILOG_FILES = $(XO_FLOW_DIR)/../rtl/xo_ready.sv
export SDC_FILE = $(XO_FLOW_DIR)/xo_ready.sdc
export XO_SDC_FILE = $(SDC_FILE)

export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

# repair at both ends of the range, against the IP's ss_cold and ff_hot
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# post-CTS repair from the project's hook, where the SDC is sourced again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(XO_FLOW_DIR)/post_cts.tcl

export NUM_CORES = 2

# No tree or port buffers on clk_raw: at 62.5 ns nothing needs balancing, and
# every buffer there would switch at 16 MHz after ready.
export DONT_BUFFER_PORTS = 1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets count_clk
