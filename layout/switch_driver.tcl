# Meanta switch driver

source [file join [file dirname [file normalize [info script]]] draw.tcl]
workspace switch_driver

# Heights of the NMOS and PMOS boxes, the VDD rail and the input wires, and the column pitch (um)
set nmos_y 0.8
set pmos_y 2.3
set vdd_y 5.3
set input_y 2.1
set pitch 2.2
set first 1.2

# Stages left to right, each with its gate and output nets, NMOS length and PMOS width. The first
# stage feeds the D stage beside it in metal1 and the DB chain two columns on in metal2.
set stages {
    N1 P1 IN a 0.15 0.84
    N3 P3 a D 0.5 2.0
    N2 P2 a b 0.15 0.84
    N4 P4 b DB 0.5 2.0
}
set width [expr {$first + 4 * $pitch - 0.6}]

load switch_driver
catch {cellname delete (UNNAMED)}

# Tap the substrate under the VSS rail
rect psd 0 0 $width 0.5
rect li 0.2 0.085 [expr {$width - 0.2}] 0.415
rect psc 0.3 0.165 [expr {$width - 0.3}] 0.335
rect mcon 0.3 0.165 [expr {$width - 0.3}] 0.335
rect m1 0 0.05 $width 0.45

# Tap the n-well under the VDD rail. The same well holds every PMOS.
rect nwell -0.2 $pmos_y [expr {$width + 0.2}] [expr {$vdd_y + 0.7}]
rect nsd 0 $vdd_y $width [expr {$vdd_y + 0.5}]
rect li 0.2 [expr {$vdd_y + 0.085}] [expr {$width - 0.2}] [expr {$vdd_y + 0.415}]
rect nsc 0.3 [expr {$vdd_y + 0.165}] [expr {$width - 0.3}] [expr {$vdd_y + 0.335}]
rect mcon 0.3 [expr {$vdd_y + 0.165}] [expr {$width - 0.3}] [expr {$vdd_y + 0.335}]
rect m1 0 [expr {$vdd_y + 0.05}] $width [expr {$vdd_y + 0.45}]

set x $first
foreach {nname pname gate output length pwidth} $stages {
    # Place both devices on the column's gate line. An NMOS box is as wide as its diffusion with
    # the gate contact on top, and a PMOS box is its n-well with the gate contact below.
    set half [expr {$length / 2 + 0.29}]
    box [um [expr {$x - $half}]]um [um $nmos_y]um [um [expr {$x - $half}]]um [um $nmos_y]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $nname w 0.42 l $length nf 1 guard 0 topc 1 botc 0
    box [um [expr {$x - 0.545}]]um [um $pmos_y]um [um [expr {$x - 0.545}]]um [um $pmos_y]um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $pname w $pwidth l 0.15 nf 1 guard 0 topc 0 botc 1
    set ndiff [list [expr {$nmos_y + 0.13}] [expr {$nmos_y + 0.55}]]
    set pdiff [list [expr {$pmos_y + 0.5}] [expr {$pmos_y + 0.5 + $pwidth}]]

    # Run the sources to the rails
    set nleft [expr {$x - $half + 0.03}]
    rect m1 $nleft 0.3 [expr {$nleft + 0.23}] [lindex $ndiff 1]
    rect m1 [expr {$x - 0.335}] [lindex $pdiff 0] [expr {$x - 0.105}] [expr {$vdd_y + 0.2}]

    # Join the gate contacts across the gap between the rows
    rect m1 [expr {$x - 0.145}] [expr {$nmos_y + 0.71}] [expr {$x + 0.145}] [expr {$pmos_y + 0.295}]

    # Join the drains on an output bar right of the column
    set nright [expr {$x + $half - 0.26}]
    rect m1 $nright [lindex $ndiff 0] [expr {$x + 1.1}] [lindex $ndiff 1]
    rect m1 [expr {$x + 0.105}] [lindex $pdiff 0] [expr {$x + 1.1}] [expr {[lindex $pdiff 0] + 0.42}]
    rect m1 [expr {$x + 0.8}] [lindex $ndiff 0] [expr {$x + 1.1}] [expr {[lindex $pdiff 0] + 0.42}]

    lappend gate_x($gate) $x
    set output_x($output) [expr {$x + 0.95}]
    set x [expr {$x + $pitch}]
}

# Bring IN from the left edge to the first gate
rect m1 0 [expr {$input_y - 0.15}] $first [expr {$input_y + 0.15}]

# Run a to the D stage beside it in metal1 and over it in metal2 to the DB chain
lassign $gate_x(a) near far
rect m1 $output_x(a) [expr {$input_y - 0.15}] $near [expr {$input_y + 0.15}]
via1 $output_x(a) $input_y
via1 $far $input_y
rect m2 $output_x(a) [expr {$input_y - 0.13}] $far [expr {$input_y + 0.13}]

# Run b to the last stage of the DB chain
rect m1 $output_x(b) [expr {$input_y - 0.15}] $gate_x(b) [expr {$input_y + 0.15}]

# Label the ports on metal1
box 0um [um [expr {$input_y - 0.15}]]um 0.4um [um [expr {$input_y + 0.15}]]um
label IN c metal1
port make 1
foreach {net index} {D 2 DB 3} {
    set x $output_x($net)
    box [um [expr {$x - 0.15}]]um [um [expr {$nmos_y + 0.55}]]um [um [expr {$x + 0.15}]]um [um [expr {$pmos_y + 0.5}]]um
    label $net c metal1
    port make $index
}
box 0um [um [expr {$vdd_y + 0.05}]]um 1um [um [expr {$vdd_y + 0.45}]]um
label VDD c metal1
port make 4
box 0um 0.05um 1um 0.45um
label VSS c metal1
port make 5

# Report the drawn size
lassign [drawn_size] cell_width cell_height
puts [format "switch_driver: %.2f x %.2f um drawn (%.1f um2, %.5f mm2), 4 columns on a %.2f um pitch" \
    $cell_width $cell_height [expr {$cell_width * $cell_height}] [expr {$cell_width * $cell_height * 1e-6}] $pitch]

writeall force
gds write switch_driver.gds
quit -noprompt
