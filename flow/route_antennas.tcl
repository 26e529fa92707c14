# The router takes its access points from global routing, so a diode added after routing has none
# until pin access runs again.
set route_args [concat -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
  -output_maze $::env(RESULTS_DIR)/maze.log $::env(DETAILED_ROUTE_ARGS)]
for {set pass 0} {$pass < 5 && [check_antennas] > 0} {incr pass} {
  repair_antennas
  pin_access
  detailed_route {*}$route_args
}
