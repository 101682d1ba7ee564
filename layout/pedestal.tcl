proc draw_pedestal {} {
    load pedestal -silent

    # mim array, four rows, one generator per tap
    # columns repeat every 28.06 um with the top plate strap at 12.7 and bare bottom plate beyond 25.4
    set x 0
    foreach {net columns} {vset 2 reset_level 5 pedestal 5} {
        lassign [device c$net sky130_fd_pr__cap_mim_m3_1 $x 0 \
            [list w 25 l 25 nx $columns ny 4]] x1 y1 x2 top
        for {set i 0} {$i < $columns} {incr i} {
            dict lappend straps $net [expr {$x1 + 12.7 + 28.06 * $i}]
            lappend flaps [expr {$x1 + 25.6 + 28.06 * $i}]
        }
        set x [expr {$x2 + 1.2}]
    }
    set width $x2
    set height [expr {$top + 2.6}]
    set bar [expr {$top + 0.6}]

    # string under the array, stripes 0 and 11 are dummies
    lassign [device string sky130_fd_pr__res_high_po_1p41 1 0.6 \
        {l 85.5 nx 12 viagl 100 viagr 100}] rx1 ry1 rx2 ry2
    for {set i 0} {$i < 12} {incr i} {
        lappend stripes [expr {$rx1 + 1.535 + 1.89 * $i}]
    }
    set upper [list [expr {$ry2 - 2.965}] [expr {$ry2 - 0.86}]]
    set lower [list [expr {$ry1 + 0.86}] [expr {$ry1 + 2.965}]]

    # units in series, vss at the top of xunit0
    foreach {ends pairs} [list $upper {2 3 4 5 6 7 8 9} $lower {1 2 3 4 5 6 7 8 9 10}] {
        foreach {first last} $pairs {
            rect metal1 [expr {[lindex $stripes $first] - 0.655}] [lindex $ends 0] \
                [expr {[lindex $stripes $last] + 0.655}] [lindex $ends 1]
        }
    }

    # dummies, xunit0 and guard ring to vss
    rect metal1 $rx1 [lindex $upper 0] [expr {[lindex $stripes 1] + 0.655}] [lindex $upper 1]
    rect metal1 $rx1 [lindex $lower 0] [expr {[lindex $stripes 0] + 0.655}] [lindex $lower 1]
    foreach ends [list $upper $lower] {
        lassign $ends yb yt
        rect metal1 [expr {[lindex $stripes 11] - 0.655}] $yb $rx2 $yt
        rect via1 [expr {[lindex $stripes 0] - 0.4}] [expr {$yb + 0.4}] \
            [expr {[lindex $stripes 0] + 0.4}] [expr {$yt - 0.4}]
    }

    # bottom plates to vss
    rect metal2 0 0.6 $width 1.6
    foreach flap $flaps {
        rect via2 $flap 0.8 [expr {$flap + 0.6}] 1.4
    }
    # the riser covers only the left dummy, to keep every unit under the same metal
    rect metal2 0 0.6 3.4 $height

    # top plates down to the tap bars
    dict for {net xs} $straps {
        foreach strap $xs {
            set left [expr {$strap - 0.5}]
            set right [expr {$strap + 0.5}]
            rect metal4 [expr {$strap - 0.26}] [expr {$top - 0.6}] [expr {$strap + 0.26}] $bar
            foreach layer {metal3 metal4} {
                rect $layer $left $bar $right [expr {$bar + 1}]
            }
            foreach layer {via2 via3} {
                rect $layer [expr {$left + 0.25}] [expr {$bar + 0.25}] \
                    [expr {$right - 0.25}] [expr {$bar + 0.75}]
            }
        }
    }

    # taps up to the bars, pedestal on the lower track
    foreach {net stripe track} {vset 4 1 reset_level 6 1 pedestal 8 0} {
        set middle [expr {([lindex $stripes $stripe] + [lindex $stripes $stripe+1]) / 2}]
        set turn [expr {[lindex [dict get $straps $net] 0] - 2}]
        set y [expr {$ry2 + 0.5 + 2 * $track}]
        rect metal1 [expr {$middle - 0.5}] [lindex $upper 0] [expr {$middle + 0.5}] [expr {$y + 1}]
        rect metal1 [expr {$middle - 0.5}] $y [expr {$turn + 1}] [expr {$y + 1}]
        rect metal1 $turn $y [expr {$turn + 1}] [expr {$bar + 1}]
        rect via1 [expr {$turn + 0.1}] [expr {$bar + 0.15}] [expr {$turn + 0.9}] [expr {$bar + 0.85}]
        rect metal2 $turn $bar [expr {[lindex [dict get $straps $net] end] + 0.5}] [expr {$bar + 1}]
        dict set centers $net [expr {($turn + [lindex [dict get $straps $net] end]) / 2}]
    }

    # vref over the taps
    set end [lindex $stripes 10]
    rect via1 [expr {$end - 0.4}] [expr {[lindex $upper 0] + 0.4}] \
        [expr {$end + 0.4}] [expr {[lindex $upper 1] - 0.4}]
    rect metal2 5.9 [lindex $upper 0] [expr {$end + 0.655}] [lindex $upper 1]
    rect metal2 5.9 [lindex $upper 0] 7.9 $height

    # pins on the top edge
    pin vss metal2 0 $bar 4 $height
    pin vref metal2 5.9 $bar 7.9 $height
    dict for {net center} $centers {
        pin $net metal2 [expr {$center - 1}] $bar [expr {$center + 1}] $height
    }
}
