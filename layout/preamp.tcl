set here [file dirname [file normalize [info script]]]
source $here/draw.tcl

load preamp -silent

set lvt sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1

# each load is two series units of this length
set load_length 145.5

# a kit device placed by its centre
# Each device is drawn away from the block first, because Magic refuses a second
# instance drawn exactly over the first.
proc centred {name type cx cy settings} {
    lassign [device $name $type -1000 -1000 $settings] x1 y1 x2 y2
    select cell $name
    move [expr {$cx - ($x1 + $x2) / 2.0}]um [expr {$cy - ($y1 + $y2) / 2.0}]um
    return [outline $name]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# p-tap strip to vss, centred on y
proc tap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect psc [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
}

# p-tap column in local interconnect, centred on x
proc column_tap {x y1 y2} {
    rect psd [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect li [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    rect psc [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
}

# tail mirror, diode unit in the middle
# Units left of the diode have their source on the left, those right of it on the right.
set tail_y 4.285
set tail_pitch 5.4
set tail_units {d t t t t t t m t t t t t t d}
set count 1
for {set t 0} {$t < 15} {incr t} {
    set cx [expr {2.29 + $tail_pitch * $t}]
    set kind [lindex $tail_units $t]
    switch $kind {
        d {set name xtaildummy_$t}
        m {set name xmd}
        t {set name xmt$count; incr count}
    }
    centred $name $nfet $cx $tail_y {w 8 l 4 guard 0 topc 1 botc 0}
    set tail_x($t) $cx
    if {$kind eq "d"} {
        rect m1 [expr {$cx - 2.26}] -3.0 [expr {$cx + 2.26}] [expr {$tail_y + 4.235}]
        continue
    }
    set source [expr {$t <= 7 ? $cx - 2.145 : $cx + 2.145}]
    set drain [expr {$t <= 7 ? $cx + 2.145 : $cx - 2.145}]
    rect m1 [expr {$source - 0.115}] -3.0 [expr {$source + 0.115}] 0.5
    if {$kind eq "m"} {
        rect m1 [expr {$drain - 0.115}] [expr {$tail_y + 3.7}] [expr {$drain + 0.115}] [expr {$tail_y + 4.235}]
    } else {
        via1 $drain $tail_y
    }
}
rect m2 [expr {$tail_x(1) + 1.8}] [expr {$tail_y - 0.3}] [expr {$tail_x(13) - 1.8}] [expr {$tail_y + 0.3}]
set gate_y [expr {$tail_y + 4.12}]
rect m1 [expr {$tail_x(1) - 1.98}] [expr {$gate_y - 0.115}] [expr {$tail_x(13) + 1.98}] [expr {$gate_y + 0.115}]

# ipre from the shared gate down to its pin
set ipre_x $tail_x(7)
rect m1 [expr {$ipre_x - 0.4}] [expr {$gate_y - 0.3}] [expr {$ipre_x + 0.4}] [expr {$gate_y + 0.4}]
via1 $ipre_x [expr {$gate_y + 0.1}]
via2 $ipre_x [expr {$gate_y + 0.1}]

# degeneration resistors side by side under the pair's centre
set pair_center 20.62
set degen_y 15.5
foreach {name net offset} {xrs1 src_p -3.6 xrs2 src_n 3.6} {
    set cx [expr {$pair_center + $offset}]
    centred $name sky130_fd_pr__res_high_po_5p73 $cx $degen_y {l 5.5 guard 0}
    set degen_x($net) $cx
    via1 $cx [expr {$degen_y - 3.75}]
    rect m2 [expr {$cx - 0.3}] [expr {$tail_y - 0.3}] [expr {$cx + 0.3}] [expr {$degen_y - 3.45}]
    via1 $cx [expr {$degen_y + 3.75}]
    via2 $cx [expr {$degen_y + 3.75}]
}

# input pair, one row a b b a b a a b between dummies
# Even strips are sources and odd strips drains. Gates are contacted on top, and the
# gate tracks run above the row.
# A tap column stands in every gap of the row, because taps above and below alone leave the
# middle of the 32 um fingers more than 15 um from the nearest one (LU.2).
set pair_y 39.785
set lower_tap 22.5
set upper_tap 59.5
set gap 1.1
set units {
    dummy
    {xm1_0 in_p out_n src_p} {xm2_0 in_n out_p src_n} {xm2_1 in_n out_p src_n} {xm1_1 in_p out_n src_p}
    {xm2_2 in_n out_p src_n} {xm1_2 in_p out_n src_p} {xm1_3 in_p out_n src_p} {xm2_3 in_n out_p src_n}
    dummy
}
set track_offsets {src_p -2.7 src_n -0.9 out_n 0.9 out_p 2.7}
set gate_track(in_p) 57.0
set gate_track(in_n) 58.2
set pad [expr {$pair_y + 16.12}]
set x 0.0
set index 0
foreach unit $units {
    if {$index > 0} {
        column_tap [expr {$x - $gap / 2}] $lower_tap $upper_tap
    }
    if {$unit eq "dummy"} {
        set cx [expr {$x + 0.935}]
        centred xpairdummy_$index $lvt $cx $pair_y {w 32 l 0.5 nf 2 guard 0 topc 1 botc 0}
        rect m1 [expr {$cx - 0.935}] $lower_tap [expr {$cx + 0.935}] [expr {$pad + 0.115}]
        set x [expr {$x + 1.87 + $gap}]
    } else {
        lassign $unit name gate drain source
        set cx [expr {$x + 1.725}]
        centred $name $lvt $cx $pair_y {w 32 l 0.5 nf 4 guard 0 topc 1 botc 0}
        for {set k 0} {$k <= 4} {incr k} {
            set strip [expr {$cx - 1.58 + 0.79 * $k}]
            set net [expr {$k % 2 ? $drain : $source}]
            via1 $strip [expr {$pair_y + [dict get $track_offsets $net]}]
        }
        rect m1 [expr {$cx - 1.415}] [expr {$pad - 0.115}] [expr {$cx + 1.415}] [expr {$pad + 0.115}]
        set end $gate_track($gate)
        rect m1 [expr {$cx - 0.16}] [expr {$pad - 0.1}] [expr {$cx + 0.16}] [expr {$end + 0.1}]
        via1 $cx $end
        set gate_right [expr {$cx + 0.5}]
        set x [expr {$x + 3.45 + $gap}]
    }
    incr index
}
set pair_right [expr {$x - $gap}]
set out_n_x 60.5
set out_p_x 62.5
dict for {net offset} $track_offsets {
    set y [expr {$pair_y + $offset}]
    set right [dict get [list src_p $pair_right src_n $pair_right out_n 60.8 out_p 62.8] $net]
    rect m2 1.87 [expr {$y - 0.3}] $right [expr {$y + 0.3}]
}
via2 $out_n_x [expr {$pair_y + 0.9}]
via2 $out_p_x [expr {$pair_y + 2.7}]
via2 $degen_x(src_p) [expr {$pair_y - 2.7}]
via2 $degen_x(src_n) [expr {$pair_y - 0.9}]

# sources down to the degeneration resistors
rect m3 [expr {$degen_x(src_p) - 0.3}] [expr {$degen_y + 3.45}] [expr {$degen_x(src_p) + 0.3}] [expr {$pair_y - 2.4}]
rect m3 [expr {$degen_x(src_n) - 0.3}] [expr {$degen_y + 3.45}] [expr {$degen_x(src_n) + 0.3}] [expr {$pair_y - 0.6}]

# taps below and above the pair, the upper one long enough for the load dummies
set ring_left -4.0
tap $ring_left $pair_right $lower_tap
tap $ring_left 58.5 $upper_tap

# loads, d a b a b d, with vdd and the outputs at the bottom and the series links at the top
set unit_length [expr {$load_length / 2.0}]
set load_x 52.07
set load_y [expr {$upper_tap + 1.6 + $unit_length / 2 + 2.28}]
centred xrload sky130_fd_pr__res_high_po_1p41 $load_x $load_y [list l $unit_length nx 6 guard 0]
for {set k 0} {$k < 6} {incr k} {
    set stripe($k) [expr {$load_x - 4.725 + 1.89 * $k}]
}
set bottom [expr {$load_y - $unit_length / 2}]
set top [expr {$load_y + $unit_length / 2}]
foreach k {0 5} {
    rect m1 [expr {$stripe($k) - 0.5}] $upper_tap [expr {$stripe($k) + 0.5}] [expr {$bottom - 0.5}]
}
rect m1 [expr {$stripe(1) - 0.655}] [expr {$bottom - 2.05}] [expr {$stripe(2) + 0.655}] [expr {$bottom + 0.055}]
via1 $stripe(1) [expr {$bottom - 1.0}]
rect m2 -6.0 [expr {$bottom - 1.3}] [expr {$stripe(1) + 0.2}] [expr {$bottom - 0.7}]
via1 $stripe(3) [expr {$bottom - 1.6}]
rect m2 [expr {$stripe(3) - 0.2}] [expr {$bottom - 1.9}] [expr {$out_n_x + 0.3}] [expr {$bottom - 1.3}]
via2 $out_n_x [expr {$bottom - 1.6}]
via1 $stripe(4) [expr {$bottom - 0.4}]
rect m2 [expr {$stripe(4) - 0.2}] [expr {$bottom - 0.7}] [expr {$out_p_x + 0.3}] [expr {$bottom - 0.1}]
via2 $out_p_x [expr {$bottom - 0.4}]
foreach {first last level} {1 3 1.55 2 4 0.45} {
    via1 $stripe($first) [expr {$top + $level}]
    via1 $stripe($last) [expr {$top + $level}]
    rect m2 [expr {$stripe($first) - 0.2}] [expr {$top + $level - 0.25}] [expr {$stripe($last) + 0.2}] [expr {$top + $level + 0.25}]
}
set load_top [expr {$top + 2.28}]

# out_n riser beside the capacitor
set mim_x 59.9
set mim_y 10.0
rect m3 [expr {$out_n_x - 0.3}] [expr {$mim_y + 0.5}] [expr {$out_n_x + 0.3}] [expr {$bottom - 1.3}]

# capacitor halves as a checkerboard of units
# Unit a has out_p on its top plate and unit b has out_n. In every gap between rows, the lower
# metal4 track is out_p and the upper one out_n; in every gap between columns, the left metal3
# track is out_n and the right one out_p. Each unit reaches its own track without a crossing.
# Metal3 keeps 1.34 um from the MIM layer of every unit that it does not belong to (capm.11),
# so the column gaps and the outer row gaps are wider than the inner row gaps.
set unit_width 29.26
set unit_height 27.8
set column_gap 4.4
set row_gap 3.6
set outer_gap 4.4
for {set c 0} {$c <= 4} {incr c} {
    set gap_x($c) [expr {$mim_x + $c * ($unit_width + $column_gap)}]
}
set gap_y(0) $mim_y
for {set r 1} {$r <= 4} {incr r} {
    set gap_y($r) [expr {$mim_y + $outer_gap + $r * $unit_height + ($r - 1) * $row_gap}]
}
set edge_right $gap_x(4)
set edge_top $gap_y(4)
set mim_right [expr {$edge_right + $column_gap}]
set mim_top [expr {$edge_top + $outer_gap}]

# track edges in each row gap, out_p below and out_n above
set lower(4) [list [expr {$edge_top + 1.3}] [expr {$edge_top + 2.3}]]
for {set r 0} {$r < 4} {incr r} {
    set upper($r) [list [expr {$gap_y($r) + 2.1}] [expr {$gap_y($r) + 3.1}]]
    if {$r > 0} {
        set lower($r) [list [expr {$gap_y($r) + 0.5}] [expr {$gap_y($r) + 1.5}]]
    }
}

set placed(a) 0
set placed(b) 0
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set cx [expr {$gap_x($c) + $column_gap + $unit_width / 2}]
        set cy [expr {$mim_y + $outer_gap + $unit_height / 2 + $r * ($unit_height + $row_gap)}]
        set half [expr {($r + $c) % 2 ? "b" : "a"}]
        set name [expr {$half eq "a" ? "xc1" : "xc2"}]_$placed($half)
        incr placed($half)
        centred $name $mim $cx $cy {w 27.4 l 27.4}
        set plate [expr {$cx - 0.73}]
        if {$half eq "a"} {
            rect m4 [expr {$plate - 1.0}] [expr {$cy + 13.3}] [expr {$plate + 1.0}] [lindex $lower([expr {$r + 1}]) 1]
            rect m3 [expr {$cx + 14.63}] [expr {$cy - 1.0}] [expr {$gap_x([expr {$c + 1}]) + 1.5}] [expr {$cy + 1.0}]
        } else {
            rect m4 [expr {$plate - 1.0}] [lindex $upper($r) 0] [expr {$plate + 1.0}] [expr {$cy - 13.3}]
            rect m3 [expr {$gap_x($c) + 2.1}] [expr {$cy - 1.0}] [expr {$cx - 14.63}] [expr {$cy + 1.0}]
        }
        set row_center($r) $cy
        set column_center($c) $cx
    }
}

# metal4 tracks between rows, out_p to the left spine and out_n to the right one
for {set r 0} {$r <= 4} {incr r} {
    if {$r > 0} {
        lassign $lower($r) y1 y2
        rect m4 [expr {$mim_x + 0.5}] $y1 $edge_right $y2
    }
    if {$r < 4} {
        lassign $upper($r) y1 y2
        rect m4 [expr {$mim_x + $column_gap}] $y1 [expr {$edge_right + 3.1}] $y2
    }
}
rect m4 [expr {$mim_x + 0.5}] [expr {$mim_y + $outer_gap}] [expr {$mim_x + 3.1}] [lindex $lower(4) 1]
rect m4 [expr {$edge_right + 0.5}] [lindex $upper(0) 0] [expr {$edge_right + 3.1}] $edge_top

# metal3 tracks between columns, out_n down to the bottom spine and out_p up to the top one
set bottom_spine [list [expr {$mim_y + 0.5}] [expr {$mim_y + 3.1}]]
set top_spine [list [expr {$edge_top + 1.3}] [expr {$edge_top + 3.9}]]
for {set c 0} {$c <= 4} {incr c} {
    set x $gap_x($c)
    if {$c > 0} {
        rect m3 [expr {$x + 0.5}] [lindex $bottom_spine 0] [expr {$x + 1.5}] $edge_top
    }
    if {$c < 4} {
        rect m3 [expr {$x + 2.1}] [expr {[lindex $bottom_spine 1] + 0.5}] [expr {$x + 3.1}] [lindex $top_spine 1]
    }
}
set pin_right [expr {$mim_right + 6.0}]
rect m3 [expr {$out_n_x - 0.3}] [lindex $bottom_spine 0] $pin_right [lindex $bottom_spine 1]
rect m3 [expr {$mim_x + 2.1}] [lindex $top_spine 0] $pin_right [lindex $top_spine 1]

# each side's two layers joined
for {set i 0} {$i < 4} {incr i} {
    via3 $column_center($i) [expr {[lindex $upper(0) 0] + 0.5}]
    via3 $column_center($i) [expr {[lindex $lower(4) 0] + 0.5}]
    via3 [expr {$mim_x + 2.6}] $row_center($i)
    via3 [expr {$edge_right + 1.0}] $row_center($i)
}

# guard ring around the block
set ring_bottom -4.0
set ring_right [expr {$mim_right + 2.0}]
set ring_top [expr {max($mim_top, $load_top) + 2.0}]
set x1 $ring_left
set y1 $ring_bottom
set x2 $ring_right
set y2 $ring_top
tap_ring psd psc $x1 $y1 $x2 $y2 1.25 0.54

# load dummies up to the ring
foreach k {0 5} {
    rect m1 [expr {$stripe($k) - 0.5}] [expr {$top + 0.5}] [expr {$stripe($k) + 0.5}] [expr {$y2 - 0.5}]
}

# pins
set pin_left -6.0
pin vss metal1 $x1 [expr {$y1 + 2.0}] [expr {$x1 + 1.25}] [expr {$y1 + 4.0}]
pin vdd metal2 $pin_left [expr {$bottom - 1.3}] [expr {$pin_left + 1.0}] [expr {$bottom - 0.7}]
foreach net {in_p in_n} {
    set y $gate_track($net)
    rect m2 $pin_left [expr {$y - 0.25}] $gate_right [expr {$y + 0.25}]
    pin $net metal2 $pin_left [expr {$y - 0.25}] [expr {$pin_left + 1.0}] [expr {$y + 0.25}]
}
rect m3 [expr {$ipre_x - 0.3}] [expr {$ring_bottom - 2.0}] [expr {$ipre_x + 0.3}] [expr {$gate_y + 0.4}]
pin ipre metal3 [expr {$ipre_x - 0.5}] [expr {$ring_bottom - 2.0}] [expr {$ipre_x + 0.5}] [expr {$ring_bottom - 1.0}]
pin out_n metal3 [expr {$pin_right - 1.0}] [lindex $bottom_spine 0] $pin_right [lindex $bottom_spine 1]
pin out_p metal3 [expr {$pin_right - 1.0}] [lindex $top_spine 0] $pin_right [lindex $top_spine 1]

gds write build/layout/preamp.gds
quit -noprompt
