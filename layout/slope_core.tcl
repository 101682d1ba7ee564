set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/comparator.tcl
source $here/ramp.tcl
source $here/pedestal.tcl

draw_comparator
draw_ramp
draw_pedestal

# pins of a cell placed with its outline's lower-left corner at x y, in the top cell's microns
proc placed_pins {cell x y turned} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [um [expr {$x2 - $x1}]]
    set height [um [expr {$y2 - $y1}]]
    set pins {}
    for {set index [port first]} {$index != -1} {set index [port $index next]} {
        set name [port $index name]
        findlabel $name
        lassign [box values] px1 py1 px2 py2
        lassign [list [um $px1] [um $py1] [um $px2] [um $py2]] px1 py1 px2 py2
        if {$turned} {
            lassign [list [expr {$width - $px2}] [expr {$height - $py2}] \
                [expr {$width - $px1}] [expr {$height - $py1}]] px1 py1 px2 py2
        }
        dict set pins $name [list [expr {$x + $px1}] [expr {$y + $py1}] [expr {$x + $px2}] [expr {$y + $py2}]]
    }
    return [list $width $height $pins]
}

# floorplan, pedestal below the channel, comparator and turned ramp above it
# The comparator sits 14 um in, so that no pin of its row lies over a pedestal pin. The ramp's
# mirror array reaches back from its main part over the comparator, clear of its top.
set gap 3.0
set channel 32.0
set comparator_x 14.0
lassign [placed_pins pedestal 0 0 0] pedestal_width pedestal_height pedestal_pins
set row [expr {$pedestal_height + $channel}]
lassign [placed_pins comparator $comparator_x $row 0] comparator_width comparator_height comparator_pins
lassign [placed_pins ramp 0 0 1] ramp_width
set ramp_x [expr {$comparator_x + $comparator_width + $gap + $ramp_main_width - $ramp_width}]
lassign [placed_pins ramp $ramp_x $row 1] ramp_width ramp_height ramp_pins
set core_width [expr {max($ramp_x + $ramp_width, $pedestal_width)}]
set core_height [expr {$row + max($comparator_height, $ramp_height)}]

load slope_core -silent
box 0um 0um 0um 0um
getcell pedestal
box ${comparator_x}um ${row}um ${comparator_x}um ${row}um
getcell comparator
box ${ramp_x}um ${row}um ${ramp_x}um ${row}um
getcell ramp 180

# channel tracks, metal1 across and metal2 down or up from each pin
# Each net is a list of its pins and the side where it leaves the core as a port.
set nets {
    vss         {{pedestal vss} {comparator vss} {ramp vss}} left
    vref        {{pedestal vref}} left
    vset        {{pedestal vset}} left
    out_n       {{comparator in_n}} left
    out_p       {{comparator in_p}} left
    icmp        {{comparator icmp}} left
    comp        {{comparator comp}} left
    pedestal    {{pedestal pedestal} {comparator pedestal}} {}
    ramp        {{ramp out} {comparator ramp}} {}
    reset_level {{pedestal reset_level} {ramp start}} {}
    reset       {{ramp reset}} right
    iramp       {{ramp iramp}} right
    slow        {{ramp slow}} right
    vdd         {{comparator vdd} {ramp vdd}} right
}
set margin 6.0
set track_y [expr {$pedestal_height + 2.0}]
foreach {net ends side} $nets {
    set wide [expr {$net in {vss vdd}}]
    set thickness [expr {$wide ? 4.0 : 0.6}]
    set xs {}
    foreach end $ends {
        lassign $end cell name
        lassign [dict get [set ${cell}_pins] $name] x1 y1 x2 y2
        lappend xs $x1 $x2
        set top [expr {$track_y + $thickness}]
        if {$y1 < $track_y} {
            set stub [list $x1 $y2 $x2 $top]
        } else {
            set stub [list $x1 $track_y $x2 $y1]
        }
        rect metal2 {*}$stub
        lappend stubs $net $stub
        rect via1 [expr {$x1 + 0.1}] [expr {$track_y + 0.1}] [expr {$x2 - 0.1}] [expr {$top - 0.1}]
    }
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    if {$side eq "left"} {set left [expr {-$margin}]}
    if {$side eq "right"} {set right [expr {$core_width + $margin}]}
    rect metal1 $left $track_y $right [expr {$track_y + $thickness}]
    if {$side ne ""} {
        set exit [expr {$side eq "left" ? $left : $right - 1.0}]
        pin $net metal1 $exit $track_y [expr {$exit + 1.0}] [expr {$track_y + $thickness}]
    } else {
        box ${left}um ${track_y}um ${right}um [expr {$track_y + $thickness}]um
        label $net FreeSans 0.3um 0 0 0 c metal1
    }
    dict set tracks $net [list $track_y [expr {$track_y + $thickness}]]
    set track_y [expr {$track_y + $thickness + 1.0}]
}

# stubs of different nets must not touch
foreach {net stub} $stubs {
    lassign $stub a1 b1 a2 b2
    foreach {other rival} $stubs {
        lassign $rival c1 d1 c2 d2
        if {$net ne $other && $a1 < $c2 + 0.3 && $c1 < $a2 + 0.3 && $b1 < $d2 + 0.3 && $d1 < $b2 + 0.3} {
            puts stderr "error: the stubs of $net and $other touch"
            exit 1
        }
    }
}

# guard ring around the core
# The channel's tracks cross the ring's sides on metal1, so only its top and bottom carry
# metal1, and the vss track takes it through contacts where it crosses the left side.
set x1 [expr {-$margin + 1.5}]
set y1 -4.5
set x2 [expr {$core_width + $margin - 1.5}]
set y2 [expr {$core_height + 4.5}]
set sides [list $x1 $y1 $x2 [expr {$y1 + 1.0}] $x1 [expr {$y2 - 1.0}] $x2 $y2 \
    $x1 $y1 [expr {$x1 + 1.0}] $y2 [expr {$x2 - 1.0}] $y1 $x2 $y2]
foreach {a1 b1 a2 b2} $sides {
    rect psd [expr {$a1 + 0.125}] [expr {$b1 + 0.125}] [expr {$a2 - 0.125}] [expr {$b2 - 0.125}]
    rect li $a1 $b1 $a2 $b2
}
foreach {a1 b1 a2 b2} [lrange $sides 0 7] {
    rect m1 $a1 $b1 $a2 $b2
    rect mcon [expr {$a1 + 0.9}] [expr {$b1 + 0.41}] [expr {$a2 - 0.9}] [expr {$b1 + 0.58}]
}
foreach {a1 b1 a2 b2} $sides {
    if {$a2 - $a1 > $b2 - $b1} {
        rect psc [expr {$a1 + 0.9}] [expr {$b1 + 0.41}] [expr {$a2 - 0.9}] [expr {$b1 + 0.58}]
    } else {
        rect psc [expr {$a1 + 0.41}] [expr {$b1 + 0.9}] [expr {$a1 + 0.58}] [expr {$b2 - 0.9}]
    }
}
lassign [dict get $tracks vss] b1 b2
rect mcon [expr {$x1 + 0.41}] [expr {$b1 + 0.3}] [expr {$x1 + 0.58}] [expr {$b2 - 0.3}]

gds write build/layout/slope_core.gds
quit -noprompt
