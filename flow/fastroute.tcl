# Global routing layers

# Leave met1 to pin access and a third of met2 free, so that horizontal routes go to met3.
# On one placement the detailed router's first pass left 4,418 violations at 0.5 on met1
# and 3,102 at 0.8, and 0.9 left a seventh fewer than 0.8 after the second iteration.
set_global_routing_layer_adjustment met1 0.9
set_global_routing_layer_adjustment met2 0.3
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
