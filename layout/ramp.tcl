proc draw_ramp {} {
    global ramp_main_width
    load ramp -silent

    set width 174.5
    set height 217.2
    set ramp_main_width $width
    set via1 {{x y} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }}
    set mcon {{x1 y1 x2 y2} {
        rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
        rect mcon $x1 $y1 $x2 $y2
    }}

    # supply trunks
    rect metal2 0 0 4 $height
    rect metal2 [expr {$width - 4}] 0 $width $height

    # filter resistors, folded with both ends on top
    # fingers of 100.14 um make Magic extract l = 1600 for each resistor
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {4.6 + $i * 14.46}]
        lassign [device rfilt$i sky130_fd_pr__res_high_po_0p35 $x 1.0 {l 100.14 nx 16 snake 1}] x1 y1 x2 y2
        select cell rfilt$i
        upsidedown
        select clear
        foreach end [list [expr {$x1 + 0.92}] [expr {$x2 - 1.09}]] {
            apply $mcon $end [expr {$y2 - 2.8}] [expr {$end + 0.17}] [expr {$y2 - 1.0}]
        }
        if {$i == 0} {
            set gate_x [expr {$x1 + 1.005}]
        } else {
            rect metal1 [expr {$x1 - 1.15}] [expr {$y2 - 2.2}] [expr {$x1 + 1.15}] [expr {$y2 - 1.6}]
        }
        apply $mcon [expr {$x1 + 1.0}] [expr {$y1 + 0.18}] [expr {$x2 - 1.0}] [expr {$y1 + 0.35}]
    }
    set filt_x [expr {$x2 - 1.005}]
    rect metal1 1.0 [expr {$y1 + 0.05}] [expr {$x2 - 1.0}] [expr {$y1 + 0.38}]
    apply $via1 2.25 [expr {$y1 + 0.22}]

    # filter and gate lines between the arrays
    set filt_y 109.7
    set gate_y 111.1
    rect metal1 [expr {$gate_x - 0.145}] [expr {$y2 - 2.8}] [expr {$gate_x + 0.145}] $gate_y
    apply $via1 $gate_x $gate_y
    rect metal1 [expr {$filt_x - 0.145}] [expr {$y2 - 2.8}] [expr {$filt_x + 0.145}] $filt_y
    apply $via1 $filt_x $filt_y

    # filter capacitor, top plates joined on metal4 between rows
    set fx 64.44
    set fy 1.0
    for {set row 0} {$row < 4} {incr row} {
        for {set col 0} {$col < 4} {incr col} {
            set x [expr {$fx + $col * 26.86}]
            set y [expr {$fy + $row * 27.0}]
            device cfilt[expr {$row * 4 + $col}] sky130_fd_pr__cap_mim_m3_1 $x $y {w 25 l 25}
            if {$row % 2 == 0} {
                rect metal4 [expr {$x + 11.7}] [expr {$y + 24.6}] [expr {$x + 13.7}] [expr {$y + 26.6}]
            } else {
                rect metal4 [expr {$x + 11.7}] [expr {$y - 1.2}] [expr {$x + 13.7}] [expr {$y + 0.9}]
            }
        }
        if {$row % 2 == 0} {
            rect metal4 [expr {$fx - 1.6}] [expr {$y + 25.8}] [expr {$x + 13.7}] [expr {$y + 26.6}]
        }
    }
    set filter_top [expr {$y + 25.4}]

    # bottom plates on one metal3 sheet, tied to the vdd trunk
    rect metal3 $fx $fy [expr {$width - 0.3}] $filter_top
    rect via2 [expr {$width - 3.5}] [expr {$fy + 0.5}] [expr {$width - 0.5}] [expr {$filter_top - 0.5}]

    # filter plate down to metal2
    set x [expr {$fx - 1.6}]
    rect metal4 $x [expr {$fy + 25.8}] [expr {$x + 1.0}] [expr {$filt_y + 1.2}]
    rect metal3 $x [expr {$filt_y - 0.8}] [expr {$x + 1.0}] [expr {$filt_y + 1.2}]
    rect metal2 $x [expr {$filt_y - 0.8}] [expr {$x + 1.0}] [expr {$filt_y + 0.4}]
    rect via2 [expr {$x + 0.25}] [expr {$filt_y - 0.55}] [expr {$x + 0.75}] [expr {$filt_y - 0.05}]
    rect via3 [expr {$x + 0.25}] [expr {$filt_y + 0.45}] [expr {$x + 0.75}] [expr {$filt_y + 0.95}]

    # ramp capacitor inside a ring of dummies, top plates joined on metal4 between rows
    set rx 5.0
    set ry 113.0
    set active 0
    set dummy 0
    for {set row 0} {$row < 6} {incr row} {
        for {set col 0} {$col < 6} {incr col} {
            set x [expr {$rx + $col * 17.31}]
            set y [expr {$ry + $row * 17.45}]
            if {$row in {0 5} || $col in {0 5}} {
                device cdummy$dummy sky130_fd_pr__cap_mim_m3_1 $x $y {w 15.45 l 15.45}
                # top plate onto its own bottom contact, so LVS drops it as shorted
                rect metal4 [expr {$x + 15.2}] [expr {$y + 6.9}] [expr {$x + 16.9}] [expr {$y + 8.9}]
                incr dummy
            } else {
                device cramp$active sky130_fd_pr__cap_mim_m3_1 $x $y {w 15.45 l 15.45}
                if {$row % 2} {
                    rect metal4 [expr {$x + 6.9}] [expr {$y + 15.0}] [expr {$x + 8.9}] [expr {$y + 17.05}]
                } else {
                    rect metal4 [expr {$x + 6.9}] [expr {$y - 1.2}] [expr {$x + 8.9}] [expr {$y + 0.8}]
                }
                incr active
            }
        }
        if {$row in {1 3}} {
            rect metal4 [expr {$rx + 24.2}] [expr {$y + 16.25}] [expr {$x + 18.9}] [expr {$y + 17.05}]
        }
    }
    set ramp_right [expr {$x + 17.31}]
    set ramp_top [expr {$y + 15.85}]

    # one metal3 sheet for all bottom plates, tied to vss on both sides
    rect metal3 0.3 $ry $ramp_right $ramp_top
    rect via2 1.0 [expr {$ry + 0.5}] 3.4 [expr {$ramp_top - 0.5}]
    rect metal2 [expr {$ramp_right - 1.56}] $ry [expr {$ramp_right - 0.06}] $ramp_top
    rect via2 [expr {$ramp_right - 1.46}] [expr {$ry + 0.5}] [expr {$ramp_right - 0.96}] [expr {$ramp_top - 0.5}]
    set vss_x [expr {$ramp_right - 0.46}]

    # mirror input column
    set xcol 118.5
    set ycol 170.08
    foreach track {l2 l3 r3} offset {-1.5 -2.3 17.0} {
        set $track [expr {$xcol + $offset}]
    }
    set vdd_x [expr {$width - 2.0}]
    for {set k 0} {$k < 5} {incr k} {
        set y [expr {$ycol + $k * 3.9}]
        lassign [device in$k sky130_fd_pr__pfet_01v8_lvt $xcol $y {w 0.42 l 12}] x1 y1 x2 y2
        set pad($k) [expr {$y + 1.305}]
        set gate($k) [expr {$y + 0.775}]

        # body on source
        rect li [expr {$x2 - 0.92}] [expr {$y + 1.075}] [expr {$x2 - 0.18}] [expr {$y + 1.535}]

        rect metal1 [expr {$l2 - 0.2}] [expr {$y + 1.095}] [expr {$x1 + 0.95}] [expr {$y + 1.515}]
        apply $via1 $l2 $pad($k)
        rect metal1 [expr {$x2 - 0.95}] [expr {$y + 1.095}] [expr {$vdd_x + 0.2}] [expr {$y + 1.515}]
        apply $via1 $vdd_x $pad($k)
        rect metal1 [expr {$l3 - 0.2}] [expr {$y + 0.66}] [expr {$x1 + 1.0}] [expr {$y + 0.89}]
        apply $via1 $l3 $gate($k)
    }

    # input cascode, well merged with the first input unit
    set y [expr {$ycol - 12.69}]
    device casin sky130_fd_pr__pfet_01v8_lvt $xcol $y {w 10.5 l 1}
    rect li [expr {$xcol + 1.0}] [expr {$ycol - 0.35}] [expr {$xcol + 2.0}] [expr {$ycol + 0.35}]
    set casin_drain [expr {$y + 10.8}]
    rect metal1 [expr {$l2 - 0.2}] [expr {$y + 10.6}] [expr {$xcol + 0.95}] [expr {$y + 11.0}]
    apply $via1 $l2 $casin_drain
    rect metal1 [expr {$xcol + 2.01}] [expr {$y + 1.3}] [expr {$xcol + 2.6}] [expr {$y + 1.8}]
    apply $via1 [expr {$xcol + 2.35}] [expr {$y + 1.55}]
    rect metal2 [expr {$l3 - 0.2}] [expr {$y + 1.35}] [expr {$xcol + 2.55}] [expr {$y + 1.75}]
    apply $via1 $l3 [expr {$y + 1.55}]
    rect metal1 [expr {$xcol + 1.0}] [expr {$y + 0.66}] [expr {$r3 + 0.2}] [expr {$y + 0.89}]
    apply $via1 $r3 [expr {$y + 0.775}]
    set casin_y $y

    # cascode bias resistor, 19.16 um fingers for an extracted l = 150
    lassign [device rcas sky130_fd_pr__res_high_po_0p35 [expr {$xcol + 2}] [expr {$casin_y - 23.42}] {l 19.16 nx 8 snake 1}] x1 y1 x2 y2
    select cell rcas
    upsidedown
    select clear
    set rcas_y [expr {$y2 + 1.0}]
    foreach end [list [expr {$x1 + 0.92}] [expr {$x2 - 1.09}]] track [list $l3 $r3] {
        apply $mcon $end [expr {$y2 - 2.8}] [expr {$end + 0.17}] [expr {$y2 - 1.0}]
        rect metal1 [expr {$end - 0.06}] [expr {$y2 - 2.8}] [expr {$end + 0.23}] [expr {$rcas_y + 0.2}]
        rect metal1 [expr {min($end, $track) - 0.2}] [expr {$rcas_y - 0.2}] [expr {max($end, $track) + 0.2}] [expr {$rcas_y + 0.2}]
        apply $via1 $track $rcas_y
    }
    set y [expr {($y1 + $y2) / 2}]
    apply $mcon [expr {$x1 + 0.18}] $y [expr {$x1 + 0.35}] [expr {$y + 0.17}]
    rect metal1 [expr {$vss_x - 0.16}] [expr {$y - 0.03}] [expr {$x1 + 0.41}] [expr {$y + 0.2}]
    apply $via1 $vss_x [expr {$y + 0.085}]

    # lines to the output array, on metal1 under the vdd trunk, lowest first
    set line_y [dict create]
    foreach net {vdd iramp out slow fast vss} {
        dict set line_y $net [expr {112.0 + 0.9 * [dict size $line_y]}]
    }

    # tracks beside the column
    foreach {track y1 y2} [list $l2 $casin_drain $pad(4) $l3 [expr {$gate_y - 0.27}] $gate(4) \
            $r3 [dict get $line_y iramp] $height] {
        rect metal2 [expr {$track - 0.2}] [expr {$y1 - 0.13}] [expr {$track + 0.2}] [expr {min($y2 + 0.13, $height)}]
    }
    apply $via1 $r3 [dict get $line_y iramp]
    rect metal2 [expr {$gate_x - 0.16}] [expr {$gate_y - 0.4}] [expr {$l3 + 0.2}] [expr {$gate_y + 0.4}]
    rect metal2 [expr {$filt_x - 0.16}] [expr {$filt_y - 0.4}] [expr {$fx - 0.6}] [expr {$filt_y + 0.4}]

    # reset switch, with start and reset up to their pins
    set out_y 211.25
    set x 112.5
    set y 209.4
    device reset sky130_fd_pr__nfet_01v8 $x $y {w 2 l 0.5}
    apply $mcon [expr {$x + 0.18}] [expr {$y + 0.6}] [expr {$x + 0.35}] [expr {$y + 0.77}]
    rect metal1 [expr {$vss_x - 0.16}] [expr {$y + 0.57}] [expr {$x + 0.41}] [expr {$y + 0.8}]
    apply $via1 $vss_x [expr {$y + 0.685}]
    rect metal1 [expr {$x - 1.56}] [expr {$y + 2.55}] [expr {$x + 0.95}] [expr {$y + 2.95}]
    apply $via1 [expr {$x - 1.4}] [expr {$y + 2.75}]
    rect metal2 [expr {$x - 1.9}] [expr {$y + 2.62}] [expr {$x - 0.9}] $height
    rect metal1 [expr {$x + 1.0}] [expr {$y + 3.21}] [expr {$x + 1.46}] [expr {$y + 4.9}]
    apply $via1 [expr {$x + 1.23}] [expr {$y + 4.75}]
    rect metal2 [expr {$x + 0.9}] [expr {$y + 4.62}] [expr {$x + 1.9}] $height
    rect metal1 [expr {$x + 1.51}] [expr {$out_y - 0.2}] [expr {$x + 2.1}] [expr {$out_y + 0.2}]
    apply $via1 [expr {$x + 1.8}] $out_y
    rect metal2 [expr {$x - 0.5}] [expr {$out_y - 0.25}] [expr {$x + 0.5}] $height
    set switch_x $x

    # ramp plates down to metal2 at the switch and to metal1 at the out line
    set x [expr {$ramp_right + 0.6}]
    set y [dict get $line_y out]
    rect metal4 $x [expr {$y - 0.2}] [expr {$x + 1.0}] [expr {$out_y + 1.05}]
    rect metal3 $x [expr {$out_y - 0.95}] [expr {$x + 1.0}] [expr {$out_y + 1.05}]
    rect metal2 $x [expr {$out_y - 0.95}] [expr {$x + 1.0}] [expr {$out_y + 0.25}]
    rect via2 [expr {$x + 0.25}] [expr {$out_y - 0.7}] [expr {$x + 0.75}] [expr {$out_y - 0.2}]
    rect via3 [expr {$x + 0.25}] [expr {$out_y + 0.3}] [expr {$x + 0.75}] [expr {$out_y + 0.8}]
    rect metal2 $x [expr {$out_y - 0.25}] [expr {$switch_x + 2.0}] [expr {$out_y + 0.25}]
    rect metal3 $x [expr {$y - 0.2}] [expr {$x + 1.0}] [expr {$y + 1.8}]
    rect metal2 $x [expr {$y - 0.2}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via2 [expr {$x + 0.25}] [expr {$y + 0.3}] [expr {$x + 0.75}] [expr {$y + 0.8}]
    rect via3 [expr {$x + 0.25}] [expr {$y + 1.05}] [expr {$x + 0.75}] [expr {$y + 1.55}]
    apply $via1 [expr {$x + 0.5}] $y
    set out_x [expr {$x + 0.5}]

    # slow from its pin down to its line
    set slow_x 150.0
    rect metal2 [expr {$slow_x - 0.2}] [expr {[dict get $line_y slow] - 0.13}] [expr {$slow_x + 0.2}] $height
    apply $via1 $slow_x [dict get $line_y slow]

    # line entries: vss rail, iramp track, ramp plates, slow drop, vdd trunk
    set entry [dict create vss [expr {$vss_x - 0.2}] iramp [expr {$r3 - 0.2}] out [expr {$out_x - 0.16}] \
        slow [expr {$slow_x - 0.2}] vdd [expr {$width - 4.0}]]
    apply $via1 $vss_x [dict get $line_y vss]
    apply $via1 $vdd_x [dict get $line_y vdd]

    # the filter's metal4 strap between its rows 2 and 3 carries filt to the array
    draw_branches $width $line_y $entry [expr {$fx + 3 * 26.86 + 12.7}] [expr {$fy + 2 * 27.0 + 25.8}]

    # pins
    pin vss metal2 0 [expr {$height - 2}] 4 $height
    foreach name {start out reset} offset {-1.9 -0.5 0.9} {
        set x [expr {$switch_x + $offset}]
        pin $name metal2 $x [expr {$height - 1.5}] [expr {$x + 1.0}] $height
    }
    pin iramp metal2 [expr {$r3 - 0.5}] [expr {$height - 1.5}] [expr {$r3 + 0.5}] $height
    pin slow metal2 [expr {$slow_x - 0.5}] [expr {$height - 1.5}] [expr {$slow_x + 0.5}] $height
    pin vdd metal2 [expr {$width - 4}] [expr {$height - 2}] $width $height
}

