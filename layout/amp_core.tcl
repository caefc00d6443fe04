# ----------------------------------------------------------------------
# amp_core.tcl   Drawn residue amplifier pair, replica and loads
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Unit devices
# ----------------------------------------------------------------------
# kind      generator           w      l
set kinds {
    tail     nfet_01v8          10     0.5
    pair     nfet_01v8_lvt      2.8    0.35
    cascode  nfet_01v8_lvt      10     0.25
    source   pfet_01v8          10     0.5
    nswitch  nfet_01v8          1      0.15
    pswitch  pfet_01v8          2      0.15
    load     res_high_po_0p69   1      13.7
    cross    res_high_po_0p69   1      32.4
    holdcap  cap_mim_m3_1       16     16
    cmgcap   cap_mim_m3_1       10     10
    loadcap  cap_mim_m3_1       8.5    8.5
}

# ----------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------
# One symbol is one unit. MOS nets are gate, source and drain, resistor
# and capacitor nets are top and bottom. d is a dummy. The replica is a
# full copy of the main amplifier, and each of its groups shares the
# centroid of the main groups in its row.
set rows {
    tail    vss  {d T R T R T R T R T R T R T R T R D R T R T R T R T R T R T R T R T d}
                 {D {tail vss tail} T {tailm vss tm} R {tail vss rtm} d {vss vss vss}}
    pair    vss  {d A B C D B A D C C D A B D C B A d}
                 {A {inp tm dn} B {inn tm dp} C {rip rtm rdn} D {rin rtm rdp} d {vss vss vss}}
    cascode vss  {d A B C D B A D C C D A B D C B A d}
                 {A {cascm dn vresn} B {cascm dp vresp} C {casc rdn ron} D {casc rdp rop} d {vss vss vss}}
    source  vdd  {d A B C D B A D C C D A B D C B A A B C D B A D C C D A B D C B A d}
                 {A {cmgm vdd vresp} B {cmgm vdd vresn} C {cmg vdd rop} D {cmg vdd ron} d {vdd vdd vdd}}
    load    vss  {d A C D B d}
                 {A {vdd vresp} B {vdd vresn} C {vdd rop} D {vdd ron} d {vss vss}}
    cross   vss  {d A C D B d}
                 {A {cmm vresp} B {cmm vresn} C {rcm rop} D {rcm ron} d {vss vss}}
    loadcap vss  {L} {L {vresp vresn}}
    nswitch vss  {T C G}
                 {T {top tail tailm} C {top casc cascm} G {top cmg cmgm}}
    pswitch vdd  {T C G}
                 {T {topb tail tailm} C {topb casc cascm} G {topb cmg cmgm}}
    holdcap vss  {T C} {T {tailm vss} C {cascm vss}}
    cmgcap  vss  {G} {G {cmgm vss}}
}

set ports {inp inn vresp vresn rip rin rop ron rcm tail casc cmg top topb vdd vss}

# outputs never run beside each other on a track or a column
set outputs {vresp vresn rop ron}

# ----------------------------------------------------------------------
# Grid, microns
# ----------------------------------------------------------------------
set gap      0.6
set track    1.2
set clear    1.2
set column   1.2
set left     -2.0

