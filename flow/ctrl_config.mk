# corbit_ctrl through the stock flow on sky130hd, with CORBIT_ROOT set by flow/ctrl_flow.py

export DESIGN_NAME = corbit_ctrl
export DESIGN_NICKNAME = corbit_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CORBIT_ROOT)/rtl/corbit_ctrl.sv
export SDC_FILE = $(CORBIT_ROOT)/flow/corbit_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The flow repairs setup at the slow Liberty and hold at the fast one. Slow is ss at 1.60 V and
# -40 C, the kit's nearest view below the 1.62 V supply floor and slower than its 100 C twin.
# Fast is ff at 1.95 V and -40 C, which leaves less hold slack than the 100 C view (0.214 against
# 0.226 ns on the routed block).
CTRL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.45

# Timing repair
# CTS repair is moved into ctrl_post_cts.tcl, which reads the SDC again once the tree is built.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CORBIT_ROOT)/flow/ctrl_post_cts.tcl
export CORBIT_CTRL_SDC = $(SDC_FILE)

# Clock tree
# CTS may add a dummy load cell to balance skew. Its output drives no net, so the SPEF has no
# entry for it and the sign-off timing refuses the design as unannotated. The stock arguments
# are kept, and dummy loads are turned off.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
