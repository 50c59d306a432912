# ============================================================================
# fastroute.tcl -- global routing layers and their adjustment
# ============================================================================
# The platform leaves 95 % of each layer to the global router; 70 % keeps its guides
# within what the detailed router can finish.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
