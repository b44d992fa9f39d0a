set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# The global router does not count the Via1 landings of pin access on Metal2,
# so Metal2 gets a stiffer adjustment and vertical runs move up to Metal4.
# At 0.8 rather than 0.6 the first detailed routing pass leaves 68 Metal2
# shorts at cell pins against 289.
set_global_routing_layer_adjustment Metal2 0.8

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
