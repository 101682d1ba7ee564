set here [file dirname [file normalize [info script]]]
source $here/draw.tcl

load input_mux -silent

# x is measured from the centre line, which the bridge_p side mirrors onto the bridge_n side
set half 10.24
set height 54.4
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

# kit device centred on x y, flipped left to right on request
proc place {name type x y settings {flip 0}} {
    global cx
    lassign [device $name $type 0 0 $settings] x1 y1 x2 y2
    select cell $name
    move [expr {$cx + $x - ($x1 + $x2) / 2.0}]um [expr {$y - ($y1 + $y2) / 2.0}]um
    if {$flip} {
        select cell $name
        sideways
    }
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

# gate contacts sit this far above and below the channel, pfet contacts 0.045 um further out
proc gate_edges {w type} {
    set near [expr {$w / 2.0 + ($type eq "pfet" ? 0.17 : 0.15)}]
    return [list $near [expr {$near + 0.3}]]
}

# metal1 ring over the interleaved gate contacts, clear of the stripes inside
proc gate_ring {x nf y w type} {
    global pitch
    set inner [expr {$nf * $pitch / 2.0 + 0.315}]
    set outer [expr {$inner + 0.3}]
    lassign [gate_edges $w $type] near far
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

proc via3 {x y {size 0.32}} {
    at via3 [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

# vertical wire of the given width
proc wire {layer x y1 y2 {width 0.3}} {
    at $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# row centres and finger widths
# Three fingers of 21.33 and 10.67 um keep each switch within 0.03% of its schematic width.
set nrow 13.265
set prow 32.465
set nwidth 21.33
set pwidth 10.67
set spacing 3.2

# switch rows, the pmos fingers straight above the nmos fingers
# Odd finger counts give both terminals of a switch the same junctions. Each switch is its own
# device with its own gate ring, the short on the centre line, a cross switch either side of it
# and a straight switch outside each cross switch. Cross and straight switches have their
# bridge stripe on the end nearer the centre line, so each gap between two switches is flanked
# by one input stripe and one bridge stripe.
set devices [list \
    straight_p [expr {-2 * $spacing}] {in_p bridge_p in_p bridge_p} \
    cross_p -$spacing {in_n bridge_p in_n bridge_p} \
    short 0 {in_n in_p in_n in_p} \
    cross_n $spacing {bridge_n in_p bridge_n in_p} \
    straight_n [expr {2 * $spacing}] {bridge_n in_n bridge_n in_n}]
set columns {}
foreach {name x nets} $devices {
    place ${name}_nmos sky130_fd_pr__nfet_01v8 $x $nrow [list w $nwidth l 0.15 nf 3 guard 0]
    place ${name}_pmos sky130_fd_pr__pfet_01v8 $x $prow [list w $pwidth l 0.15 nf 3 guard 0]
    set nring($name) [gate_ring $x 3 $nrow $nwidth nfet]
    set pring($name) [gate_ring $x 3 $prow $pwidth pfet]
    set column($name) $x
    foreach stripe [stripes $x 3] net $nets {
        lappend columns $stripe $net
    }
}

# straps over both rows, one a net, in an order that the mirror maps onto itself
set order {bridge_p in_n in_p bridge_n}
array set nstrap {bridge_p 5.25 in_n 10.6 in_p 15.95 bridge_n 21.3}
array set pstrap {bridge_p 28.47 in_n 31.14 in_p 33.81 bridge_n 36.48}
set strap_end [expr {2 * $spacing + 1.5 * $pitch + 0.17}]
foreach net $order {
    at m2 -$strap_end [expr {$nstrap($net) - 0.5}] $strap_end [expr {$nstrap($net) + 0.5}]
    at m2 -$strap_end [expr {$pstrap($net) - 0.4}] $strap_end [expr {$pstrap($net) + 0.4}]
}
foreach {x net} $columns {
    via1 $x $nstrap($net) 0.6
    via1 $x $pstrap($net) 0.4
}

# risers from the top pmos strap down through the nmos straps, in the gaps between switches
# Every riser spans all straps, so each net crosses the same others.
array set riser {bridge_p -1.6 in_p -4.8 in_n 4.8 bridge_n 1.6}
set riser_top [expr {$pstrap(bridge_n) + 0.4}]
foreach net $order {
    set x $riser($net)
    set bottom [expr {$net in {in_p in_n} ? 0 : $nstrap(bridge_p) - 0.5}]
    wire m3 $x $bottom $riser_top 0.6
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

# nmos gate lines on metal3 over the middle of their switches, landing on the rings' top sides
# The cross and straight lines each pass between one input stripe and one bridge stripe of their
# own switch and run 1.6 um from an in_p or in_n riser, so both gates couple alike to both inputs.
set landing [expr {$nrow + [lindex [gate_edges $nwidth nfet] 0] + 0.15}]
foreach x [list 0 $spacing -$spacing [expr {2 * $spacing}] [expr {-2 * $spacing}]] {
    via1 $x $landing
    at m2 [expr {$x - 0.3}] [expr {$landing - 0.2}] [expr {$x + 0.3}] [expr {$landing + 0.6}]
    via2 $x [expr {$landing + 0.35}]
}
set line_bottom [expr {$landing + 0.1}]

# pmos gate buses above the rings, the wider bus outside so that no stub crosses another bus
set ptop [expr {$prow + [lindex [gate_edges $pwidth pfet] 0] + 0.15}]
array set pbus {cross 38.6 straight 39.25}
array set stub {cross 2.1 straight 5.3}
foreach path {cross straight} {
    set x $stub($path)
    set y $pbus($path)
    at m2 [expr {-$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    pair m2 [expr {$x - 0.15}] [expr {$ptop - 0.16}] [expr {$x + 0.15}] $y
    via1 $x $ptop
    via1 -$x $ptop
}

# n-tap ring and well around the pmos switches and the drivers' pmos
set well_bottom 24.93
set well_top 49.225
set tap_half 8.815
at nwell [expr {-$tap_half - 0.2}] $well_bottom [expr {$tap_half + 0.2}] $well_top
tap_ring nsd nsc [expr {$cx - $tap_half}] [expr {$well_bottom + 0.2}] [expr {$cx + $tap_half}] [expr {$well_top - 0.2}]
set tap_high [expr {$well_top - 0.2}]
set tap_middle [expr {$tap_high - 0.3125}]
set guard_middle [expr {$height - 0.3125}]

# driver rows, the first stage low in the well and the output stage on either side of the n-tap ring
set first_pmos 42.3
set output_pmos 46.5
set output_nmos 50.35
set first_nmos 52.5

# m4 buses that carry the nmos gate lines to their drivers
set m4_straight 38.15
set m4_cross 39.05

# metal3 lines across the top for swap_b, swap and zero
array set level_line [list swap_b [expr {$height - 2.4}] swap [expr {$height - 1.5}] zero [expr {$height - 0.6}]]

# a path driver, nor of zero and the swap level, then an inverter
# side 1 draws the cross driver right of the centre line, side -1 its mirror image, the straight
# driver. The nor's two pmos are the fingers of one device, joined by their shared middle stripe,
# and its two nmos the fingers of another, so each finger keeps its own gate contact.
set driver_x 4.0
proc u {side value} {
    global driver_x
    return [expr {$side * ($driver_x + $value)}]
}
proc col {side layer u1 y1 u2 y2} {
    set a [u $side $u1]
    set b [u $side $u2]
    at $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}
proc col_via1 {side value y} {
    via1 [u $side $value] $y
}
proc path_driver {side path} {
    global pitch first_pmos output_pmos output_nmos first_nmos tap_middle guard_middle
    global ptop pbus m4_straight m4_cross level_line
    set x [u $side 0]
    set flip [expr {$side < 0}]
    place ${path}_nor_pmos sky130_fd_pr__pfet_01v8 $x $first_pmos {w 4 l 0.15 nf 2 guard 0} $flip
    place ${path}_inv_pmos sky130_fd_pr__pfet_01v8 $x $output_pmos {w 2 l 0.15 nf 2 guard 0} $flip
    place ${path}_inv_nmos sky130_fd_pr__nfet_01v8 $x $output_nmos {w 1 l 0.15 nf 2 guard 0} $flip
    place ${path}_nor_nmos sky130_fd_pr__nfet_01v8 $x $first_nmos {w 1 l 0.15 nf 2 guard 0} $flip
    gate_ring $x 2 $output_pmos 2 pfet
    gate_ring $x 2 $output_nmos 1 nfet

    # nor inputs, on the pmos zero next to the output and the swap level next to vdd
    lassign [gate_edges 4 pfet] near far
    col $side m1 -1.095 [expr {$first_pmos + $near}] 0.415 [expr {$first_pmos + $far}]
    col_via1 $side -0.945 [expr {$first_pmos + $near + 0.15}]
    col $side m1 -1.55 [expr {$first_pmos - $far}] -0.065 [expr {$first_pmos - $near}]
    col_via1 $side -1.4 [expr {$first_pmos - $near - 0.15}]
    set swap_bottom [expr {$first_pmos - $near - 0.31}]
    lassign [gate_edges 1 nfet] near far
    col $side m1 -1.095 [expr {$first_nmos - $far}] -0.065 [expr {$first_nmos - $near}]
    col_via1 $side -0.945 [expr {$first_nmos - $near - 0.15}]
    col $side m1 -1.55 [expr {$first_nmos + $near}] 0.415 [expr {$first_nmos + $far}]
    col_via1 $side -1.4 [expr {$first_nmos + $near + 0.15}]

    # zero and swap level from the top
    col $side m2 -1.095 [expr {$first_pmos + 2.0}] -0.795 [expr {$level_line(zero) + 0.2}]
    col $side m2 -1.55 $swap_bottom -1.25 [expr {$first_nmos + $far + 0.01}]

    # nor output, from the outer stripe up into the inverter's ring and down to the switch gates
    lassign [gate_edges 2 pfet] near far
    set ring_bottom [expr {$output_pmos - $near - 0.15}]
    col_via1 $side 0.48 $first_pmos
    col_via1 $side 0.48 $ring_bottom
    col $side m2 0.33 [expr {$first_pmos - 0.2}] 0.63 [expr {$ring_bottom + 0.16}]
    col_via1 $side 0.945 $output_pmos
    col_via1 $side 0.945 $output_nmos
    col $side m2 0.795 [expr {$output_pmos - 0.2}] 1.095 [expr {$output_nmos + 0.2}]
    lassign [gate_edges 1 nfet] near far
    set ring_top [expr {$output_nmos + $near + 0.15}]
    col_via1 $side 0 $ring_top
    col_via1 $side 0 $first_nmos
    col $side m2 -0.15 [expr {$ring_top - 0.16}] 0.15 [expr {$first_nmos + 0.2}]
    set stripe_bottom [expr {$first_pmos - 2.0}]
    # the cross output drops onto the cross_n ring below it, the straight output onto its bus
    if {$side > 0} {
        col $side m1 0.365 [expr {$ptop - 0.15}] 0.595 $stripe_bottom
    } else {
        col $side m1 0.365 [expr {$pbus(straight) - 0.16}] 0.595 $stripe_bottom
        col_via1 $side 0.48 $pbus(straight)
    }

    # inverter output, down on metal3 to its m4 bus
    foreach y [list $output_pmos $output_nmos] {
        col_via1 $side 0 $y
        col $side m2 -0.15 [expr {$y - 0.4}] 0.15 [expr {$y + 0.4}]
        via2 $x $y 0.28
    }
    set bus [expr {$path eq "cross" ? $m4_cross : $m4_straight}]
    wire m3 $x [expr {$bus - 0.25}] [expr {$output_nmos + 0.45}] 0.4
    via3 $x $bus

    # sources, pmos up to the n-tap ring and nmos up to the guard ring
    col $side m2 -0.63 [expr {$first_pmos - 0.2}] -0.33 [expr {$tap_middle + 0.2}]
    col $side m2 0.33 [expr {$output_pmos - 0.2}] 0.63 [expr {$tap_middle + 0.2}]
    foreach value [list -$pitch $pitch] {
        col $side m2 [expr {$value - 0.15}] [expr {$output_nmos - 0.2}] [expr {$value + 0.15}] [expr {$guard_middle + 0.2}]
        foreach y [list $output_pmos $tap_middle $output_nmos $first_nmos $guard_middle] {
            col_via1 $side $value $y
        }
    }
    col_via1 $side -$pitch $first_pmos
}
path_driver 1 cross
path_driver -1 straight

# nmos gate lines up to the m4 buses
foreach path {cross straight} {
    set bus [expr {$path eq "cross" ? $m4_cross : $m4_straight}]
    set x $column(${path}_n)
    pair m3 [expr {$x - 0.3}] $line_bottom [expr {$x + 0.3}] [expr {$bus + 0.25}]
    via3 $x $bus
    via3 -$x $bus
}
set x $column(straight_n)
at m4 [expr {-$x - 0.3}] [expr {$m4_straight - 0.2}] [expr {$x + 0.3}] [expr {$m4_straight + 0.2}]
at m4 [expr {-$column(cross_n) - 0.3}] [expr {$m4_cross - 0.2}] [expr {$driver_x + 0.2}] [expr {$m4_cross + 0.2}]

# short drivers on the centre line, zero_b then zero_on
place short_first_pmos sky130_fd_pr__pfet_01v8 0 $first_pmos {w 1 l 0.15 nf 2 guard 0}
place short_output_pmos sky130_fd_pr__pfet_01v8 0 $output_pmos {w 2 l 0.15 nf 2 guard 0}
place short_output_nmos sky130_fd_pr__nfet_01v8 0 $output_nmos {w 1 l 0.15 nf 2 guard 0}
place short_first_nmos sky130_fd_pr__nfet_01v8 0 $first_nmos {w 0.5 l 0.15 nf 2 guard 0}
gate_ring 0 2 $first_pmos 1 pfet
gate_ring 0 2 $output_pmos 2 pfet
gate_ring 0 2 $output_nmos 1 nfet
gate_ring 0 2 $first_nmos 0.5 nfet

# zero to both first-stage rings
via1 -0.945 $first_pmos
via1 -0.945 $first_nmos
at m2 -1.095 [expr {$first_pmos - 0.2}] -0.795 $height
pin zero metal2 [expr {$cx - 1.095}] [expr {$height - 1.0}] [expr {$cx - 0.795}] $height

# zero_b, from the first stage down to the short's pmos ring and up into both output rings
lassign [gate_edges 1 pfet] near far
set drop [expr {$first_pmos - $far - 0.45}]
via1 0 $drop
at m1 -0.15 [expr {$ptop - 0.15}] 0.15 [expr {$drop + 0.16}]
lassign [gate_edges 2 pfet] near far
set ring_bottom [expr {$output_pmos - $near - 0.15}]
via1 0 $first_pmos
via1 0 $ring_bottom
at m2 -0.15 [expr {$drop - 0.16}] 0.15 [expr {$ring_bottom + 0.16}]
via1 0.945 $output_pmos
via1 0.945 $output_nmos
at m2 0.795 [expr {$output_pmos - 0.2}] 1.095 [expr {$output_nmos + 0.2}]
lassign [gate_edges 1 nfet] near far
set ring_top [expr {$output_nmos + $near + 0.15}]
via1 0 $ring_top
via1 0 $first_nmos
at m2 -0.15 [expr {$ring_top - 0.16}] 0.15 [expr {$first_nmos + 0.2}]

# zero_on, output stage down on metal3 to the short's nmos ring
foreach y [list $output_pmos $output_nmos] {
    via1 0 $y
    at m2 -0.15 [expr {$y - 0.4}] 0.15 [expr {$y + 0.4}]
    via2 0 $y 0.28
}
wire m3 0 $line_bottom [expr {$output_nmos + 0.45}] 0.6

# short driver sources
foreach x [list -$pitch $pitch] {
    at m2 [expr {$x - 0.15}] [expr {$first_pmos - 0.2}] [expr {$x + 0.15}] [expr {$tap_middle + 0.2}]
    at m2 [expr {$x - 0.15}] [expr {$output_nmos - 0.2}] [expr {$x + 0.15}] [expr {$guard_middle + 0.2}]
    foreach y [list $first_pmos $output_pmos $tap_middle $output_nmos $first_nmos $guard_middle] {
        via1 $x $y
    }
}

# swap inverter beside the straight driver
set swap_x -6.8
place swap_pmos sky130_fd_pr__pfet_01v8 $swap_x $output_pmos {w 1 l 0.15 nf 2 guard 0}
place swap_nmos sky130_fd_pr__nfet_01v8 $swap_x $output_nmos {w 0.5 l 0.15 nf 2 guard 0}
gate_ring $swap_x 2 $output_pmos 1 pfet
gate_ring $swap_x 2 $output_nmos 0.5 nfet
set line [expr {$swap_x + 0.945}]
via1 $line $output_pmos
via1 $line $output_nmos
at m2 [expr {$line - 0.15}] [expr {$output_pmos - 0.2}] [expr {$line + 0.15}] [expr {$level_line(swap) + 0.2}]
via1 $swap_x $output_pmos
via1 $swap_x $output_nmos
at m2 [expr {$swap_x - 0.15}] [expr {$output_pmos - 0.2}] [expr {$swap_x + 0.15}] [expr {$level_line(swap_b) + 0.2}]
foreach x [list [expr {$swap_x - $pitch}] [expr {$swap_x + $pitch}]] {
    at m2 [expr {$x - 0.15}] [expr {$output_pmos - 0.2}] [expr {$x + 0.15}] [expr {$tap_middle + 0.2}]
    at m2 [expr {$x - 0.15}] [expr {$output_nmos - 0.2}] [expr {$x + 0.15}] [expr {$guard_middle + 0.2}]
    foreach y [list $output_pmos $tap_middle $output_nmos $guard_middle] {
        via1 $x $y
    }
}

# logic levels across the top on metal3
set swap_pin -1.6
set y $level_line(swap_b)
at m3 [expr {$swap_x - 0.2}] [expr {$y - 0.2}] [expr {[u -1 -1.4] + 0.2}] [expr {$y + 0.2}]
foreach x [list $swap_x [u -1 -1.4]] {
    via2 $x $y 0.28
}
set y $level_line(swap)
at m3 [expr {$line - 0.2}] [expr {$y - 0.2}] [expr {[u 1 -1.4] + 0.2}] [expr {$y + 0.2}]
foreach x [list $line $swap_pin [u 1 -1.4]] {
    via2 $x $y 0.28
}
at m2 [expr {$swap_pin - 0.15}] [expr {$y - 0.2}] [expr {$swap_pin + 0.15}] $height
pin swap metal2 [expr {$cx + $swap_pin - 0.15}] [expr {$height - 1.0}] [expr {$cx + $swap_pin + 0.15}] $height
set y $level_line(zero)
at m3 [expr {[u -1 -0.945] - 0.2}] [expr {$y - 0.2}] [expr {[u 1 -0.945] + 0.2}] [expr {$y + 0.2}]
foreach x [list [u -1 -0.945] -0.945 [u 1 -0.945]] {
    via2 $x $y 0.28
}

# vdd from the top edge to the n-tap ring
set vdd_x 6.8
via1 $vdd_x $tap_middle
at m2 [expr {$vdd_x - 0.15}] [expr {$tap_middle - 0.2}] [expr {$vdd_x + 0.15}] $height
pin vdd metal2 [expr {$cx + $vdd_x - 0.15}] [expr {$height - 1.0}] [expr {$cx + $vdd_x + 0.15}] $height

# guard ring around the block
tap_ring psd psc [expr {$cx - $half}] 0 [expr {$cx + $half}] $height
pin vss metal1 [expr {$cx + 7.0}] [expr {$height - 0.625}] [expr {$cx + 9.0}] $height

gds write build/layout/input_mux.gds
quit -noprompt
