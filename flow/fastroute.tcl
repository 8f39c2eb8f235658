# Global routing: 0.3 of each layer's capacity held back (signoff help
# closing, ihp-sg13g2), and more on Metal2, where the cells' pins sit and
# the detailed router needs room to reach them.
set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_global_routing_layer_adjustment Metal2 0.45
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
