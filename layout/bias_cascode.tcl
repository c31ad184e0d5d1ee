# Meanta cascode bias

source [file join [file dirname [file normalize [info script]]] draw.tcl]
workspace bias_cascode

load bias_cascode
catch {cellname delete (UNNAMED)}

# Place the MIM at the origin. Its plate is 31.86 x 30.4 um with the capm inset by 0.2 um.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 30 l 30

# Stack M5 under the MIM: each segment is 18.88 x 4.18 um with its gate along x, on a 4.40 um
# pitch so that facing gate contacts keep their spacing. The gate contacts cover 80% of the
# gate, so the series joins pass their ends.
set x0 5.0
set pitch 4.40
foreach {name y} [list M5C 0.3 M5B [expr {0.3 + $pitch}] M5A [expr {0.3 + 2 * $pitch}]] {
    set base($name) $y
    box [um $x0]um [um $y]um [um $x0]um [um $y]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 3.30 l 18.3 nf 1 guard 0 polycov 80 viagate 80
}
set left [expr {$x0 + 0.03}]
set right [expr {$x0 + 18.62}]
set strip_left [expr {$x0 + 2.125}]
set strip_right [expr {$x0 + 16.755}]
set centre [expr {$x0 + 9.44}]

# Merge the facing gate strips of neighbouring segments and run a gate spine over the channels
foreach name {M5C M5B} {
    set y [expr {$base($name) + 3.90}]
    rect m1 $strip_left $y $strip_right [expr {$y + $pitch - 3.62}]
}
rect m1 [expr {$centre - 0.25}] [expr {$base(M5C) + 0.05}] [expr {$centre + 0.25}] [expr {$base(M5A) + 4.13}]

# Join the series nodes at alternate ends: n1 on the left, n2 on the right
rect m1 $left [expr {$base(M5B) + 0.44}] [expr {$left + 0.23}] [expr {$base(M5A) + 3.74}]
rect m1 $right [expr {$base(M5C) + 0.44}] [expr {$right + 0.23}] [expr {$base(M5B) + 3.74}]

# Tie the top segment's drain to its gate strip, which makes the diode
set y [expr {$base(M5A) + 3.90}]
rect m1 $right [expr {$base(M5A) + 0.44}] [expr {$right + 0.23}] [expr {$y + 0.23}]
rect m1 [expr {$strip_right - 0.2}] $y [expr {$right + 0.23}] [expr {$y + 0.23}]

# Tap the substrate below the stack and run the bottom segment's source down to it
set tap_left [expr {$x0 - 0.5}]
set tap_right [expr {$x0 + 19.5}]
rect psd $tap_left -0.75 $tap_right -0.25
rect li [expr {$tap_left + 0.1}] -0.665 [expr {$tap_right - 0.1}] -0.335
rect psc [expr {$tap_left + 0.3}] -0.585 [expr {$tap_right - 0.3}] -0.415
rect mcon [expr {$tap_left + 0.3}] -0.585 [expr {$tap_right - 0.3}] -0.415
rect m1 [expr {$tap_left + 0.1}] -0.7 [expr {$tap_right - 0.1}] -0.3
rect m1 $left -0.5 [expr {$left + 0.23}] [expr {$base(M5C) + 3.74}]

# Lift the tap to the bottom plate through a metal3 band below the capm. No via2 may sit under
# the capm (capm.8), so the band lies outside it and overlaps the plate's rim.
rect m2 [expr {$tap_left + 0.1}] -0.75 [expr {$tap_right - 0.1}] -0.25
rect m3 $tap_left -0.9 $tap_right 0.1
for {set x [expr {$x0 + 1.0}]} {$x < $tap_right - 0.5} {set x [expr {$x + 4.0}]} {
    via1 $x -0.5
    via2 [expr {$x + 2.0}] -0.5
}

# Bring the top plate down to an island of metal3 at least 1.34 um from the capm (capm.11),
# then through metal2 under the plate to the top gate strip
rect m4 0.5 -2.0 1.5 0.6
rect m3 0.5 -2.0 3.0 -1.2
rect via3 0.7 -1.9 1.3 -1.3
via2 2.4 -1.6
rect m2 2.25 -1.6 2.55 [expr {$base(M5A) + 4.13}]
rect m2 2.25 [expr {$base(M5A) + 3.885}] [expr {$strip_left + 0.6}] [expr {$base(M5A) + 4.145}]
via1 [expr {$strip_left + 0.45}] [expr {$base(M5A) + 4.015}]

# Label VCAS on the top plate's metal4 and VSS on the bottom plate's band
box 0.5um -2.0um 1.5um -1.0um
label VCAS c metal4
port make 1
box 10um -0.9um 14um 0.1um
label VSS c metal3
port make 2

# Report the drawn size
lassign [drawn_size] width height
puts [format "bias_cascode: %.2f x %.2f um drawn (%.1f um2, %.5f mm2), three M5 segments W 3.30 L 18.3 under a 30 x 30 um MIM" \
    $width $height [expr {$width * $height}] [expr {$width * $height * 1e-6}]]
set stack_height [expr {$base(M5A) + 4.18 + 0.75}]
puts [format "bias_cascode: M5 stack with its tap %.2f x %.2f um (%.1f um2, %.5f mm2)" \
    [expr {$tap_right - $tap_left}] $stack_height [expr {($tap_right - $tap_left) * $stack_height}] \
    [expr {($tap_right - $tap_left) * $stack_height * 1e-6}]]

writeall force
gds write bias_cascode.gds
quit -noprompt
