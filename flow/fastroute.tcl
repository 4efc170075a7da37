# Less of met1 and met2 for the global router, so that the detailed router starts from fewer
# met1 shorts: 3300 violations with 0.2 on every layer, 1500 with 0.6 and 0.4, 1100 now.
# Signals stay off met5, which carries the power straps and took 0.2 mm of them; the detailed
# router then needs 9 instead of 10.5 CPU-minutes.
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2 0.5
set_global_routing_layer_adjustment met3-met4 0.2
set_routing_layers -clock met3-met4
set_routing_layers -signal met1-met4
