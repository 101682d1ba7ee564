set here [file dirname [file normalize [info script]]]
source $here/draw.tcl

load input_mux -silent

# x is measured from the centre line, which the bridge_p side mirrors onto the bridge_n side
set half 8.45
set height 49.925
set cx $half
set pitch 0.48

proc at {layer x1 y1 x2 y2} {
    global cx
    rect $layer [expr {$cx + $x1}] $y1 [expr {$cx + $x2}] $y2
}

# a shape and its mirror image
proc pair {layer x1 y1 x2 y2} {
    at $layer $x1 $y1 $x2 $y2
    at $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# kit device centred on x y
proc place {name type x y settings} {
    global cx
    lassign [device $name $type 0 0 $settings] x1 y1 x2 y2
    select cell $name
    move [expr {$cx + $x - ($x1 + $x2) / 2.0}]um [expr {$y - ($y1 + $y2) / 2.0}]um
    select clear
}

# source and drain stripes of a device with nf fingers, left to right
proc stripes {x nf} {
    global pitch
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend xs [expr {$x + ($j - $nf / 2.0) * $pitch}]
    }
    return $xs
}

# metal1 ring over the interleaved gate contacts, clear of the stripes inside
# pfet contacts sit 0.045 um further out than nfet contacts
proc gate_ring {x nf y w type} {
    global pitch
    set inner [expr {$nf * $pitch / 2.0 + 0.315}]
    set outer [expr {$inner + 0.3}]
    set near [expr {$w / 2.0 + ($type eq "pfet" ? 0.17 : 0.15)}]
    set far [expr {$near + 0.3}]
    at m1 [expr {$x - $outer}] [expr {$y - $far}] [expr {$x + $outer}] [expr {$y - $near}]
    at m1 [expr {$x - $outer}] [expr {$y + $near}] [expr {$x + $outer}] [expr {$y + $far}]
    at m1 [expr {$x - $outer}] [expr {$y - $far}] [expr {$x - $inner}] [expr {$y + $far}]
    at m1 [expr {$x + $inner}] [expr {$y - $far}] [expr {$x + $outer}] [expr {$y + $far}]
    return [list [expr {$x - $outer}] [expr {$y - $far}] [expr {$x + $outer}] [expr {$y + $far}]]
}

# via1 with both metals 0.03 um past it along y, which a 0.23 um stripe or a wire's end lacks
proc via1 {x y {tall 0.26}} {
    foreach layer {m1 m2} {
        at $layer [expr {$x - 0.13}] [expr {$y - $tall / 2 - 0.03}] [expr {$x + 0.13}] [expr {$y + $tall / 2 + 0.03}]
    }
    at via1 [expr {$x - 0.13}] [expr {$y - $tall / 2}] [expr {$x + 0.13}] [expr {$y + $tall / 2}]
}

