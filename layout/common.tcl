# Helpers shared by the layout scripts (sourced after each script sets its `size` array)

# size lookups: kind, W, L (um) and fingers of a named device
proc kind {name} { lindex $::size($name) 0 }
proc W {name} { lindex $::size($name) 1 }
proc L {name} { lindex $::size($name) 2 }
proc fingers {name} { lindex $::size($name) 3 }
proc pmos {name} { string match *pfet* [kind $name] }

# gate edge to the centre of the generator's poly contact
proc padreach {name} { expr {[W $name] / 2.0 + ([pmos $name] ? 0.32 : 0.275)} }

# paint a rectangle (um)
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# paint a rectangle about a centre
proc at {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# via1 with its metal: metal1's 85 nm enclosure along y (on a contact strip or a vertical wire),
# or along x (on a horizontal metal1 track)
proc via1 {x y} { at m1 $x $y 0.26 0.32; at m2 $x $y 0.26 0.32; at via1 $x $y 0.26 0.26 }
proc via1x {x y} { at m1 $x $y 0.32 0.26; at m2 $x $y 0.26 0.32; at via1 $x $y 0.26 0.26 }

# a port label on a shape
proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
