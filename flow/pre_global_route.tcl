# PIN ACCESS
# One access point a pin instead of three, both here and in the detailed router, which then takes
# these (DETAILED_ROUTE_ARGS). With three, pin access and the router's first iterations took most
# of the flow's CPU time, and one still routes clean.
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access -min_access_points 1 {*}$args
}
