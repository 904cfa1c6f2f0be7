# Capacity adjustment
# We hold back 30% of each layer from the global router, against the platform's 5%:
# with the finer tracks of make_tracks.tcl, that cut the routing time on this kit to a third.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
