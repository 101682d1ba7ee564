proc draw_comparator {} {
    load comparator -silent

    set width 228.3
    set height 88.2
    set cx [expr {$width / 2}]
    set nfet sky130_fd_pr__nfet_01v8
    set lvt sky130_fd_pr__nfet_01v8_lvt
    set load sky130_fd_pr__pfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set res sky130_fd_pr__res_high_po_0p69

    # row lower edges
    set yload 2.6
    set ypair 18.4
    set yband 32.4
    set ylower 56.0
    set yupper 68.9

    # channel tracks, named by the row below, metal1 centre lines
    array set track {
        loads.stage2 12.9 loads.x 13.7 loads.y 14.5 loads.pedestal 15.3 loads.ramp 16.1 loads.in_n 16.9 loads.in_p 17.7
        pairs.vss 27.6 pairs.icmp 28.4 pairs.src_ap 29.2 pairs.src_an 30.0 pairs.src_br 30.8 pairs.src_bp 31.6
        band.bias_gate 50.6 band.mid_ap 51.4 band.mid_an 52.2 band.mid_br 53.0 band.mid_bp 53.8
        band.bias_mid 54.6 band.vss 55.4
        tails.vss 82.1 tails.mid_ap 82.9 tails.mid_an 83.7 tails.mid_br 84.5 tails.mid_bp 85.3
        tails.bias_mid 86.1 tails.stage2 86.9
    }
    foreach key {pairs.vss band.vss tails.vss} {
        set span($key) [list 0.4 [expr {$width - 0.4}]]
    }

    set via {{x y} {
        foreach layer {m1 m2} {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
        }
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }}

    # metal2 drop from a terminal to its channel track
    set drop {{key x y} {
        upvar 1 track track span span via via
        set end $track($key)
        apply $via $x $y
        apply $via $x $end
        rect m2 [expr {$x - 0.15}] [expr {min($y, $end)}] [expr {$x + 0.15}] [expr {max($y, $end)}]
        lappend span($key) $x
    }}

    # dummy terminals on one plate
    set plate {{box bottom top} {
        lassign $box x1 y1 x2 y2
        rect m1 [expr {$x1 + 0.03}] [expr {$y1 + $bottom}] [expr {$x2 - 0.03}] [expr {$y1 + $top}]
    }}

    # resistor end pads up to metal1
    set pads {{x1 y1 x2 y2} {
        foreach {x y} [list $x1 $y1 [expr {$x2 - 0.69}] [expr {$y2 - 2.16}]] {
            rect m1 $x $y [expr {$x + 0.69}] [expr {$y + 2.16}]
            rect mcon [expr {$x + 0.26}] [expr {$y + 0.2}] [expr {$x + 0.43}] [expr {$y + 1.96}]
        }
    }}

    # guard rings
    tap_ring psd psc 0 0 $width $height
    set ringleft [expr {$cx - 112.23}]
    set ringright [expr {$cx + 112.23}]
    rect nwell [expr {$ringleft - 0.2}] 1.1 [expr {$ringright + 0.2}] 12.4
    tap_ring nsd nsc $ringleft 1.3 $ringright 12.2

    # mirror loads and stage2
    set drains {- x y x y x y x y stage2 y x y x y x y x -}
    for {set k 0} {$k < 19} {incr k} {
        set net [lindex $drains $k]
        set name [string map {- xloadd x xloadx y xloady stage2 xstage2} $net]_$k
        set x [expr {$cx - 111.13 + 11.74 * $k}]
        set box [device $name $load $x $yload {w 7.5 l 10 guard 0 topc 1 botc 0}]
        if {$net eq "-"} {
            apply $plate $box -1.3 8.245
            continue
        }
        set source [expr {$k <= 9 ? $x + 0.325 : $x + 10.615}]
        set drain [expr {$k <= 9 ? $x + 10.615 : $x + 0.325}]
        rect m1 [expr {$source - 0.115}] 1.3 [expr {$source + 0.115}] [expr {$yload + 1}]
        apply $drop loads.$net $drain [expr {$yload + 7.61}]
    }
    foreach {first last stub} {1 8 -82.18 10 17 82.18} {
        rect m1 [expr {$cx - 111.13 + 11.74 * $first + 0.49}] [expr {$yload + 8.015}] \
            [expr {$cx - 111.13 + 11.74 * $last + 10.45}] [expr {$yload + 8.245}]
        apply $drop loads.x [expr {$cx + $stub}] [expr {$yload + 8.13}]
    }
    apply $drop loads.y [expr {$cx + 2.5}] [expr {$yload + 8.13}]

    # input pairs, b then a, each a b b a
    array set pair {
        p {xpbp pedestal x src_bp} r {xpbr ramp y src_br}
        n {xpan in_n y src_an} a {xpap in_p x src_ap}
    }
    set j 0
    foreach letter {d p r r p n a a n d} {
        set x [expr {$j < 5 ? $cx - 77.1 + 15.38 * $j : $cx + 1.0 + 15.38 * ($j - 5)}]
        if {$letter eq "d"} {
            set box [device xpairdummy_$j $lvt $x $ypair {w 8 l 14 guard 0 topc 0 botc 1}]
            apply $plate $box 0.05 8.44
            set edge [expr {$j == 0 ? 0.25 : $width - 0.25}]
            rect m1 [expr {min($x, $edge)}] [expr {$ypair + 3.8}] [expr {max($x + 14.58, $edge)}] [expr {$ypair + 4.8}]
        } else {
            lassign $pair($letter) name gate drain source
            device ${name}_$j $lvt $x $ypair {w 8 l 14 guard 0 topc 0 botc 1}
            set left [expr {$x + 0.145}]
            set right [expr {$x + 14.435}]
            apply $drop loads.$gate [expr {$x + 7.29}] [expr {$ypair + 0.165}]
            apply $drop loads.$drain [expr {$j < 5 ? $right : $left}] [expr {$ypair + 0.64}]
            apply $drop pairs.$source [expr {$j < 5 ? $left : $right}] [expr {$ypair + 8.24}]
        }
        incr j
    }

    # degeneration resistors
    # fold lengths stay on the 0.01 um grid, because a half-grid length snaps and
    # extracts about 1% long, which is the whole LVS tolerance
    set names {d xrdega0 xrdegb0 xrdegb1 xrdega1 d}
    set sources {- src_ap src_br src_bp src_an -}
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$cx - 108.38 + 15.73 * $k}]
        set name [lindex $names $k]
        set box [device [expr {$name eq "d" ? "xresdummy_$k" : $name}] $res $x $yband {l 8.17 nx 13 snake 1 guard 0}]
        apply $pads {*}$box
        set top [lindex $box 3]
        set back($k) [expr {$x + 14.385}]
        if {$name eq "d"} {
            rect m1 $x $yband [expr {$x + 14.73}] $top
        } else {
            apply $drop pairs.[lindex $sources $k] [expr {$x + 0.345}] [expr {$yband + 0.4}]
        }
    }

    # resistor dummies to vss, dega and degb
    rect m1 0.25 [expr {$yband + 8}] [expr {$cx - 108.38}] [expr {$yband + 9}]
    apply $drop band.vss [expr {$cx - 20}] [expr {$top - 0.7}]
    rect m1 $back(2) [expr {$top - 1.9}] $back(3) [expr {$top - 1.3}]
    apply $via $back(1) [expr {$top - 0.5}]
    apply $via $back(4) [expr {$top - 0.5}]
    rect m2 $back(1) [expr {$top - 0.65}] $back(4) [expr {$top - 0.35}]

    # tail bias resistor
    set x [expr {$cx + 17.0}]
    set box [device xrbias $res $x $yband {l 11.44 nx 11 snake 1 guard 0}]
    apply $pads {*}$box
    apply $drop pairs.icmp [expr {$x + 0.345}] [expr {$yband + 0.4}]
    apply $drop band.bias_gate [expr {$x + 12.045}] [expr {[lindex $box 3] - 0.4}]

    # tail cascodes
    array set cascode {
        a {xcasap mid_ap src_ap} n {xcasan mid_an src_an} r {xcasbr mid_br src_br}
        p {xcasbp mid_bp src_bp} f {xrefcas bias_mid bias_gate}
    }
    set c 0
    foreach letter {d a n r p f f p r n a d} {
        set x [expr {$cx - 13.88 + 2.38 * $c}]
        if {$letter eq "d"} {
            set box [device xcasdummy_$c $nfet $x $yband {w 8 l 1 guard 0 topc 0 botc 1}]
            apply $plate $box 0.05 8.44
            apply $drop band.vss [expr {$x + 0.79}] [expr {$yband + 8.2}]
        } else {
            lassign $cascode($letter) name source drain
            device ${name}_$c $nfet $x $yband {w 8 l 1 guard 0 topc 0 botc 1}
            set left [expr {$x + 0.145}]
            set right [expr {$x + 1.435}]
            apply $drop band.$source [expr {$c < 6 ? $left : $right}] [expr {$yband + 8.24}]
            if {$letter eq "f"} {
                apply $drop band.$drain [expr {$c < 6 ? $right : $left}] [expr {$yband + 8.24}]
            } else {
                apply $drop pairs.$drain [expr {$c < 6 ? $right : $left}] [expr {$yband + 0.64}]
            }
        }
        incr c
    }
    rect m1 [expr {$cx - 11.19}] [expr {$yband + 0.05}] [expr {$cx + 11.19}] [expr {$yband + 0.28}]

    # icmp straight up to the cascode gates
    rect m2 [expr {$cx - 0.15}] 0 [expr {$cx + 0.15}] [expr {$yband + 0.365}]
    apply $via $cx $track(pairs.icmp)
    apply $via $cx [expr {$yband + 0.165}]
    lappend span(pairs.icmp) $cx

    # tail units
    # drains of the lower row face away from the centre, so no drain drop shares a
    # channel column with the cascode source drops below it
    array set unit {
        a {xbotap mid_ap} n {xbotan mid_an} r {xbotbr mid_br} p {xbotbp mid_bp}
        f {xrefbot bias_mid} s {xbots2 stage2}
    }
    foreach {row y contacts letters} [list \
            lower $ylower {topc 1 botc 0} {d a n r p f d f p r n a d} \
            upper $yupper {topc 0 botc 1} {d p r n a f s f a n r p d}] {
        set t 0
        foreach letter $letters {
            set x [expr {$cx - 112.57 + 17.38 * $t}]
            set settings [concat {w 12 l 16 guard 0} $contacts]
            if {$letter eq "d"} {
                set box [device xtaildummy_$row$t $nfet $x $y $settings]
                if {$row eq "lower"} {apply $plate $box -0.8 12.52} {apply $plate $box 0.05 13.2}
            } else {
                lassign $unit($letter) name drain
                device ${name}_$row$t $nfet $x $y $settings
                set swapped [expr {($row eq "lower") == ($t < 6)}]
                set source [expr {$swapped ? $x + 16.435 : $x + 0.145}]
                set drainx [expr {$swapped ? $x + 0.145 : $x + 16.435}]
                if {$row eq "lower"} {
                    rect m1 [expr {$source - 0.115}] [expr {$y - 0.6}] [expr {$source + 0.115}] [expr {$y + 1}]
                    apply $drop band.$drain $drainx [expr {$y + 0.33}]
                } else {
                    rect m1 [expr {$source - 0.115}] [expr {$y + 12}] [expr {$source + 0.115}] [expr {$y + 13.2}]
                    apply $drop tails.$drain $drainx [expr {$y + 12.24}]
                }
            }
            incr t
        }
    }

    # shared gate bar, open over the centre dummy of the lower row
    foreach {x1 x2 y1} [list -94.88 -9.4 [expr {$ylower + 12.29}] 9.4 94.88 [expr {$ylower + 12.29}] \
            -9.4 9.4 [expr {$yupper + 0.05}]] {
        rect m1 [expr {$cx + $x1}] $y1 [expr {$cx + $x2}] [expr {$yupper + 0.28}]
    }

    # risers between tail channels
    foreach {net x} {mid_ap -86.9 mid_an -69.52 mid_br -52.14 mid_bp -34.76 bias_mid 34.76} {
        apply $drop band.$net [expr {$cx + $x}] $track(tails.$net)
        lappend span(tails.$net) [expr {$cx + $x}]
    }
    apply $drop band.bias_gate [expr {$cx + 52.14}] [expr {$yupper + 0.165}]

    # output inverters
    set first [expr {$cx + 84.65}]
    set second [expr {$cx + 92.78}]
    device xinv1n $nfet [expr {$first - 0.365}] 35.6 {w 0.42 l 0.15 guard 0 topc 1 botc 0}
    device xinv1p $pfet [expr {$first - 1.055}] 37.84 {w 0.84 l 0.15 guard 1 topc 0 botc 1}
    device xinv2n $nfet [expr {$second - 0.365}] 35.6 {w 0.84 l 0.15 guard 0 topc 1 botc 0}
    device xinv2p $pfet [expr {$second - 1.055}] 37.0 {w 1.68 l 0.15 guard 1 topc 0 botc 1}
    foreach {x gate1 gate2 drain1 drain2 source} [list \
            $first 36.31 38.735 35.94 39.36 39.34 \
            $second 36.73 37.895 36.15 38.94 38.9] {
        rect m1 [expr {$x - 0.145}] $gate1 [expr {$x + 0.145}] $gate2
        rect m1 [expr {$x - 0.8}] 37.05 [expr {$x - 0.145}] 37.35
        apply $via [expr {$x - 0.65}] 37.2
        apply $via [expr {$x + 0.22}] $drain1
        apply $via [expr {$x + 0.22}] $drain2
        rect m2 [expr {$x + 0.07}] $drain1 [expr {$x + 0.37}] $drain2
        rect m1 [expr {$x - 0.335}] 34.9 [expr {$x - 0.105}] 35.8
        rect li [expr {$x - 0.875}] [expr {$source - 0.2}] [expr {$x - 0.135}] [expr {$source + 0.2}]
        rect mcon [expr {$x - 0.55}] 40.17 [expr {$x + 0.55}] 40.34
    }
    rect m2 [expr {$first + 0.07}] 37.05 [expr {$second - 0.5}] 37.35
    rect m1 [expr {$first - 0.6}] 34.9 [expr {$width - 0.25}] 35.3
    rect m1 [expr {$first - 1.2}] 40.0 [expr {$cx + 112.15}] 40.5

    # stage2 from the upper tail row past the inverter to the loads
    set x [expr {$cx + 84.0}]
    apply $drop loads.stage2 $x $track(tails.stage2)
    lappend span(tails.stage2) $x

    # band-limit capacitor over the right end of the loads
    # the top plate reaches metal2 through a metal3 island left of the bottom plate
    set x [expr {$cx + 86.0}]
    device xcband sky130_fd_pr__cap_mim_m3_1 $x 2.0 {w 22.4 l 22.4}
    rect m4 [expr {$x - 6.5}] 15.5 [expr {$x + 1.0}] 16.5
    rect m3 [expr {$x - 6.5}] 15.5 [expr {$x - 5.5}] 16.5
    rect via3 [expr {$x - 6.16}] 15.84 [expr {$x - 5.84}] 16.16
    rect via2 [expr {$x - 6.14}] 15.86 [expr {$x - 5.86}] 16.14
    rect m2 [expr {$x - 6.3}] 15.7 [expr {$x - 5.7}] 16.3
    rect m2 [expr {$x - 6.15}] $track(loads.y) [expr {$x - 5.85}] 16.0
    apply $via [expr {$x - 6.0}] $track(loads.y)
    lappend span(loads.y) [expr {$x - 6.0}]
    rect m3 [expr {$x + 24.2}] 2.0 [expr {$x + 26.0}] 24.8
    rect m2 [expr {$x + 24.4}] 2.2 [expr {$x + 25.8}] 24.6
    rect via2 [expr {$x + 24.6}] 2.4 [expr {$x + 25.6}] 24.4

    # pins on the bottom edge
    foreach {name x} {pedestal -70.44 ramp -58.7 in_n -44.5 in_p -35.22} {
        set x [expr {$cx + $x}]
        pin $name metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1
        rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $track(loads.$name)
        apply $via $x $track(loads.$name)
        lappend span(loads.$name) $x
    }
    pin icmp metal2 [expr {$cx - 0.5}] 0 [expr {$cx + 0.5}] 1
    set x [expr {$cx + 93.0}]
    pin comp metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1
    rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 36.15
    pin vss metal2 2 0 6 1
    pin vdd metal2 [expr {$width - 6}] 0 [expr {$width - 2}] 1
    rect m2 [expr {$width - 6}] 0 [expr {$width - 2}] 40.5
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {2.2 + 0.6 * $i}]
        rect via1 $x 0.2 [expr {$x + 0.26}] 0.46
        rect via1 [expr {$width - 8 + $x}] 1.48 [expr {$width - 7.74 + $x}] 1.74
        rect via1 [expr {$width - 8 + $x}] 40.12 [expr {$width - 7.74 + $x}] 40.38
    }

    # channel tracks
    # LU.2 wants every n-diffusion within 15 um of a p-tap, so each vss track sits on a tap row
    foreach key [array names span] {
        set points [lsort -real $span($key)]
        set x1 [expr {[lindex $points 0] - 0.2}]
        set x2 [expr {[lindex $points end] + 0.2}]
        set y $track($key)
        rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        if {[string match *.vss $key]} {
            rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
            rect li $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
            rect psc [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
            rect mcon [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
        }
    }
}
