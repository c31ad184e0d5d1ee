# Meanta gate-line filter

source [file join [file dirname [file normalize [info script]]] draw.tcl]
workspace gate_filter

# Resistor chain: twelve 2035 um resistors of five straight bars each
set resistors 12
set bars_per_resistor 5
set resistor_length 2035.0
set bars [expr {$resistors * $bars_per_resistor}]
set bar_length [expr {$resistor_length / $bars_per_resistor}]

# MIM array: 39 units of 30 x 30 um, 3 columns by 13 rows
set mim_columns 3
set mim_rows 13

# Bottom strip (um)
set gap 3.0
set inverter_x {2.2 4.2}
set nfet_y 2.3
set pfet_y 4.3
set band_y 3.15
set vss_y 0.8
set vdd_y 5.6
set switch_y 8.6
set ring_y 13.0
set tie_y [expr {$ring_y - 0.65}]
set mim_y 16.0

# A via3 with metal pads barely larger than its contact, smaller than the shared via3's
proc small_via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a well or substrate tap around a contact rectangle, with metal1 over it
proc tap {kind x0 y0 x1 y1} {
    lassign [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] diffusion contact
    rect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect $diffusion [expr {$x0 - 0.12}] [expr {$y0 - 0.12}] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}]
    rect li [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]
    rect $contact $x0 $y0 $x1 $y1
    rect mcon $x0 $y0 $x1 $y1
}

# Bounding box of one layer in a generated cell (um, cell coordinates)
proc extent {cell layer} {
    load $cell
    select top cell
    select area $layer
    set bbox [lmap value [select bbox] {magic::i2u $value}]
    load gate_filter
    return $bbox
}

# Place a minimum-length transistor with one gate contact and its channel centred at (x, y).
# Such a cell is not centred on its channel, so the channel is found from its nmos or pmos layer.
proc transistor {name device width contact x y} {
    set cell [generate $device w $width l 0.15 nf 1 guard 0 \
        topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}]]
    lassign [extent $cell [expr {[string match *nfet* $device] ? "nmos" : "pmos"}]] x0 y0 x1 y1
    place $cell [expr {$x - ($x0 + $x1) / 2}] [expr {$y - ($y0 + $y1) / 2}] $name
}

load gate_filter
catch {cellname delete (UNNAMED)}

# Resistor bars in the generator's own guard ring
set resistor [generate sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l $bar_length nx $bars guard 1]
lassign [extent $resistor locali] ring_x0 ring_y0 ring_x1 ring_y1
lassign [extent $resistor metal1] pad_x0 pad_y0 pad_x1 pad_y1
set resistor_x [expr {0.3 - $ring_x0}]
set resistor_y [expr {$ring_y - $ring_y0}]
place $resistor $resistor_x $resistor_y R
set bar_pitch [expr {($pad_x1 - $pad_x0 - 0.25) / ($bars - 1)}]
proc bar_x {index} {
    global resistor_x pad_x0 bar_pitch
    return [expr {$resistor_x + $pad_x0 + 0.125 + ($index - 1) * $bar_pitch}]
}
set pad_top [expr {$resistor_y + $pad_y1}]
set pad_bottom [expr {$resistor_y + $pad_y0}]
set pad_height 2.1
set ring_right [expr {$resistor_x + $ring_x1}]

# Join bar i to bar i+1 at the top for odd i and at the bottom for even i. The junctions between
# the schematic's resistors are labelled r1 to r11, so that the extracted netlist keeps those names.
for {set index 1} {$index < $bars} {incr index} {
    set x0 [expr {[bar_x $index] - 0.125}]
    set x1 [expr {[bar_x [expr {$index + 1}]] + 0.125}]
    if {$index % 2} {
        rect m1 $x0 [expr {$pad_top - $pad_height}] $x1 $pad_top
        set y [expr {$pad_top - $pad_height / 2}]
    } else {
        rect m1 $x0 $pad_bottom $x1 [expr {$pad_bottom + $pad_height}]
        set y [expr {$pad_bottom + $pad_height / 2}]
    }
    if {$index % $bars_per_resistor == 0} {
        box [um [expr {($x0 + $x1) / 2}]]um [um $y]um [um [expr {($x0 + $x1) / 2}]]um [um $y]um
        label r[expr {$index / $bars_per_resistor}] c metal1
    }
}