proc via2 {x y {size 0.4}} {
    at via2 [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

# row centres and finger widths
# Three fingers of 21.33 and 10.67 um keep each switch within 0.03% of its schematic width.
set nrow 13.265
set prow 32.465
set nwidth 21.33
set pwidth 10.67
set side 4.61

# switch rows, the pmos fingers straight above the nmos fingers
# Odd finger counts give both terminals of a switch the same junctions, and the cross
# and short switches share one row of diffusions, bridge_p in_n bridge_p ... in_n in_p ... bridge_n.
set devices [list \
    straight_p -$side 3 {in_p bridge_p in_p bridge_p} \
    cross 0 9 {bridge_p in_n bridge_p in_n in_p in_n in_p bridge_n in_p bridge_n} \
    straight_n $side 3 {bridge_n in_n bridge_n in_n}]
set columns {}
foreach {name x nf nets} $devices {
    place ${name}_nmos sky130_fd_pr__nfet_01v8 $x $nrow [list w $nwidth l 0.15 nf $nf guard 0]
    place ${name}_pmos sky130_fd_pr__pfet_01v8 $x $prow [list w $pwidth l 0.15 nf $nf guard 0]
    set nring($name) [gate_ring $x $nf $nrow $nwidth nfet]
    set pring($name) [gate_ring $x $nf $prow $pwidth pfet]
    foreach stripe [stripes $x $nf] net $nets {
        lappend columns $stripe $net
    }
}

# straps over both rows, one a net, in an order that the mirror maps onto itself
set order {bridge_p in_n in_p bridge_n}
array set nstrap {bridge_p 5.25 in_n 10.6 in_p 15.95 bridge_n 21.3}
array set pstrap {bridge_p 28.47 in_n 31.14 in_p 33.81 bridge_n 36.48}
set strap_end [expr {$side + 1.5 * $pitch + 0.17}]
foreach net $order {
    at m2 -$strap_end [expr {$nstrap($net) - 0.5}] $strap_end [expr {$nstrap($net) + 0.5}]
    at m2 -$strap_end [expr {$pstrap($net) - 0.4}] $strap_end [expr {$pstrap($net) + 0.4}]
}
foreach {x net} $columns {
    via1 $x $nstrap($net) 0.6
    via1 $x $pstrap($net) 0.4
}

# risers from the top pmos strap down through the nmos straps
# Every riser spans all straps, so each net crosses the same others.
array set riser {bridge_p -4.13 in_p -1.92 in_n 1.92 bridge_n 4.13}
set riser_top [expr {$pstrap(bridge_n) + 0.4}]
foreach net $order {
    set x $riser($net)
    set bottom [expr {$net in {in_p in_n} ? 0 : $nstrap(bridge_p) - 0.5}]
    at m3 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $riser_top
    via2 $x $nstrap($net)
    via2 $x $pstrap($net)
}

# bridge pins at the block's sides
at m2 -$half [expr {$nstrap(bridge_p) - 0.5}] -$strap_end [expr {$nstrap(bridge_p) + 0.5}]
at m2 $strap_end [expr {$nstrap(bridge_n) - 0.5}] $half [expr {$nstrap(bridge_n) + 0.5}]
pin bridge_p metal2 0 [expr {$nstrap(bridge_p) - 0.5}] 1.0 [expr {$nstrap(bridge_p) + 0.5}]
pin bridge_n metal2 [expr {2 * $half - 1.0}] [expr {$nstrap(bridge_n) - 0.5}] [expr {2 * $half}] [expr {$nstrap(bridge_n) + 0.5}]
pin in_p metal3 [expr {$cx + $riser(in_p) - 0.3}] 0 [expr {$cx + $riser(in_p) + 0.3}] 1.0
pin in_n metal3 [expr {$cx + $riser(in_n) - 0.3}] 0 [expr {$cx + $riser(in_n) + 0.3}] 1.0

# n-tap ring and well around the pmos switches and drivers
set well_bottom 24.93
set well_top 45.125
set tap_half 7.025
at nwell [expr {-$tap_half - 0.2}] $well_bottom [expr {$tap_half + 0.2}] $well_top
tap_ring nsd nsc [expr {$cx - $tap_half}] [expr {$well_bottom + 0.2}] [expr {$cx + $tap_half}] [expr {$well_top - 0.2}]
set tap_low [expr {$well_bottom + 0.2}]
set tap_high [expr {$well_top - 0.2}]

# straight nmos gates up to the n-tap ring, straight pmos gates out to the guard ring
lassign $nring(straight_n) x1 y1 x2 y2
pair m1 $x1 $y2 $x2 [expr {$tap_low + 0.1}]
lassign $pring(straight_n) x1 y1 x2 y2
set jumper [expr {$y2 - 0.55}]
via1 [expr {$x2 - 0.15}] $jumper
via1 [expr {$half - 0.3125}] $jumper
at m2 [expr {$x2 - 0.3}] [expr {$jumper - 0.15}] [expr {$half - 0.1}] [expr {$jumper + 0.15}]
via1 [expr {-$x2 + 0.15}] $jumper
via1 [expr {-$half + 0.3125}] $jumper
at m2 [expr {-$half + 0.1}] [expr {$jumper - 0.15}] [expr {-$x2 + 0.3}] [expr {$jumper + 0.15}]

# gate drivers on the centre line, the zero_b inverter astride the n-tap ring's top side
# Two fingers put each driver's drain on the centre line and its sources either side of it.
set drivers {
    driver2_pmos sky130_fd_pr__pfet_01v8 40.1 2 pfet
    driver1_pmos sky130_fd_pr__pfet_01v8 42.9 1 pfet
    driver1_nmos sky130_fd_pr__nfet_01v8 46.0 0.5 nfet
    driver2_nmos sky130_fd_pr__nfet_01v8 48.0 1 nfet
}
foreach {name type y w kind} $drivers {
    place $name $type 0 $y [list w $w l 0.15 nf 2 guard 0]
    set dring($name) [gate_ring 0 2 $y $w $kind]
    set dy($name) $y
}

# zero_b from the cross pmos gates up into the zero_on driver's ring
lassign $pring(cross) x1 y1 x2 y2
lassign $dring(driver2_pmos) a1 b1 a2 b2
at m1 $a1 $y2 $a2 $b1

# zero_b, drains of the zero_b driver to the zero_on driver's gates
set top_strip [expr {$b2 - 0.15}]
lassign $dring(driver2_nmos) a1 b1 a2 b2
set bottom_strip [expr {$b1 + 0.15}]
at m2 -0.15 [expr {$top_strip - 0.15}] 0.15 [expr {$bottom_strip + 0.15}]
via1 0 $top_strip
via1 0 $dy(driver1_pmos)
via1 0 $dy(driver1_nmos)
via1 0 $bottom_strip

# zero_on, drains of the zero_on driver down to the cross nmos gates
lassign $nring(cross) x1 y1 x2 y2
set landing [expr {$y2 - 0.15}]
via1 0 $landing
at m2 -0.3 [expr {$landing - 0.2}] 0.3 [expr {$landing + 0.6}]
via2 0 [expr {$landing + 0.35}]
foreach name {driver2_pmos driver2_nmos} {
    set y $dy($name)
    via1 0 $y
    at m2 -0.15 [expr {$y - 0.4}] 0.15 [expr {$y + 0.4}]
    via2 0 $y 0.28
}
at m3 -0.3 [expr {$landing + 0.1}] 0.3 [expr {$dy(driver2_nmos) + 0.45}]

# driver sources, pmos up to the n-tap ring and nmos up to the guard ring
set guard_middle [expr {$height - 0.3125}]
set tap_middle [expr {$tap_high - 0.3125}]
foreach {low high} [list $dy(driver2_pmos) $tap_middle $dy(driver1_nmos) $guard_middle] {
    foreach x [list -$pitch $pitch] {
        at m2 [expr {$x - 0.15}] [expr {$low - 0.2}] [expr {$x + 0.15}] [expr {$high + 0.2}]
    }
}
foreach y [list $dy(driver2_pmos) $dy(driver1_pmos) $tap_middle $dy(driver1_nmos) $dy(driver2_nmos) $guard_middle] {
    via1 -$pitch $y
    via1 $pitch $y
}

# zero from the top edge to the zero_b driver's gates, vdd from the top edge to the n-tap ring
lassign $dring(driver1_pmos) a1 b1 a2 b2
set line [expr {$a1 + 0.15}]
at m2 [expr {$line - 0.15}] [expr {$dy(driver1_pmos) - 0.2}] [expr {$line + 0.15}] $height
via1 $line $dy(driver1_pmos)
via1 $line $dy(driver1_nmos)
at m2 [expr {-$line - 0.15}] [expr {$tap_middle - 0.2}] [expr {-$line + 0.15}] $height
via1 [expr {-$line}] $tap_middle
pin zero metal2 [expr {$cx + $line - 0.15}] [expr {$height - 1.0}] [expr {$cx + $line + 0.15}] $height
pin vdd metal2 [expr {$cx - $line - 0.15}] [expr {$height - 1.0}] [expr {$cx - $line + 0.15}] $height

# guard ring around the block
tap_ring psd psc [expr {$cx - $half}] 0 [expr {$cx + $half}] $height
pin vss metal1 [expr {$cx + 3.0}] [expr {$height - 0.625}] [expr {$cx + 5.0}] $height

gds write build/layout/input_mux.gds
quit -noprompt
