# Global routing layers (FASTROUTE_TCL, in place of the platform's, which derates every layer by 0.2): met1 carries
# the cells' rails and most of their pins, so the global router is told it holds less, and more of the wiring goes
# up to met2-met4; the detailed router then starts from fewer met1 conflicts and needs fewer iterations.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-met5 0.2
set_routing_layers -clock met3-met5
set_routing_layers -signal met1-met5
