# ------------------------------------------------------------------------------
# config.mk                   ORFS design configuration of lane_logic
# ------------------------------------------------------------------------------

LANE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LANE_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = lane_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(addprefix $(LANE_ROOT)/,$(LANE_RTL_FILES))
export SDC_FILE           = $(LANE_ROOT)/flow/lane_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's full-adder cells fix the checker's count as a ripple of about 1 ns
# a stage at the slow corner, so ABC maps the arithmetic itself.
export ADDER_MAP_FILE =

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LANE_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LANE_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan, placement and repair
# ------------------------------------------------------------------------------

# Hold is repaired to 0.1 ns because detailed routing takes about 0.04 ns off
# the APB input paths at slow. With 0.05 ns the routed block kept +0.014 ns on
# paddr[1] to window_held.
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.50
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Setup is repaired to 0.1 ns, and hold buffers may not take it below that,
# because the global route parasitics took 0.5 ns off the slack left after
# clock tree synthesis.
export SETUP_SLACK_MARGIN = 0.1

# met1 carries a rail every 2.72 um and every cell's pin access, so the global
# router gets 40 % of it and 70 % of met2 to met5. The platform's script would
# leave 80 % of met1 to the global router, and detailed routing then starts at
# several thousand violations. The adjustment is set at the floorplan, so every
# later stage's congestion estimate sees it.
export FASTROUTE_TCL = $(LANE_ROOT)/flow/fastroute.tcl

# The detailed router's last violations gathered on a222oi_1, so it is kept out
# of synthesis and repair, next to the platform's own list.
export DONT_USE_CELLS += sky130_fd_sc_hd__a222oi_1

# Left to itself, buffer_ports puts clkdlybuf4s15_1 on every port, and the
# footprint rule then keeps it there (0.8 ns on each SEG bit at slow).
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4
