set here [file dirname [file normalize [info script]]]
source $here/draw.tcl

load bias -silent

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set res sky130_fd_pr__res_high_po_0p69
set gap 1.0

# channels from the bottom up, each with its tracks from the bottom up
# Nets dropped from the row above take the upper tracks, so that no drop from above
# runs down past a drop from below.
set channels {
    c0 {vr pg pc src vss}
    c1 {gv vss}
    c2 {x na nb gv tail vset vr fold src vss}
    c3 {vss ng pg pc nd iramp gv st}
    c4 {vss vdd pc pg ng ipre icmp x gv}
    c5 {top_pre top_a top_b top_cmp fold nd tail}
    c6 {pg vdd}
}
set pitch 0.8
set clearance 0.6

# risers in the margins, outermost first
set risers {
    left {vss vr src pc pg gv x tail}
    right {vdd ng fold nd iramp ipre icmp vset}
}
set ports {vdd vss vset ipre icmp iramp}

# every piece of metal2 with its net, for the check before the GDS is written
set wires {}
set drops {}

proc via {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc wire {net x1 y1 x2 y2} {
    global wires
    rect m2 $x1 $y1 $x2 $y2
    lappend wires [list $net $x1 $y1 $x2 $y2]
}

# metal2 drop from a terminal to its net's track in a channel, drawn once every channel is placed
# A terminal already on metal2 gets no via at its end.
proc drop {channel net x y {ends m1}} {
    global drops
    lappend drops [list $channel $net $x $y $ends]
}

proc draw_drops {} {
    global drops track span
    foreach item $drops {
        lassign $item channel net x y ends
        if {![info exists track($channel.$net)]} {
            error "net $net has no track in channel $channel"
        }
        set end $track($channel.$net)
        if {$ends eq "m1"} {via $x $y}
        via $x $end
        wire $net [expr {$x - 0.15}] [expr {min($y, $end) - 0.2}] [expr {$x + 0.15}] [expr {max($y, $end) + 0.2}]
        lappend span($channel.$net) $x
    }
}

# a transistor from the kit's generator with its terminals' positions
# Strips are the left (s) and right (d) contacts; the gate contact is on top or bottom.
proc mos {name type x y w l top} {
    set contacts [expr {$top ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set box [device $name $type $x $y [concat [list w $w l $l guard 0] $contacts]]
    if {[string match *pfet* $type]} {
        set inset 0.325
        set edge 0.47
        set low [expr {$top ? 0.37 : 0.56}]
        set gate [expr {$top ? $w + 0.63 : 0.18}]
        set bar {0.49 0.45 0.115}
    } else {
        set inset 0.145
        set edge 0.29
        set low [expr {$top ? 0.19 : 0.5}]
        set gate [expr {$top ? $w + 0.405 : 0.165}]
        set bar {0.31 0.27 0.115}
    }
    return [dict create box $box x $x y $y w $w l $l top $top \
        s [expr {$x + $inset}] d [expr {$x + $l + 2 * $edge - $inset}] g [expr {$x + $edge + $l / 2.0}] \
        low [expr {$y + $low}] high [expr {$y + $low + $w - 0.12}] gate [expr {$y + $gate}] \
        bar [list [expr {$x + [lindex $bar 0]}] [expr {$x + $l + [lindex $bar 1]}]] \
        half [lindex $bar 2]]
}

# drops of one transistor: pairs of terminal and net, each to the channel above or below
proc terminals {device above below pairs} {
    foreach {terminal net} $pairs {
        if {$terminal eq "g"} {
            set channel [expr {[dict get $device top] ? $above : $below}]
            drop $channel $net [dict get $device g] [dict get $device gate]
            continue
        }
        lassign [split $terminal :] terminal side
        set x [dict get $device $terminal]
        if {$side eq "up"} {
            drop $above $net $x [expr {[dict get $device high] - 0.2}]
        } else {
            drop $below $net $x [expr {[dict get $device low] + 0.2}]
        }
    }
}

# drain strip onto the gate contact
proc diode {device} {
    set x [dict get $device d]
    set half [dict get $device half]
    set gate [dict get $device gate]
    if {[dict get $device top]} {
        rect m1 [expr {$x - $half - 0.12}] [expr {[dict get $device high] - 0.3}] [expr {$x + $half}] [expr {$gate + $half}]
    } else {
        rect m1 [expr {$x - $half - 0.12}] [expr {$gate - $half}] [expr {$x + $half}] [expr {[dict get $device low] + 0.3}]
    }
}

# a dummy with gate, source and drain on one plate
proc plate {device} {
    set half [dict get $device half]
    set gate [dict get $device gate]
    set x1 [expr {[dict get $device s] - 0.15}]
    set x2 [expr {[dict get $device d] + 0.15}]
    set y1 [expr {min([dict get $device low], $gate - $half)}]
    set y2 [expr {max([dict get $device high] + 0.12, $gate + $half)}]
    rect m1 $x1 $y1 $x2 $y2
}

# gate contacts of neighbours joined
proc join_gates {first second} {
    set half [dict get $first half]
    set gate [dict get $first gate]
    rect m1 [expr {[lindex [dict get $first bar] 1] - 0.1}] [expr {$gate - $half}] \
        [expr {[lindex [dict get $second bar] 0] + 0.1}] [expr {$gate + $half}]
}

# a row of units left to right from x, one gap apart; x ends one gap past the last
proc row {names type y w l top} {
    global unit x gap
    foreach name $names {
        set unit($name) [mos $name $type $x $y $w $l $top]
        set x [expr {[lindex [dict get $unit($name) box] 2] + $gap}]
    }
}

# dummies with gate, source and drain on one plate, tied on the channels
proc dummies {names upper lower tie} {
    global unit
    foreach name $names {
        plate $unit($name)
        terminals $unit($name) $upper $lower $tie
    }
}

# tap ring, diffusion 0.125 um inside the li so that its implant stays inside the outline
proc ring {diff contact metal x1 y1 x2 y2} {
    set c1 [expr {$x1 + 0.625}]
    set d1 [expr {$y1 + 0.625}]
    set c2 [expr {$x2 - 0.625}]
    set d2 [expr {$y2 - 0.625}]
    set layers [list 0 [expr {$metal ? {li m1} : {li}}] 0.125 $diff]
    foreach {outer names} $layers {
        set a1 [expr {$x1 + $outer}]
        set b1 [expr {$y1 + $outer}]
        set a2 [expr {$x2 - $outer}]
        set b2 [expr {$y2 - $outer}]
        foreach layer $names {
            rect $layer $a1 $b1 $a2 [expr {$d1 - $outer}]
            rect $layer $a1 [expr {$d2 + $outer}] $a2 $b2
            rect $layer $a1 $b1 [expr {$c1 - $outer}] $b2
            rect $layer [expr {$c2 + $outer}] $b1 $a2 $b2
        }
    }
    set a1 [expr {$x1 + 0.29}]
    set b1 [expr {$y1 + 0.29}]
    set a2 [expr {$x2 - 0.29}]
    set b2 [expr {$y2 - 0.29}]
    set cuts [expr {$metal ? [list $contact mcon] : [list $contact]}]
    foreach layer $cuts {
        rect $layer [expr {$a1 + 0.6}] $b1 [expr {$a2 - 0.6}] [expr {$b1 + 0.17}]
        rect $layer [expr {$a1 + 0.6}] [expr {$b2 - 0.17}] [expr {$a2 - 0.6}] $b2
        rect $layer $a1 [expr {$b1 + 0.6}] [expr {$a1 + 0.17}] [expr {$b2 - 0.6}]
        rect $layer [expr {$a2 - 0.17}] [expr {$b1 + 0.6}] $a2 [expr {$b2 - 0.6}]
    }
}

# tap row under a supply track
proc taps {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    foreach layer {li m1} {
        rect $layer $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    }
}

# resistor end pads up to metal1, both ends at the bottom for an even finger count
proc resistor {name x y length fingers} {
    global res
    set box [device $name $res $x $y [list l $length nx $fingers snake 1 guard 0]]
    lassign $box x1 y1 x2 y2
    foreach pad [list $x1 [expr {$x2 - 0.69}]] {
        rect m1 $pad $y1 [expr {$pad + 0.69}] [expr {$y1 + 2.16}]
        rect mcon [expr {$pad + 0.26}] [expr {$y1 + 0.2}] [expr {$pad + 0.43}] [expr {$y1 + 1.96}]
    }
    return [list $x1 $y1 $x2 $y2 [expr {$x1 + 0.345}] [expr {$x2 - 0.345}]]
}

# channel tracks at a given height, returning the channel's top
proc channel {name bottom} {
    global channels track pitch clearance
    set y [expr {$bottom + $clearance}]
    foreach net [dict get $channels $name] {
        set track($name.$net) $y
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + $clearance}]
}

# finger lengths for the extracted l of 238.7, 170 and 62 um
# An 8-finger snake extracts 0.27 um shorter than its fingers add up to, and a 4-finger one
# 0.57 um longer, so the fingers are set for the extracted length and kept on the 0.01 um grid.
set rv_length 29.87
set rv_fingers 8
set rc_length 21.28
set rc_fingers 8
set r_length 15.36
set r_fingers 4

set y [channel c0 0]

# resistor band, the v-to-i string between dummies, the cascode resistor, the degeneration and the mim
set x 0
set string {}
foreach name {xrvdummy0 xrv0 xrv1 xrv2 xrv3 xrvdummy1} {
    lappend string [resistor $name $x $y $rv_length $rv_fingers]
    set x [expr {[lindex $string end 2] + $gap}]
}
set band_top [lindex $string 0 3]
for {set k 0} {$k < 6} {incr k} {
    lassign [lindex $string $k] x1 y1 x2 y2 left right
    if {$k in {0 5}} {
        rect m1 $x1 $y1 $x2 [expr {$y1 + 2.16}]
        drop c0 vss $left [expr {$y1 + 0.4}]
    }
    if {$k in {1 2 3}} {
        set next [lindex $string [expr {$k + 1}] 0]
        rect m1 [expr {$x2 - 0.69}] [expr {$y1 + 1.2}] [expr {$next + 0.69}] [expr {$y1 + 2.16}]
    }
}
drop c0 vr [lindex $string 1 4] [expr {$y + 0.4}]
drop c0 vss [lindex $string 4 5] [expr {$y + 0.4}]
set x [expr {$x + 1.0}]
lassign [resistor xrc $x $y $rc_length $rc_fingers] x1 y1 x2 y2 left right
drop c0 pg $left [expr {$y + 0.4}]
drop c0 pc $right [expr {$y + 0.4}]
set x [expr {$x2 + 2.0}]
lassign [resistor xr $x $y $r_length $r_fingers] x1 y1 x2 y2 left right
drop c0 src $left [expr {$y + 0.4}]
drop c0 vss $right [expr {$y + 0.4}]

# compensation capacitor, bottom plate out to the right on metal3, top plate up on metal4
set x [expr {$x2 + 3.0}]
lassign [device xcc sky130_fd_pr__cap_mim_m3_1 $x $y {w 20 l 20}] x1 y1 x2 y2
rect m3 [expr {$x2 - 0.2}] [expr {$y + 0.5}] [expr {$x2 + 1.5}] [expr {$y + 1.5}]
rect via2 [expr {$x2 + 0.56}] [expr {$y + 0.86}] [expr {$x2 + 0.84}] [expr {$y + 1.14}]
rect m2 [expr {$x2 + 0.4}] [expr {$y + 0.7}] [expr {$x2 + 1.0}] [expr {$y + 1.3}]
drop c0 vss [expr {$x2 + 0.7}] [expr {$y + 1.0}] m2
set center [expr {$x1 + 10.2}]
set cap_top [expr {$y + 22.7}]
rect m4 [expr {$center - 0.5}] [expr {$y + 19.5}] [expr {$center + 0.5}] [expr {$cap_top + 0.5}]
rect m3 [expr {$center - 0.5}] [expr {$cap_top - 0.5}] [expr {$center + 0.5}] [expr {$cap_top + 0.5}]
rect via3 [expr {$center - 0.16}] [expr {$cap_top - 0.16}] [expr {$center + 0.16}] [expr {$cap_top + 0.16}]
rect via2 [expr {$center - 0.14}] [expr {$cap_top - 0.14}] [expr {$center + 0.14}] [expr {$cap_top + 0.14}]
rect m2 [expr {$center - 0.3}] [expr {$cap_top - 0.3}] [expr {$center + 0.3}] [expr {$cap_top + 0.3}]
set width(band) [expr {$x2 + 1.5}]
set cap_center $center

set y [channel c1 $band_top]
drop c1 gv $cap_center $cap_top m2

# ota mirrors between dummies, and the input pair in its own well on tail
set x 0
row {xnmirrordummy0 xnx xna xnb xno xnmirrordummy1} $nfet $y 2 8 1
dummies {xnmirrordummy0 xnmirrordummy1} c2 c1 {s:dn vss}
diode $unit(xna)
diode $unit(xnb)
terminals $unit(xnx) c2 c1 {s:dn vss d:up x g na}
terminals $unit(xna) c2 c1 {s:dn vss d:up na}
terminals $unit(xnb) c2 c1 {s:dn vss d:up nb}
terminals $unit(xno) c2 c1 {s:dn vss d:up gv g nb}

set well_x1 [expr {$x + 1.0}]
set x [expr {$well_x1 + 1.5}]
set y_well [expr {$y + 1.5}]
row {xpairdummy0 xpset xpsense xpairdummy1} $plvt $y_well 10 2 1
set well_x2 [expr {$x - $gap + 1.5}]
set well_y2 [expr {$y_well + 10.81 + 1.5}]
rect nwell [expr {$well_x1 - 0.2}] [expr {$y - 0.2}] [expr {$well_x2 + 0.2}] [expr {$well_y2 + 0.2}]
ring nsd nsc 1 $well_x1 $y $well_x2 $well_y2
dummies {xpairdummy0 xpairdummy1} c2 c1 {d:up tail}
terminals $unit(xpset) c2 c1 {s:up tail d:up nb g vset}
terminals $unit(xpsense) c2 c1 {s:up tail d:up na g vr}
drop c2 tail [expr {$well_x2 - 0.3}] [expr {$well_y2 - 0.3}]
set width(misc) [expr {$well_x2 + 0.2}]
set misc_top [expr {$well_y2 + 0.2}]

set y [channel c2 $misc_top]

# beta-multiplier pair with the k side around xn1, the start-up pull-down and kick, the sink mirror and the pass device
set x 0
set unit(xsi) [mos xsi $nfet $x [expr {$y + 20.57 - 1.57}] 1 1 1]
terminals $unit(xsi) c3 c2 {s:up ng d:up pg g st}
set x [expr {$x + 1.58 + $gap}]
row {xsd xndummy0 xn2a xn2b xn2c xn2d xn1 xn2e xn2f xn2g xn2h xndummy1} $nfet $y 20 2 1
dummies {xndummy0 xndummy1} c3 c2 {s:dn vss}
foreach name {xn2a xn2b xn2c xn2d xn2e xn2f xn2g xn2h} {
    terminals $unit($name) c3 c2 {s:dn src d:up pc g ng}
}
terminals $unit(xsd) c3 c2 {s:dn vss d:up st g ng}
diode $unit(xn1)
terminals $unit(xn1) c3 c2 {s:dn vss d:up ng}

set x [expr {$x + 1.0}]
row {xsinkdummy0 xnsinkd xnsink xsinkdummy1} $nfet $y 8 4 1
dummies {xsinkdummy0 xsinkdummy1} c3 c2 {s:dn vss}
diode $unit(xnsinkd)
terminals $unit(xnsinkd) c3 c2 {s:dn vss d:up nd}
terminals $unit(xnsink) c3 c2 {s:dn vss d:up iramp g nd}
set x [expr {$x + 1.0}]
set unit(xmv) [mos xmv $nlvt $x $y 10 2 1]
terminals $unit(xmv) c3 c2 {s:dn vr d:dn fold g gv}
set width(pair) [expr {[lindex [dict get $unit(xmv) box] 2]}]

set y [channel c3 [expr {$y + 20.57}]]

# start-up pull-ups in series
set x 0
row {xsu0 xsu1 xsu2} $pfet $y 0.5 15 1
foreach {first second} {xsu0 xsu1 xsu1 xsu2} {
    join_gates $unit($first) $unit($second)
    rect m1 [expr {[dict get $unit($first) d] - 0.115}] [dict get $unit($first) low] \
        [expr {[dict get $unit($second) s] + 0.115}] [dict get $unit($first) high]
}
terminals $unit(xsu0) c4 c3 {s:up vdd}
terminals $unit(xsu1) c4 c3 {g vss}
terminals $unit(xsu2) c4 c3 {d:dn st}
set width(startup) $x

set y [channel c4 [expr {$y + 1.31}]]

# cascodes under their mirror units, then the ota's pmos mirror
set unit_pitch [expr {4.94 + $gap}]
set names {xcasdummy0 xppre_c xpac xpbc xpcmp_c xcasdummy1}
set drains {- ipre pg ng icmp -}
set tops {- top_pre top_a top_b top_cmp -}
for {set k 0} {$k < 6} {incr k} {
    set name [lindex $names $k]
    set x [expr {$k * $unit_pitch + 1.5}]
    set unit($name) [mos $name $plvt $x $y 8 1 0]
    if {[lindex $drains $k] eq "-"} {
        plate $unit($name)
        terminals $unit($name) c5 c4 {s:dn vdd}
    } else {
        terminals $unit($name) c5 c4 [list s:up [lindex $tops $k] d:dn [lindex $drains $k] g pc]
    }
}
set x [expr {6 * $unit_pitch + 1.0}]
row {xpmirrordummy0 xpx xpo xpmirrordummy1} $plvt $y 2 8 0
dummies {xpmirrordummy0 xpmirrordummy1} c5 c4 {s:dn vdd}
diode $unit(xpx)
terminals $unit(xpx) c5 c4 {s:dn vdd d:dn x}
terminals $unit(xpo) c5 c4 {s:dn vdd d:dn gv g x}
set width(cascode) [expr {$x - $gap}]

set y [channel c5 [expr {$y + 8.81}]]

# mirror units, the folded output's pair and the ota tail
set names {xunitdummy0 xppre xpa xpb xpcmp xunitdummy1 xpfold xpcopy xunitdummy2}
set drains {- top_pre top_a top_b top_cmp - fold nd -}
for {set k 0} {$k < 9} {incr k} {
    set name [lindex $names $k]
    set x [expr {$k * $unit_pitch}]
    set unit($name) [mos $name $plvt $x $y 8 4 1]
    if {[lindex $drains $k] eq "-"} {
        plate $unit($name)
        terminals $unit($name) c6 c5 {s:up vdd}
    } elseif {$name in {xpfold xpcopy}} {
        terminals $unit($name) c6 c5 [list s:up vdd d:dn [lindex $drains $k]]
    } else {
        terminals $unit($name) c6 c5 [list s:up vdd d:dn [lindex $drains $k] g pg]
    }
}
diode $unit(xpfold)
join_gates $unit(xpfold) $unit(xpcopy)
set x [expr {9 * $unit_pitch}]
set unit(xtail) [mos xtail $plvt $x [expr {$y + 8.81 - 2.81}] 2 4 1]
terminals $unit(xtail) c6 c5 {s:up vdd d:dn tail g pg}
set width(units) [expr {$x + 4.94}]

set y [channel c6 [expr {$y + 8.81}]]
set core_width 0
foreach {row value} [array get width] {
    set core_width [expr {max($core_width, $value)}]
}

# n-well of the pmos rows with its tap ring on li, crossed by the channel tracks
set well_left -2.0
set well_right [expr {max($width(units), $width(cascode), $width(startup)) + 2.0}]
set well_bottom [expr {$track(c3.vss) + 0.8}]
set well_top [expr {$track(c6.vdd) + 1.2}]
rect nwell [expr {$well_left - 0.2}] [expr {$well_bottom - 0.2}] [expr {$well_right + 0.2}] [expr {$well_top + 0.2}]
ring nsd nsc 0 $well_left $well_bottom $well_right $well_top
foreach channel {c4 c6} {
    taps nsd nsc [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] $track($channel.vdd)
}

# p-taps under the vss tracks of the nmos channels, clear of the tail well
taps psd psc 0 [expr {$well_x1 - 1.0}] $track(c1.vss)
foreach channel {c2 c3} {
    taps psd psc 0 $core_width $track($channel.vss)
}

draw_drops

# risers, metal2 in the margins, from the lowest track of their net to the highest,
# or to the top edge for a port
set margin_left [expr {$well_left - 1.5}]
set margin_right [expr {max($core_width, $well_right) + 1.5}]
set edge_top [expr {$well_top + 4.5}]
foreach {side nets} $risers {
    set k 0
    foreach net [lreverse $nets] {
        set x [expr {$side eq "left" ? $margin_left - $k * $pitch : $margin_right + $k * $pitch}]
        set ys {}
        foreach key [array names track *.$net] {
            lappend ys $track($key)
            lappend span($key) $x
            via $x $track($key)
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set high [expr {$net in $ports ? $edge_top : [tcl::mathfunc::max {*}$ys] + 0.2}]
        wire $net [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        if {$net in $ports} {
            pin $net metal2 [expr {$x - 0.3}] [expr {$edge_top - 1.0}] [expr {$x + 0.3}] $edge_top
        }
        set riser($net) $x
        incr k
    }
    set outer($side) $x
}

# tracks, over their drops and risers
foreach key [array names span] {
    set xs $span($key)
    set y $track($key)
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}

# guard ring round the block, tied to vss where the bottom vss track meets its left side
set ring_x1 [expr {$outer(left) - 2.0}]
set ring_x2 [expr {$outer(right) + 2.0}]
ring psd psc 1 $ring_x1 -2.5 $ring_x2 [expr {$edge_top - 1.5}]
rect m1 [expr {$ring_x1 + 0.3}] [expr {$track(c0.vss) - 0.2}] $outer(left) [expr {$track(c0.vss) + 0.2}]

# metal2 of different nets must keep 0.3 um apart
foreach wire $wires {
    lassign $wire net a1 b1 a2 b2
    foreach other $wires {
        lassign $other rival c1 d1 c2 d2
        if {$net ne $rival && $a1 < $c2 + 0.3 && $c1 < $a2 + 0.3 && $b1 < $d2 + 0.3 && $d1 < $b2 + 0.3} {
            puts stderr "error: metal2 of $net and $rival meet near $a1 $b1"
            exit 1
        }
    }
}

gds write build/layout/bias.gds
quit -noprompt
