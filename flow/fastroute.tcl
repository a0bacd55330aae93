# ------------------------------------------------------------------
# fastroute.tcl   global routing layers and capacity
# ------------------------------------------------------------------

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# 30% of each layer's capacity is held back, against the platform's 5%,
# which spreads the global routes and shortens detailed routing.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
