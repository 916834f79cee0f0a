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

export CORE_UTILIZATION  = 45
export PLACE_DENSITY     = 0.55
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# Setup is repaired to 0.1 ns, and hold buffers may not take it below that,
# because the global route parasitics took 0.5 ns off the slack left after
# clock tree synthesis.
export SETUP_SLACK_MARGIN = 0.1

# The platform's routing script keeps 80 % of each layer for the global router,
# which left 8,500 violations, mostly met1 shorts, after the first detailed
# routing pass. At 60 % the global router overflowed on met2, so 70 % is kept.
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Left to itself, buffer_ports puts clkdlybuf4s15_1 on every port, and the
# footprint rule then keeps it there (0.8 ns on each SEG bit at slow).
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# ------------------------------------------------------------------------------
# Run time
# ------------------------------------------------------------------------------

export NUM_CORES = 2
