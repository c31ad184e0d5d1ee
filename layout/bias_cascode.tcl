# Meanta cascode bias

source [file join [file dirname [file normalize [info script]]] draw.tcl]
workspace bias_cascode

load bias_cascode
catch {cellname delete (UNNAMED)}

# Stack M5's three segments: each is 18.88 x 4.18 um with its gate along x, on a 4.40 um pitch
# so that facing gate contacts keep their spacing. The gate contacts cover 80% of the gate, so
# the series joins pass their ends.
set x0 5.0
set pitch 4.40
foreach {name y} [list M5C 0.3 M5B [expr {0.3 + $pitch}] M5A [expr {0.3 + 2 * $pitch}]] {
    set base($name) $y
    box [um $x0]um [um $y]um [um $x0]um [um $y]um
    # Three W 3.30 L 18.3 segments in series give 1/4.07 of the reference's W/L, which shares
    # the headroom between M2 and M4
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

# Place the MIM above the stack. Its plate is 31.86 x 30.4 um with the capm inset by 0.2 um, and
# no li1, metal1, poly or diff may lie under the capm at all (capm.10 in the kit's full deck), so
# the capm starts 0.72 um above the top segment.
set mim_bottom 13.8
box 0um [um $mim_bottom]um 0um [um $mim_bottom]um
# 30 x 30 um, 1.8 pF of decoupling on VCAS
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 30 l 30

# Join the tap to a metal3 band below the stack, and the band to the bottom plate by a strap
rect m2 [expr {$tap_left + 0.1}] -0.75 [expr {$tap_right - 0.1}] -0.25
rect m3 $tap_left -0.9 $tap_right 0.1
for {set x [expr {$x0 + 1.0}]} {$x < $tap_right - 0.5} {set x [expr {$x + 4.0}]} {
    via1 $x -0.5
    via2 [expr {$x + 2.0}] -0.5
}
rect m3 [expr {$tap_right - 1.5}] -0.9 $tap_right [expr {$mim_bottom + 0.1}]

# Take the top plate down on metal4 to an island of metal3 at least 1.34 um below the capm
# (capm.11), then on metal2 to the top gate strip
rect m4 0.5 11.8 1.5 [expr {$mim_bottom + 0.6}]
rect m3 0.5 11.8 3.0 12.6
rect via3 0.7 11.9 1.3 12.5
via2 2.4 12.2
rect m2 2.25 -0.5 2.55 [expr {$base(M5A) + 4.13}]
rect m2 2.25 [expr {$base(M5A) + 3.885}] [expr {$strip_left + 0.6}] [expr {$base(M5A) + 4.145}]
via1 [expr {$strip_left + 0.45}] [expr {$base(M5A) + 4.015}]

# Bring VCAS to the bottom edge beside VSS on a pad of metal3
via2 2.4 -0.4
rect m3 1.9 -0.9 2.9 0.1

# Label both ports on metal3 at the bottom edge
box 1.9um -0.9um 2.9um 0.1um
label VCAS c metal3
port make 1
box 10um -0.9um 14um 0.1um
label VSS c metal3
port make 2

# Report the drawn size
lassign [drawn_size] width height
puts [format "bias_cascode: %.2f x %.2f um drawn (%.1f um2, %.5f mm2), three M5 segments W 3.30 L 18.3 below a 30 x 30 um MIM" \
    $width $height [expr {$width * $height}] [expr {$width * $height * 1e-6}]]
set stack_height [expr {$base(M5A) + 4.18 + 0.75}]
puts [format "bias_cascode: M5 stack with its tap %.2f x %.2f um (%.1f um2, %.5f mm2)" \
    [expr {$tap_right - $tap_left}] $stack_height [expr {($tap_right - $tap_left) * $stack_height}] \
    [expr {($tap_right - $tap_left) * $stack_height * 1e-6}]]

writeall force
gds write bias_cascode.gds
quit -noprompt
