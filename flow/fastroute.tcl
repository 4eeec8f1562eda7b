# The global router leaves M2 at a third of its tracks and M4 and M5 almost empty, and the detailed
# router then finds most of its violations on M2 beside the cells' pins. Less M2 and M3 capacity in
# the global router moves the longer wires up a layer pair and leaves the pin layers room.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25
set_global_routing_layer_adjustment M2 0.6
set_global_routing_layer_adjustment M3 0.45

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