# Bring both chain ends up to metal2
set via_y [expr {$pad_bottom + 0.3}]
set gref_x [bar_x 1]
set gline_x [bar_x $bars]
foreach x [list $gref_x $gline_x] {
    rect m1 [expr {$x - 0.16}] $pad_bottom [expr {$x + 0.16}] [expr {$pad_bottom + 0.6}]
    via1 $x $via_y
}

# Tie the guard ring to a VSS rail
set mim_x [expr {$ring_right + $gap}]
rect m1 0.2 [expr {$tie_y - 0.25}] [expr {$mim_x - 0.74}] [expr {$tie_y + 0.25}]
for {set x 4.0} {$x < $ring_right - 2.0} {set x [expr {$x + 10.0}]} {
    rect li [expr {$x - 0.15}] [expr {$tie_y - 0.17}] [expr {$x + 0.15}] [expr {$ring_y + 0.1}]
    rect mcon [expr {$x - 0.085}] [expr {$tie_y - 0.085}] [expr {$x + 0.085}] [expr {$tie_y + 0.085}]
}

# MIM array. Columns are drawn with end_spacing 0.3, because at 0.2 or less each bottom-plate contact
# strip comes within 0.4 um of the next top plate (met4.5b). A metal3 sheet joins the bottom plates,
# because separate plates 0.44 um apart break met3.3d and capm.11.
set mim [generate sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx $mim_columns ny $mim_rows \
    end_spacing 0.3 cap_spacing 0.44]
lassign [extent $mim metal3] plate_x0 plate_y0 plate_x1 plate_y1
lassign [extent $mim mimcap] cap_x0 cap_y0 cap_x1 cap_y1
lassign [extent $mim metal4] top_x0 top_y0 top_x1 top_y1
set mim_origin_x [expr {$mim_x - $plate_x0}]
set mim_origin_y [expr {$mim_y - $plate_y0}]
place $mim $mim_origin_x $mim_origin_y C
set plate_right [expr {$mim_origin_x + $plate_x1}]
set plate_top [expr {$mim_origin_y + $plate_y1}]
rect m3 $mim_x $mim_y $plate_right $plate_top

# Run VSS from the plate to the ring's rail
rect m3 [expr {$mim_x - 1.3}] [expr {$tie_y - 0.45}] [expr {$mim_x + 0.5}] [expr {$mim_y + 1.0}]
rect m2 [expr {$mim_x - 1.06}] [expr {$tie_y - 0.14}] [expr {$mim_x - 0.115}] [expr {$tie_y + 0.14}]
via1 [expr {$mim_x - 0.9}] $tie_y
via2 [expr {$mim_x - 0.3}] $tie_y

# Join the top plates on metal4 below the array, clear of the bottom-plate stubs
set cap_pitch [expr {($cap_x1 - $cap_x0 - 30.0) / ($mim_columns - 1)}]
set stub_bottom [expr {$mim_origin_y + $top_y0}]
set bar_top [expr {$stub_bottom - 0.48}]
set bar_bottom [expr {$bar_top - 0.6}]
for {set column 0} {$column < $mim_columns} {incr column} {
    set stub_x [expr {$mim_origin_x + $cap_x0 + 15.0 + $column * $cap_pitch}]
    rect m4 [expr {$stub_x - 0.26}] [expr {$bar_bottom + 0.1}] [expr {$stub_x + 0.26}] [expr {$stub_bottom + 0.1}]
}
rect m4 [expr {$gline_x - 0.2}] $bar_bottom [expr {$stub_x + 0.26}] $bar_top

# Drop GLINE to the last resistor bar
set stack_y [expr {($bar_bottom + $bar_top) / 2}]
rect m2 [expr {$gline_x - 0.15}] $via_y [expr {$gline_x + 0.15}] [expr {$stack_y - 0.55}]
via2 $gline_x [expr {$stack_y - 0.55}]
rect m3 [expr {$gline_x - 0.21}] [expr {$stack_y - 0.8}] [expr {$gline_x + 0.21}] [expr {$stack_y + 0.16}]
small_via3 $gline_x $stack_y