# Magic's internal unit is 5 nm with this technology file
proc um {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc vwire {layer x y1 y2 w} { rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc pad {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# orders nets so that no two outputs are neighbours where others can
# stand between them
proc spread {nets outputs} {
    set loud {}
    set quiet {}
    foreach net [lsort -unique $nets] {
        if {$net in $outputs} { lappend loud $net } else { lappend quiet $net }
    }
    set order {}
    foreach net $loud {
        lappend order $net
        if {[llength $quiet]} {
            lappend order [lindex $quiet 0]
            set quiet [lrange $quiet 1 end]
        }
    }
    return [concat $order $quiet]
}

proc via {cut x y} {
    switch $cut {
        via1 { pad metal1 $x $y 0.16;  pad metal2 $x $y 0.16;  pad via1 $x $y 0.13 }
        via2 { pad metal2 $x $y 0.185; pad metal3 $x $y 0.185; pad via2 $x $y 0.14 }
        via3 { pad metal3 $x $y 0.19;  pad metal4 $x $y 0.19;  pad via3 $x $y 0.16 }
    }
}

# places one generated device with its FIXED_BBOX corner at x y, and
# returns its origin, its size and the offset of its left guard ring
proc place {name x y generator args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$args
    set def [instance list celldef $name]
    lassign [cellname property $def FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {$x - $x1 / 200.0}] [expr {$y - $y1 / 200.0}] \
                 [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] [expr {$x1 / 200.0}]]
}

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------
drc off
units internal
snap internal
load amp_core

# Each stub runs from a terminal to its net's track. A MIM plate's stub
# also names the height where it steps from metal4 down to metal3, clear
# of the capacitor's own metal3.
#
# The offsets below were read from the kit generators' output. A MOS
# gate contact sits 0.51 um below the top of the device box, and its
# source and drain strips 0.145 um outside the gate edges. Resistor bars
# repeat at w + 0.48 um, with end contacts centred l/2 + 1 um from the
# middle of the bar. A MIM's bottom-plate strip is centred w/2 + 0.67 um
# right of the generator's origin, which lies inside the top plate.
set stubs {}
set y 0.0

foreach {kind generator w l} $kinds { dict set units $kind [list $generator $w $l] }

foreach {kind body pattern nets} $rows {
    lassign [dict get $units $kind] generator w l
    set mos [string match *fet* $generator]
    set cap [string match cap* $generator]

    set above {}
    set below [expr {$cap ? {} : $body}]
    foreach symbol $pattern {
        set terminals [dict get $nets $symbol]
        if {$cap} {
            lappend below {*}$terminals
        } else {
            lappend above [lindex $terminals 0]
            lappend below {*}[lrange $terminals 1 end]
        }
    }
    set below [spread $below $outputs]
    set above [spread $above $outputs]

    set index 0
    foreach net $below {
        incr index
        dict set tracks $kind/below/$net [list $net [expr {$y + $track * $index}]]
    }
    set base [expr {$y + $track * $index + $clear + ($cap ? 2.0 : 0.0)}]
    set x 0.0

    if {$mos} {
        set sd [expr {$l / 2.0 + 0.145}]
        set index 0
        foreach symbol $pattern {
            lassign [place ${kind}_$index $x $base $generator w $w l $l nf 1 botc 0 viagl 100] \
                ox oy width height ring
            lassign [dict get $nets $symbol] gate source drain
            lappend stubs [list $kind $gate   $ox                      [expr {$oy + $height / 2 - 0.51}] above]
            lappend stubs [list $kind $source [expr {$ox - $sd}]       $oy below]
            lappend stubs [list $kind $drain  [expr {$ox + $sd}]       $oy below]
            lappend stubs [list $kind $body   [expr {$ox + $ring}]     $oy below]
            set x [expr {$x + $width + $gap}]
            incr index
        }
        set x [expr {$x - $gap}]

        # one n-well for the whole PMOS row
        if {[string match pfet* $generator]} {
            rect nwell -0.4 [expr {$base - 0.4}] [expr {$x + 0.4}] [expr {$base + $height + 0.4}]
        }
    } elseif {$cap} {
        set index 0
        foreach symbol $pattern {
            lassign [place ${kind}_$index $x $base $generator w $w l $l] ox oy width height
            lassign [dict get $nets $symbol] top bottom
            set drop [expr {$base - 2.0}]
            lappend stubs [list $kind $top    $ox                          $oy below $drop]
            lappend stubs [list $kind $bottom [expr {$ox + $w / 2 + 0.67}] $oy below $drop]
            set x [expr {$x + $width + 3.0}]
            incr index
        }
        set x [expr {$x - 3.0}]
    } else {
        set count [llength $pattern]
        lassign [place ${kind}_0 $x $base $generator w $w l $l nx $count wmin 0.35 wmax 0 viagl 100] \
            ox oy width height ring
        set end [expr {$l / 2.0 + 1.0}]
        set i 0
        foreach symbol $pattern {
            set bar [expr {$ox + ($i - ($count - 1) / 2.0) * ($w + 0.48)}]
            lassign [dict get $nets $symbol] top bottom
            lappend stubs [list $kind $top    $bar [expr {$oy + $end}] above]
            lappend stubs [list $kind $bottom $bar [expr {$oy - $end}] below]
            incr i
        }
        lappend stubs [list $kind $body [expr {$ox + $ring}] $oy below]
        set x $width
    }

    set top [expr {$base + $height + $clear}]
    set index 0
    foreach net $above {
        dict set tracks $kind/above/$net [list $net [expr {$top + $track * $index}]]
        incr index
    }
    set y [expr {$top + $track * $index}]
}

# ----------------------------------------------------------------------
# Stubs
# ----------------------------------------------------------------------
foreach stub $stubs {
    lassign $stub kind net x y side drop
    set key $kind/$side/$net
    lassign [dict get $tracks $key] - ty
    if {$drop eq ""} {
        vwire metal1 $x $y $ty 0.26
        via via1 $x $ty
    } else {
        vwire metal4 $x $y $drop 0.4
        via via3 $x $drop
        vwire metal3 $x $drop $ty 0.4
        via via2 $x $ty
    }
    dict lappend spans $key $x
}

# ----------------------------------------------------------------------
# Tracks and columns
# ----------------------------------------------------------------------
# Every port, and every net on more than one track, gets an m3 column
# left of the rows, joined to each of its m2 tracks.
set count {}
dict for {key value} $tracks { dict incr count [lindex $value 0] }
set joined {}
dict for {net n} $count {
    if {$n > 1 || $net in $ports} { lappend joined $net }
}
set columns {}
foreach net [spread [concat vss vdd $joined] $outputs] {
    if {$net in $joined} {
        dict set columns $net [expr {$left - $column * [dict size $columns]}]
    }
}

dict for {key value} $tracks {
    lassign $value net ty
    set xs [lsort -real [dict get $spans $key]]
    set x1 [lindex $xs 0]
    if {[dict exists $columns $net]} {
        set x1 [dict get $columns $net]
        via via2 $x1 $ty
        dict lappend heights $net $ty
    }
    hwire metal2 $ty [expr {$x1 - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.3
    dict set labels $net [list metal2 $x1 $ty]
}

dict for {net x} $columns {
    set ys [lsort -real [dict get $heights $net]]
    vwire metal3 $x [expr {[lindex $ys 0] - 0.5}] [expr {[lindex $ys end] + 0.5}] 0.4
    dict set labels $net [list metal3 $x [lindex $ys end]]
}

# ----------------------------------------------------------------------
# Labels and ports
# ----------------------------------------------------------------------
dict for {net where} $labels {
    lassign $where layer x ty
    box [um [expr {$x - 0.1}]] [um [expr {$ty - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$ty + 0.1}]]
    label $net c $layer
    set index [lsearch $ports $net]
    if {$index >= 0} { port make [expr {$index + 1}] }
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------
select top cell
file mkdir build
gds write build/amp_core.gds
quit -noprompt
