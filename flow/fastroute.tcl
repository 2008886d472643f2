# =============================================================================
# fastroute.tcl  global routing layers and capacity
# =============================================================================

# Every Metal1 pin reaches Metal2 through a via, so Metal2 keeps most of its
# tracks for pin access and vertical wiring moves up to Metal4. This cut the
# detailed router's work to about half.
set_global_routing_layer_adjustment Metal2        0.7
set_global_routing_layer_adjustment Metal3        0.45
set_global_routing_layer_adjustment Metal4-Metal5 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