# Inverters NF1/PF1 and NF2/PF2
lassign $inverter_x x1 x2
transistor NF1 sky130_fd_pr__nfet_01v8 0.42 top $x1 $nfet_y
transistor PF1 sky130_fd_pr__pfet_01v8 0.84 bottom $x1 $pfet_y
transistor NF2 sky130_fd_pr__nfet_01v8 0.42 top $x2 $nfet_y
transistor PF2 sky130_fd_pr__pfet_01v8 0.84 bottom $x2 $pfet_y
# Join gates and drains between the devices, sources to the rails
foreach x $inverter_x {
    rect m1 [expr {$x - 0.145}] [expr {$nfet_y + 0.37}] [expr {$x + 0.145}] [expr {$pfet_y - 0.625}]
    rect m1 [expr {$x + 0.105}] [expr {$nfet_y - 0.21}] [expr {$x + 0.78}] [expr {$nfet_y + 0.21}]
    rect m1 [expr {$x + 0.105}] [expr {$pfet_y - 0.42}] [expr {$x + 0.78}] [expr {$pfet_y + 0.42}]
    rect m1 [expr {$x + 0.5}] [expr {$nfet_y - 0.21}] [expr {$x + 0.78}] [expr {$pfet_y + 0.42}]
    rect m1 [expr {$x - 0.335}] [expr {$vss_y + 0.2}] [expr {$x - 0.105}] [expr {$nfet_y}]
    rect m1 [expr {$x - 0.335}] $pfet_y [expr {$x - 0.105}] [expr {$vdd_y - 0.2}]
}
# Chain FAST, fastb and sw along the band between the rows
rect m1 [expr {$x1 - 1.06}] [expr {$band_y - 0.13}] $x1 [expr {$band_y + 0.13}]
via1 [expr {$x1 - 0.9}] $band_y
rect m1 [expr {$x1 + 0.5}] [expr {$band_y - 0.13}] $x2 [expr {$band_y + 0.13}]
box [um [expr {$x1 + 1.2}]]um [um $band_y]um [um [expr {$x1 + 1.2}]]um [um $band_y]um
label fastb c metal1
via1 [expr {$x2 + 0.64}] $band_y

# Inverter rails and their taps
set inverter_right [expr {$x2 + 1.5}]
tap p 0.5 [expr {$vss_y - 0.085}] [expr {$inverter_right - 0.2}] [expr {$vss_y + 0.085}]
rect m1 0.2 [expr {$vss_y - 0.2}] $inverter_right [expr {$vss_y + 0.2}]
rect m1 0.2 [expr {$vss_y - 0.2}] 0.6 [expr {$tie_y + 0.25}]
rect nwell 0.7 [expr {$pfet_y - 1.0}] $inverter_right [expr {$vdd_y + 0.4}]
tap n 1.0 [expr {$vdd_y - 0.085}] [expr {$inverter_right - 0.3}] [expr {$vdd_y + 0.085}]

# Switch MS in an isolated p-well, its deep n-well ring on VDD
set switch_x [expr {$gline_x - 0.8}]
box [um [expr {$switch_x - 3.6}]]um [um [expr {$switch_y - 2.5}]]um \
    [um [expr {$switch_x + 2.4}]]um [um [expr {$switch_y + 2.5}]]um
sky130::deep_nwell_draw
transistor MS sky130_fd_pr__nfet_01v8 0.42 bottom $switch_x $switch_y
rect m1 0.9 [expr {$vdd_y - 0.2}] [expr {$switch_x - 2.9}] [expr {$vdd_y + 0.2}]
set x [expr {$switch_x - 3.15}]
rect li [expr {$x - 0.15}] [expr {$vdd_y - 0.17}] [expr {$x + 0.15}] [expr {$switch_y - 2.4}]
rect mcon [expr {$x - 0.085}] [expr {$vdd_y - 0.085}] [expr {$x + 0.085}] [expr {$vdd_y + 0.085}]

