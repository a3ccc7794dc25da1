# Global routing layers, read by the stock flow as FASTROUTE_TCL
#
# The cell pins sit on li1 and are reached through met1, so the global router is kept to
# half of met1 and two thirds of met2 and sends the long nets of the weight buses to met3
# and met4. With the platform's 20% on every layer the detailed router met several
# thousand met1 shorts.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.35
set_global_routing_layer_adjustment met3-met5 0.1

set_routing_layers -clock met3-met5
set_routing_layers -signal met1-met5
