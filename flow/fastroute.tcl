# ==============================================================================
# fastroute.tcl -- global routing layers and adjustment
# ==============================================================================
# Metal2 to Metal5 with a 0.3 adjustment, used with the cells' tracks of
# make_tracks.tcl to shorten detailed routing on this platform.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
