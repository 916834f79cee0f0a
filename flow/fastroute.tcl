# ------------------------------------------------------------------------------
# fastroute.tcl               Global routing layers of lane_logic
# ------------------------------------------------------------------------------

set_global_routing_layer_adjustment met1      0.6
set_global_routing_layer_adjustment met2-met5 0.3

# The platform sets the layers only when FASTROUTE_TCL is empty, so they are
# given here again.
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
