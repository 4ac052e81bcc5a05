export DESIGN_NAME = kr_logic
export DESIGN_NICKNAME = kr_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(KR_ROOT)/rtl/kr_input_regs.sv $(KR_ROOT)/rtl/kr_test_chain.sv $(KR_ROOT)/rtl/kr_logic.sv
export SDC_FILE = $(KR_ROOT)/flow/kr_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# LINE AND GATE DRIVERS
# The behavioural drivers are read as black boxes and then defined by the kit
# cells of logic/cell_map.v, which are marked dont_touch before the flow's
# first buffer removal.
export SYNTH_BLACKBOXES = kr_line_driver kr_gate_driver
export SYNTH_CANONICALIZE_TCL = $(KR_ROOT)/flow/cell_map.tcl
export KR_CELL_MAP = $(KR_ROOT)/logic/cell_map.v
export PRE_FLOORPLAN_TCL = $(KR_ROOT)/flow/keep_cells.tcl
export PRE_CTS_TCL = $(KR_ROOT)/flow/release_gate_driver.tcl
export POST_CTS_TCL = $(KR_ROOT)/flow/keep_cells.tcl

# CORNERS
# ss at 1.60 V and -40 C is the kit's nearest view to ss_cold (1.62 V, -40 C),
# ff at 1.95 V and 100 C the nearest to ff_hot (1.98 V, 125 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE AND PORTS
# CLK reaches kr_timing straight from the pin, so the eleven input registers
# take it without a tree, to avoid delaying the row address past WL_EN. The
# line drivers already buffer every macro output.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets TCLK
export DONT_BUFFER_PORTS = 1
export SYNTH_INSBUF = 0

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
