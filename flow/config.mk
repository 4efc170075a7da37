# wk_logic through the stock flow on sky130hd; flow/run.sh runs it under build/flow
WK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
WK_RTL := $(abspath $(WK_FLOW)/../rtl)
WK_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wk_logic
export PLATFORM = sky130hd

# every module in rtl/, the package first
export VERILOG_FILES = $(WK_RTL)/wk_pkg.sv \
  $(filter-out $(WK_RTL)/wk_pkg.sv,$(sort $(wildcard $(WK_RTL)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
# abc builds the adders: with the kit's full-adder cells in ripple the sequencer had -2.9 ns of
# slack on wck before placement, with abc's +0.9 ns
export ADDER_MAP_FILE :=

# SDC_FILE is not kept past synthesis, so the hooks read the SDC as WK_SDC
export SDC_FILE = $(WK_FLOW)/wk_logic.sdc
export WK_SDC = $(SDC_FILE)
export PRE_SYNTH_TCL = $(WK_FLOW)/wck_root.tcl

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WK_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(WK_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
# Setup repair works on the worst 5 % of the failing endpoints, not on all of them. The
# estimate from global routes is pessimistic, and repairing every endpoint there took 279 s
# against 42 s.
export TNS_END_PERCENT = 5
# the bench reads its own reports (flow/report.tcl), not the stock metrics
export SKIP_REPORT_METRICS = 1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
# A site of padding on each side keeps cells from abutting. Pin access then has no rows of
# abutting cells to solve together, which took 4 of its 6 minutes.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# Timing-driven placement removes every buffer and buffers the divider's loads anew, with
# wck_root at the end of the chain (1.4 ns more wck latency).
export GPL_TIMING_DRIVEN = 0
export FASTROUTE_TCL = $(WK_FLOW)/fastroute.tcl

# routing hooks: threads for pin access and the detailed router, and antennas repaired with a
# margin in place of the stock step
export PRE_GLOBAL_ROUTE_TCL = $(WK_FLOW)/pin_access.tcl
export MAX_REPAIR_ANTENNAS_ITER_GRT =
export POST_GLOBAL_ROUTE_TCL = $(WK_FLOW)/antenna.tcl
export PRE_DETAIL_ROUTE_TCL = $(WK_FLOW)/detail_route.tcl
