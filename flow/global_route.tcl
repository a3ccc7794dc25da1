# Antenna margin for the global-route step, read by the stock flow as PRE_GLOBAL_ROUTE_TCL
#
# The global-route step repairs antennas on its own estimate of the wires, and the detailed
# router's wires then broke the rule on 25 nets. Each repair after detailed routing routes
# again for about three minutes, so the step's own repair is given a 60% margin instead.
# The repair after detailed routing still runs and still has the last word.
rename repair_antennas phacal_stock_repair_antennas
proc repair_antennas {args} {
    phacal_stock_repair_antennas {*}$args -ratio_margin 60
}
