proc draw_ramp {} {
    load ramp -silent

    set width 174.5
    set height 217.2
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

    # mirror column, input and output units interleaved
    set xcol 118.5
    set ycol 170.08
    foreach track {l1 l2 l3 r1 r2 r3} offset {-0.7 -1.5 -2.3 15.4 16.2 17.0} {
        set $track [expr {$xcol + $offset}]
    }
    set vdd_x [expr {$width - 2.0}]
    set column {in0 out0 out1 in1 out2 in2 in3 out3 out4 in4}
    for {set k 0} {$k < 10} {incr k} {
        set name [lindex $column $k]
        set y [expr {$ycol + $k * 3.9}]
        set input [string match in* $name]
        set length [expr {$input ? 12 : 12.65}]
        lassign [device $name sky130_fd_pr__pfet_01v8_lvt $xcol $y [list w 0.42 l $length]] x1 y1 x2 y2
        set pad($k) [expr {$y + 1.305}]
        set gate($k) [expr {$y + 0.775}]

        # body on source
        if {$name in {out1 out3}} {
            rect li [expr {$x1 + 0.18}] [expr {$y + 1.075}] [expr {$x1 + 0.92}] [expr {$y + 1.535}]
        } else {
            rect li [expr {$x2 - 0.92}] [expr {$y + 1.075}] [expr {$x2 - 0.18}] [expr {$y + 1.535}]
        }

        set left [expr {$input ? $l2 : $l1}]
        rect metal1 [expr {$left - 0.2}] [expr {$y + 1.095}] [expr {$x1 + 0.95}] [expr {$y + 1.515}]
        apply $via1 $left $pad($k)
        set right [expr {$name in {out1 out2 out3 out4} ? $r1 : $vdd_x}]
        rect metal1 [expr {$x2 - 0.95}] [expr {$y + 1.095}] [expr {$right + 0.2}] [expr {$y + 1.515}]
        apply $via1 $right $pad($k)
        if {$input} {
            rect metal1 [expr {$l3 - 0.2}] [expr {$y + 0.66}] [expr {$x1 + 1.0}] [expr {$y + 0.89}]
            apply $via1 $l3 $gate($k)
        } else {
            rect metal1 [expr {$x2 - 1.0}] [expr {$y + 0.66}] [expr {$r2 + 0.2}] [expr {$y + 0.89}]
            apply $via1 $r2 $gate($k)
        }
    }

    # cascodes, wells merged with the end input units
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

    set y [expr {$ycol + 37.71}]
    device casout sky130_fd_pr__pfet_01v8_lvt $xcol $y {w 0.42 l 1}
    rect li [expr {$xcol + 1.0}] [expr {$y - 0.35}] [expr {$xcol + 2.0}] [expr {$y + 0.35}]
    set casout_source [expr {$y + 1.305}]
    rect metal1 [expr {$l1 - 0.2}] [expr {$y + 1.095}] [expr {$xcol + 0.95}] [expr {$y + 1.515}]
    apply $via1 $l1 $casout_source
    rect metal1 [expr {$xcol + 2.01}] [expr {$y + 1.095}] [expr {$xcol + 2.6}] [expr {$y + 1.515}]
    apply $via1 [expr {$xcol + 2.35}] $casout_source
    rect metal1 [expr {$xcol + 1.0}] [expr {$y + 1.72}] [expr {$r3 + 0.2}] [expr {$y + 1.95}]
    apply $via1 $r3 [expr {$y + 1.835}]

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

    # tracks beside the column
    foreach {track y1 y2} [list \
            $l1 $pad(1) $pad(2) $l1 $pad(4) $pad(7) $l1 $pad(8) $casout_source \
            $r1 $pad(2) $pad(4) $r1 $pad(7) $pad(8) \
            $l2 $casin_drain $pad(9) $l3 [expr {$gate_y - 0.27}] $gate(9) \
            $r2 [expr {$filt_y - 0.27}] $gate(8) $r3 $rcas_y $height] {
        rect metal2 [expr {$track - 0.2}] [expr {$y1 - 0.13}] [expr {$track + 0.2}] [expr {min($y2 + 0.13, $height)}]
    }
    rect metal2 [expr {$gate_x - 0.16}] [expr {$gate_y - 0.4}] [expr {$l3 + 0.2}] [expr {$gate_y + 0.4}]
    rect metal2 [expr {$filt_x - 0.16}] [expr {$filt_y - 0.4}] [expr {$r2 + 0.2}] [expr {$filt_y + 0.4}]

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

    # ramp plates down to metal2 and over to the switch and cascode
    set x [expr {$ramp_right + 0.6}]
    rect metal4 $x [expr {$ry + 33.7}] [expr {$x + 1.0}] [expr {$out_y + 1.05}]
    rect metal3 $x [expr {$out_y - 0.95}] [expr {$x + 1.0}] [expr {$out_y + 1.05}]
    rect metal2 $x [expr {$out_y - 0.95}] [expr {$x + 1.0}] [expr {$out_y + 0.25}]
    rect via2 [expr {$x + 0.25}] [expr {$out_y - 0.7}] [expr {$x + 0.75}] [expr {$out_y - 0.2}]
    rect via3 [expr {$x + 0.25}] [expr {$out_y + 0.3}] [expr {$x + 0.75}] [expr {$out_y + 0.8}]
    rect metal2 $x [expr {$out_y - 0.25}] [expr {$xcol + 2.55}] [expr {$out_y + 0.25}]
    rect metal2 [expr {$xcol + 2.15}] [expr {$casout_source - 0.13}] [expr {$xcol + 2.55}] [expr {$out_y + 0.25}]

    # pins
    pin vss metal2 0 [expr {$height - 2}] 4 $height
    foreach name {start out reset} offset {-1.9 -0.5 0.9} {
        set x [expr {$switch_x + $offset}]
        pin $name metal2 $x [expr {$height - 1.5}] [expr {$x + 1.0}] $height
    }
    pin iramp metal2 [expr {$r3 - 0.5}] [expr {$height - 1.5}] [expr {$r3 + 0.5}] $height
    pin vdd metal2 [expr {$width - 4}] [expr {$height - 2}] $width $height
}
