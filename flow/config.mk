# Ganrz digital top (sequencer and selector) on sky130hd, for the stock OpenROAD flow
FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/..)
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ganrz_digital
export DESIGN_NICKNAME = ganrz_digital
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ganrz_clock_gate.sv $(PROJECT_DIR)/rtl/ganrz_cal.sv \
    $(PROJECT_DIR)/rtl/ganrz_select.sv $(PROJECT_DIR)/rtl/ganrz_digital.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export PRE_FLOORPLAN_TCL = $(FLOW_CONFIG_DIR)/floorplan.tcl
export SYNTH_HDL_FRONTEND = slang

# No full-adder extraction. The kit's fa and ha cells take 0.6 to 1.4 ns at the slow corner, and the
# extraction also finds them in the selector's place logic, which then missed setup by 1 ns; ABC maps
# the few three-bit sums better as plain gates.
export ADDER_MAP_FILE =

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Clock tree below the clock gate only. A tree from the port put two buffers ahead of the gate and
# delay buffers on the synchroniser's branch, 0.6 ns more insertion delay on every registered output,
# which then missed its output delay at the slow corner. The selector's flip-flops hang off one clock
# buffer without a tree: a tree of two levels there put 0.9 ns of insertion delay on them at the slow
# corner, and the hold buffers that this then needed on LEVEL cost setup slack.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets sequencer.clock_gate.gated_clk