# mirror output array right of the vdd trunk, in the part of the cell that the core places
# over the comparator
# Branch b takes columns 1 + b and 8 - b, so the four branches share one centroid, and columns
# 0 and 9 are dummies. Rows run downwards. Every column is wired alike as a serpentine, with row
# 9 going down to its branch's link line and row 0 up, to vdd in columns 1 to 4 and to the
# cascode in columns 5 to 8.
proc draw_branches {width line_y entry filt_x filt_y} {
    set via1 {{x y} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }}
    set via2 {{x y} {
        rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }}
    set track {{x y1 y2} {
        rect metal2 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.13}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.13}]
    }}
    set mcon {{x1 y1 x2 y2} {
        rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
        rect mcon $x1 $y1 $x2 $y2
    }}

    set pitch 17.6
    set rows 10
    set top 99.48
    for {set i 0} {$i < 10} {incr i} {
        set column_x($i) [expr {$width + 6.0 + $i * $pitch}]
    }
    for {set r 0} {$r < $rows} {incr r} {
        set row_y($r) [expr {$top - $r * 3.9}]
        set pad($r) [expr {$row_y($r) + 1.305}]
        set gate($r) [expr {$row_y($r) + 0.775}]
    }
    set link_y [expr {$row_y(9) - 1.0}]
    set filt_line [expr {$link_y - 3.6}]

    # units and their strips
    for {set i 0} {$i < 10} {incr i} {
        set x $column_x($i)
        set left [expr {$x - 0.7}]
        set right [expr {$x + 15.4}]
        set filt [expr {$x - 1.5}]
        set dummy [expr {$i in {0 9}}]
        set branch [expr {$i <= 4 ? $i - 1 : 8 - $i}]
        for {set r 0} {$r < $rows} {incr r} {
            set y $row_y($r)
            if {$dummy} {
                set name dummy${i}_$r
            } else {
                set unit [expr {$i <= 4 ? $r : 19 - $r}]
                set name out${branch}_$unit
            }
            lassign [device $name sky130_fd_pr__pfet_01v8_lvt $x $y {w 0.42 l 12.8}] x1 y1 x2 y2

            # body on source, and a dummy's terminals and body on one plate at vdd
            if {$dummy || $unit % 2 == 0} {
                rect li [expr {$x1 + 0.18}] [expr {$y + 1.075}] [expr {$x1 + 0.92}] [expr {$y + 1.535}]
            } else {
                rect li [expr {$x2 - 0.92}] [expr {$y + 1.075}] [expr {$x2 - 0.18}] [expr {$y + 1.535}]
            }
            rect metal1 [expr {$left - 0.2}] [expr {$y + 1.095}] [expr {$x1 + 0.95}] [expr {$y + 1.515}]
            apply $via1 $left $pad($r)
            if {$dummy} {
                rect metal1 [expr {$x1 + 0.72}] [expr {$y + 0.66}] [expr {$x2 - 0.72}] [expr {$y + 1.515}]
                continue
            }
            rect metal1 [expr {$x2 - 0.95}] [expr {$y + 1.095}] [expr {$right + 0.2}] [expr {$y + 1.515}]
            apply $via1 $right $pad($r)
            rect metal1 [expr {$filt - 0.2}] [expr {$y + 0.66}] [expr {$x1 + 1.0}] [expr {$y + 0.89}]
            apply $via1 $filt $gate($r)
        }
        if {$dummy} {
            apply $track $left $pad(9) [dict get $line_y vdd]
            apply $via1 $left [dict get $line_y vdd]
            continue
        }

        # links, filt and the row 9 exit
        for {set r 0} {$r < $rows - 1} {incr r} {
            apply $track [expr {$r % 2 ? $left : $right}] $pad($r) $pad([expr {$r + 1}])
        }
        apply $track $filt $filt_line $gate(0)
        apply $via2 $filt $filt_line
        set y [expr {$link_y - 0.8 * $branch}]
        apply $track $left $pad(9) $y
        apply $via2 $left $y
        lappend link_ends($branch) $left
        if {$i <= 4} {
            apply $track $left $pad(0) [dict get $line_y vdd]
            apply $via1 $left [dict get $line_y vdd]
        }
    }

    # link lines and the filt line
    foreach branch {0 1 2 3} {
        set y [expr {$link_y - 0.8 * $branch}]
        lassign $link_ends($branch) x1 x2
        rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    }
    set x [expr {$column_x(0) - 3.5}]
    rect metal4 $filt_x $filt_y [expr {$x + 1.0}] [expr {$filt_y + 0.8}]
    rect metal4 $x [expr {$filt_line - 0.5}] [expr {$x + 1.0}] [expr {$filt_y + 0.8}]
    rect metal3 $x [expr {$filt_line - 0.5}] [expr {$column_x(8) - 1.3}] [expr {$filt_line + 0.5}]
    rect via3 [expr {$x + 0.25}] [expr {$filt_line - 0.25}] [expr {$x + 0.75}] [expr {$filt_line + 0.25}]

    # cascode, steering switch and dump switch of each branch stacked in one well over its
    # last column, every branch wired alike; branch 0 has its switch gates on vss and vdd
    set base [expr {$row_y(0) + 2.61 + 1.29}]
    for {set i 5} {$i <= 8} {incr i} {
        set branch [expr {8 - $i}]
        set x $column_x($i)
        set y $base
        foreach name [list casout$branch steer$branch dump$branch] length {2 1 1} {
            lassign [device $name sky130_fd_pr__pfet_01v8_lvt $x $y [list w 0.42 l $length]] x1 y1 x2 y2
            set stack_pad($name) [expr {$y + 1.305}]
            set stack_gate($name) [expr {$y + 0.775}]
            rect metal1 [expr {$x2 - 0.95}] [expr {$y + 1.095}] [expr {$x + 4.8}] [expr {$y + 1.515}]
            apply $via1 [expr {$x + 4.6}] $stack_pad($name)
            if {$name ne "casout$branch"} {
                rect li [expr {$x + 1.0}] [expr {$y - 0.35}] [expr {$x + 2.0}] [expr {$y + 0.35}]
            }
            set y [expr {$y + 2.61}]
        }
        apply $track [expr {$x + 4.6}] $stack_pad(casout$branch) $stack_pad(dump$branch)

        # body to the vdd line from the top of the ring
        set y [expr {$y - 0.35}]
        apply $mcon [expr {$x + 1.0}] $y [expr {$x + 1.9}] [expr {$y + 0.17}]
        rect metal1 [expr {$x + 0.94}] $y [expr {$x + 1.96}] [expr {[dict get $line_y vdd] + 0.2}]

        # terminals to their tracks left of the stack and up to the lines
        set gate_on [expr {$branch ? "slow" : "vss"}]
        set gate_off [expr {$branch ? "fast" : "vdd"}]
        set left [expr {$x - 0.7}]
        apply $track $left $pad(0) $stack_pad(casout$branch)
        set terminals [list \
            casout$branch pad 0.7 {} \
            casout$branch gate 1.5 iramp \
            steer$branch pad 0.7 out \
            steer$branch gate 2.3 $gate_on \
            dump$branch gate 3.1 $gate_off \
            dump$branch pad 3.9 vss]
        foreach {name kind offset net} $terminals {
            set track_x [expr {$x - $offset}]
            if {$kind eq "pad"} {
                set y $stack_pad($name)
                rect metal1 [expr {$track_x - 0.2}] [expr {$y - 0.21}] [expr {$x + 0.95}] [expr {$y + 0.21}]
            } else {
                set y $stack_gate($name)
                rect metal1 [expr {$track_x - 0.2}] [expr {$y - 0.115}] [expr {$x + 1.0}] [expr {$y + 0.115}]
            }
            apply $via1 $track_x $y
            if {$net ne ""} {
                apply $track $track_x $y [dict get $line_y $net]
                apply $via1 $track_x [dict get $line_y $net]
                dict lappend reach $net $track_x
            }
        }
    }

    # inverter for the dump gates, over column 1
    set x [expr {$column_x(1) + 3.0}]
    set y $base
    foreach name {invp invn} type {sky130_fd_pr__pfet_01v8 sky130_fd_pr__nfet_01v8} w {0.84 0.42} source {vdd vss} {
        lassign [device $name $type $x $y [list w $w l 0.15 topc 0]] x1 y1 x2 y2
        set pad_y [expr {$y + 1.26}]
        rect li [expr {$x1 + 0.18}] [expr {$y + 1.075}] [expr {$x1 + 0.92}] [expr {$y + 1.455}]
        rect metal1 [expr {$x - 0.9}] [expr {$pad_y - 0.21}] [expr {$x + 0.95}] [expr {$pad_y + 0.21}]
        rect metal1 [expr {$x - 1.7}] [expr {$y + 0.66}] [expr {$x + 1.2}] [expr {$y + 0.89}]
        rect metal1 [expr {$x + 1.16}] [expr {$pad_y - 0.21}] [expr {$x + 2.95}] [expr {$pad_y + 0.21}]
        foreach track_x [list [expr {$x - 0.7}] [expr {$x - 1.5}] [expr {$x + 2.75}]] \
                track_y [list $pad_y [expr {$y + 0.775}] $pad_y] net [list $source slow fast] {
            apply $via1 $track_x $track_y
            apply $track $track_x $track_y [dict get $line_y $net]
            apply $via1 $track_x [dict get $line_y $net]
            dict lappend reach $net $track_x
        }
        set x [expr {$x + 7.0}]
    }

    # lines from their entries to the last track that takes them
    dict lappend reach vdd [expr {$column_x(9) - 0.7}]
    dict for {net y} $line_y {
        set xs [dict get $reach $net]
        if {[dict exists $entry $net]} {
            lappend xs [dict get $entry $net]
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        rect metal1 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    }
}
