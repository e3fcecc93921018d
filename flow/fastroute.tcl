# Global routing layers of the lane logic

# Derate M2 and M3 more than the kit's 25 %, because the flip-flops' pins crowd
# those two layers and most of the detailed router's first-pass violations lie
# there.
set_global_routing_layer_adjustment M2 0.60
set_global_routing_layer_adjustment M3 0.50
set_global_routing_layer_adjustment M4-$::env(MAX_ROUTING_LAYER) 0.25

# routing layers as the kit sets them
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
