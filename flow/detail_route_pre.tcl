# ----------------------------------------------------------------------
# detail_route_pre.tcl   Pin access again after antenna diodes
# ----------------------------------------------------------------------

# The first pass takes the access points that global routing stored. The
# antenna repair after it places diodes, which have none, and a pass with
# -no_pin_access then stops on DRT-0218, so every later pass computes its
# own access, one point a pin.
if { [info commands hebline_detailed_route] eq "" } {
    set ::hebline_route_passes 0
    rename detailed_route hebline_detailed_route
    proc detailed_route { args } {
        if { [incr ::hebline_route_passes] > 1 } {
            set index [lsearch -exact $args -no_pin_access]
            if { $index >= 0 } {
                set args [lreplace $args $index $index]
            }
            lappend args -min_access_points 1
        }
        hebline_detailed_route {*}$args
    }
}
