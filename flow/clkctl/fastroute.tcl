# ----------------------------------------------------------------------
# fastroute.tcl   global routing layers and capacity
# ----------------------------------------------------------------------
# Thirty per cent of each layer is held back from the global router, so
# that the detailed router converges in a few passes.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
