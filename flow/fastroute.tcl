# Metal2 and Metal3 carry every pin's via, so global routing counts only about a third of their tracks
# and moves longer runs up to Metal4 and Metal5. Detailed routing then starts with fewer conflicts.
set_global_routing_layer_adjustment Metal2-Metal3 0.65
set_global_routing_layer_adjustment Metal4-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
