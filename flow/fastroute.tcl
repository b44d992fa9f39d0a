set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# The global router does not count the Via1 landings of pin access on Metal2,
# so Metal2 gets a stiffer adjustment and vertical runs move up to Metal4
set_global_routing_layer_adjustment Metal2 0.6

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
