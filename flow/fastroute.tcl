# Global routing layers
# Metal2 carries every Via1 landing of the cells' Metal1 pins, so it is given far less
# room for through wires than the layers above, which pushes vertical runs up to Metal4.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.8
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
