# ----------------------------------------------------------------------
# global_route_pre.tcl   Tie padding, access points, antenna margin
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] tie_padding.tcl]

# ORFS passes no access point count to pin_access, so the command is
# wrapped. One point a pin instead of three cuts pin access to under a
# third of its CPU time, and the detailed router reuses these points.
if { [info commands hebline_pin_access] eq "" } {
    rename pin_access hebline_pin_access
    proc pin_access { args } {
        hebline_pin_access -min_access_points 1 {*}$args
    }
}

# repair with a margin on the antenna ratio
if { [info commands hebline_repair_antennas] eq "" } {
    rename repair_antennas hebline_repair_antennas
    proc repair_antennas { args } {
        hebline_repair_antennas -ratio_margin $::env(HEBLINE_ANTENNA_MARGIN) {*}$args
    }
}
