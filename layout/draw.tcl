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
