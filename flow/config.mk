# baulo_seq on the stock sky130hd platform

export DESIGN_NAME = baulo_seq
export DESIGN_NICKNAME = baulo_seq
export PLATFORM = sky130hd

# Our own Yosys netlist stands in for the flow's synthesis.
export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/../build/seq/baulo_seq.v
export SDC_FILE = $(DESIGN_DIR)/baulo_seq.sdc

# Slow and fast corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port delays follow the clock tree, so the SDC is read again once the tree is
# built and timing repair moves there. The flow unsets SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export BAULO_SDC = $(SDC_FILE)

# The transistor bench knows the storage nodes of dfrtp_1 only.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dfrtp_4

# Floorplan
export CORE_UTILIZATION = 25
