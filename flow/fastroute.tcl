# =============================================================================
# fastroute.tcl  global routing layers and capacity
# =============================================================================

# The denser tracks of make_tracks.tcl leave capacity that the global router
# need not use, so 30 % of it is held back to keep detailed routing short.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
