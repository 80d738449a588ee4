# Metal2 and Metal3 take the pins' vias, so the global router keeps more of their room free
set_global_routing_layer_adjustment Metal2-Metal3 0.5
set_global_routing_layer_adjustment Metal4-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
