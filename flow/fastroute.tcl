# Metal2 kept mostly for pin access
# The cells' pins are all on Metal1, so each one lands on Metal2 first. With less of Metal2 for the
# global router, more vertical runs go to Metal4 and the detailed router has fewer shorts to clear.
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
