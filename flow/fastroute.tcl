# met1 carries the pins' access vias on sky130hd, so global routing keeps most of it free and
# sends the horizontal runs to met3
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
