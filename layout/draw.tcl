# placement and painting in microns for the layout scripts

proc um {internal} {
    return [expr {round($internal * [cif scale out] * 1000) / 1000.0}]
}

# a kit device from its generator, lower-left corner of its outline at x y
proc device {name type x y settings} {
    box ${x}um ${y}um ${x}um ${y}um
    set parameters [sky130::${type}_defaults]
    foreach {key value} $settings {dict set parameters $key $value}
    magic::gencell sky130::$type $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [expr {$x - [um $x1]}]um [expr {$y - [um $y1]}]um
    select cell $name
    return [outline $name]
}

# outline of a placed instance in microns
proc outline {name} {
    select cell $name
    set edges {}
    foreach value [box values] {lappend edges [um $value]}
    select clear
    return $edges
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# tap ring on the outline x1 y1 x2 y2: li and metal1 sides of the given width, the tap
# diffusion 0.125 um inside the metal so that its implant ends on the outline, and rows of
# contacts whose outer edge lies the distance cut inside the outline, stopping 0.6 um short
# of each corner
proc tap_ring {diff contact x1 y1 x2 y2 {width 0.625} {cut 0.29}} {
    set c1 [expr {$x1 + $width}]
    set d1 [expr {$y1 + $width}]
    set c2 [expr {$x2 - $width}]
    set d2 [expr {$y2 - $width}]
    foreach {inset layers} [list 0 {li m1} 0.125 $diff] {
        set a1 [expr {$x1 + $inset}]
        set b1 [expr {$y1 + $inset}]
        set a2 [expr {$x2 - $inset}]
        set b2 [expr {$y2 - $inset}]
        foreach layer $layers {
            rect $layer $a1 $b1 $a2 $d1
            rect $layer $a1 $d2 $a2 $b2
            rect $layer $a1 $b1 $c1 $b2
            rect $layer $c2 $b1 $a2 $b2
        }
    }
    set a1 [expr {$x1 + $cut}]
    set b1 [expr {$y1 + $cut}]
    set a2 [expr {$x2 - $cut}]
    set b2 [expr {$y2 - $cut}]
    foreach layer [list $contact mcon] {
        rect $layer [expr {$a1 + 0.6}] $b1 [expr {$a2 - 0.6}] [expr {$b1 + 0.17}]
        rect $layer [expr {$a1 + 0.6}] [expr {$b2 - 0.17}] [expr {$a2 - 0.6}] $b2
        rect $layer $a1 [expr {$b1 + 0.6}] [expr {$a1 + 0.17}] [expr {$b2 - 0.6}]
        rect $layer [expr {$a2 - 0.17}] [expr {$b1 + 0.6}] $a2 [expr {$b2 - 0.6}]
    }
}
