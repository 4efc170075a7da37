# Less of met1 and met2 for the global router: with 0.2 on every layer it left met3 and met4
# nearly empty and the detailed router started from 3300 violations, mostly met1 shorts.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-met5 0.2
set_routing_layers -clock met3-met5
set_routing_layers -signal met1-met5
