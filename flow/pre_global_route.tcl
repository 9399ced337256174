# Pin access with one access point a pin

# Pin access takes most of the routing time on this OpenROAD build. The default of three access
# points a pin took three times as long, and one routes this block clean. The stock script calls
# pin_access with no such option, so the command is wrapped here.
rename pin_access stock_pin_access
proc pin_access {args} {
    stock_pin_access -min_access_points 1 {*}$args
}
