export DESIGN_NAME = almquad_ctrl
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(ALMQUAD_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ALMQUAD_ROOT)/flow/almquad_ctrl.sdc
# The flow unsets SDC_FILE before the clock tree, and post_cts.tcl reads the SDC again.
export ALMQUAD_SDC = $(SDC_FILE)

# SYNTHESIS
# Without -noabc the adders on sky130hd become slow ripple chains.
export SYNTH_ARGS = -noabc

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# Two sites of padding in global placement and one in detailed placement give every pin room for
# its access point and take about a fifth of the first routing pass's violations away. At 40%
# utilization the sequencer of the preset start left two violations that the detailed router
# took twelve more passes to clear, 9.6 against 4.0 CPU minutes.
export CORE_UTILIZATION = 38
export PLACE_DENSITY = 0.6
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CLOCK TREE
# Timing repair after the tree runs in post_cts.tcl, after the SDC is read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ALMQUAD_ROOT)/flow/post_cts.tcl

# ROUTING
# The detailed router takes the access points that pre_global_route.tcl makes, one a pin.
export OR_SEED = 1
export PRE_GLOBAL_ROUTE_TCL = $(ALMQUAD_ROOT)/flow/pre_global_route.tcl
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -no_pin_access -verbose 1

# REPORTS
# Our own reports time the layout, so the flow's metrics and its IR drop analysis are left out.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

export NUM_CORES = 1