# Tap the isolated p-well to GREF beside the source, so that both junctions stay near 0 V
set x [expr {$switch_x - 1.3}]
tap p [expr {$x - 0.085}] [expr {$switch_y - 0.3}] [expr {$x + 0.085}] [expr {$switch_y + 0.3}]
rect m1 [expr {$switch_x - 2.06}] [expr {$switch_y - 0.13}] [expr {$switch_x - 0.105}] [expr {$switch_y + 0.13}]
via1 [expr {$switch_x - 1.9}] $switch_y
rect m2 0 [expr {$switch_y - 0.15}] [expr {$switch_x - 1.9}] [expr {$switch_y + 0.15}]
rect m2 [expr {$gref_x - 0.15}] [expr {$switch_y - 0.15}] [expr {$gref_x + 0.15}] $via_y

# Run the drain to GLINE
rect m1 [expr {$switch_x + 0.105}] [expr {$switch_y - 0.13}] [expr {$gline_x + 0.16}] [expr {$switch_y + 0.13}]
via1 $gline_x $switch_y
rect m2 [expr {$gline_x - 0.15}] $switch_y [expr {$gline_x + 0.15}] $via_y

# Bring sw to the gate from below, away from GLINE
rect m1 [expr {$switch_x - 0.16}] [expr {$switch_y - 1.08}] [expr {$switch_x + 0.16}] [expr {$switch_y - 0.37}]
via1 $switch_x [expr {$switch_y - 0.95}]
rect m2 [expr {$x2 + 0.48}] [expr {$band_y - 0.15}] [expr {$switch_x + 0.15}] [expr {$band_y + 0.15}]
rect m2 [expr {$switch_x - 0.15}] [expr {$band_y - 0.15}] [expr {$switch_x + 0.15}] [expr {$switch_y - 0.95}]
box [um [expr {$x2 + 3.0}]]um [um $band_y]um [um [expr {$x2 + 3.0}]]um [um $band_y]um
label sw c metal2

# Bring FAST in from the left edge
rect m2 0 [expr {$band_y - 0.15}] [expr {$x1 - 0.9}] [expr {$band_y + 0.15}]

# Ports in the schematic's order
set index 1
foreach {net layer left bottom right top} [list \
        GREF metal2 0 [expr {$switch_y - 0.15}] 0.5 [expr {$switch_y + 0.15}] \
        GLINE metal4 [expr {$stub_x - 1.0}] $bar_bottom [expr {$stub_x - 0.3}] $bar_top \
        VSS metal3 [expr {$mim_x - 1.3}] [expr {$tie_y + 0.5}] [expr {$mim_x - 0.5}] [expr {$tie_y + 1.3}] \
        FAST metal2 0 [expr {$band_y - 0.15}] 0.5 [expr {$band_y + 0.15}] \
        VDD metal1 1.0 [expr {$vdd_y - 0.2}] 1.5 [expr {$vdd_y + 0.2}]] {
    box [um $left]um [um $bottom]um [um $right]um [um $top]um
    label $net c $layer
    port make $index
    incr index
}

# Report the size and the passive areas
select top cell
lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
set width [expr {$x1 - $x0}]
set height [expr {$y1 - $y0}]
set resistor_area [expr {($ring_x1 - $ring_x0) * ($ring_y1 - $ring_y0)}]
set mim_area [expr {($plate_x1 - $plate_x0) * ($plate_y1 - $plate_y0)}]
puts [format "gate_filter: %.2f x %.2f um, %.4f mm2" $width $height [expr {$width * $height * 1e-6}]]
puts [format "gate_filter: resistor %d bars of %.1f um at %.3f um pitch, %.2f x %.2f um, %.4f mm2" \
    $bars $bar_length $bar_pitch [expr {$ring_x1 - $ring_x0}] [expr {$ring_y1 - $ring_y0}] [expr {$resistor_area * 1e-6}]]
puts [format "gate_filter: MIM %d x %d units, %.2f x %.2f um, %.4f mm2" \
    $mim_columns $mim_rows [expr {$plate_x1 - $plate_x0}] [expr {$plate_y1 - $plate_y0}] [expr {$mim_area * 1e-6}]]

# Write every cell, the kit's device cells included, and the GDS
select top cell
writeall force
gds write gate_filter.gds
quit -noprompt
