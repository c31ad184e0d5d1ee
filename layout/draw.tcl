# Meanta leaf drawing procedures

set root [file dirname [file dirname [file normalize [info script]]]]

# Start a cell in an empty folder of its own under build/layout
proc workspace {cell} {
    global root
    set folder [file join $root build layout $cell]
    file mkdir $folder
    cd $folder
    file delete {*}[glob -nocomplain *.mag *.gds]
    return $folder
}

# Snap a coordinate to the 5 nm grid
proc um {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    paint $layer
}

# Draw vias with metal pads of their own
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Magic cuts a via only where its contact area holds the cut and its border: 0.32 um for via3
# and 1.18 um for via4
proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.2}] [expr {$x + 0.21}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# Generate a kit device cell once for each set of parameters and return its name. gencell lands a
# device by its lower-left corner, which differs between variants, so copies go in with place.
proc generate {device args} {
    global generated
    set key [list $device {*}$args]
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$device probe {*}$args
        set generated($key) [instance list celldef probe]
        select cell probe
        delete
    }
    return $generated($key)
}

# Place a generated cell by its origin, naming the instance when a name is given
proc place {cell x y {name ""}} {
    box [um $x]um [um $y]um [um $x]um [um $y]um
    getcell $cell child 0 0
    if {$name ne ""} {
        identify $name
    }
}

# Measure the top cell as drawn (um). signoff takes its area figure from the GDS with the
# implants, so that figure can be a little larger.
proc drawn_size {} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    set scale [expr {[cif scale out] * 1.0}]
    return [list [expr {($x1 - $x0) * $scale}] [expr {($y1 - $y0) * $scale}]]
}
