# Meanta trim mirror

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set work [workspace mirror_trim]

# Draw narrow vias. Their metal1 and metal2 pads run along y rather than x, so that they fit
# between two device columns 0.44 um apart.
proc narrow_via1 {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc narrow_via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc vstrap {layer x y0 y1 {half 0.13}} {
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

proc hstrap {layer y x0 x1 {half 0.2}} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

# Draw a substrate or n-well tap row between x0 and x1, centred on y, with metal1 over it
proc tap_row {kind x0 x1 y} {
    lassign [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] diffusion contact
    rect $diffusion $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    }
    rect li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 + 0.09}] [expr {$y - 0.15}] [expr {$x1 - 0.09}] [expr {$y + 0.15}]
}

load mirror_trim
catch {cellname delete (UNNAMED)}

# Trim unit groups: drain net and unit count
set groups {
    MI IREF 66
    MN nbase 54
    MT0 nt0 1
    MT1 nt1 2
    MT2 nt2 4
    MT3 nt3 8
    MT4 nt4 16
    MK pcas 16
}

# Order the strips: each group spread evenly over the lower half, mirrored into the upper half,
# and the one odd unit (MT0) in the middle
set slots {}
set middle {}
foreach {name net units} $groups {
    set net_of($name) $net
    set half [expr {$units / 2}]
    for {set index 0} {$index < $half} {incr index} {
        lappend slots [list [expr {($index + 0.5) / $half}] $name]
    }
    if {$units % 2} {
        lappend middle $name
    }
}
if {[llength $middle] != 1} {
    error "mirror_trim: exactly one group may have an odd unit count, not [llength $middle]"
}
set lower [lmap slot [lsort -real -index 0 $slots] {lindex $slot 1}]
set order [concat $lower $middle [lreverse $lower]]

# Strip geometry (um), gates along x and strips stacked in y
set segments 21
set length 18.3
set gap 0.28
set end 0.29
set width 0.42
set pitch 0.69
set dummies 2
set x0 1.0
set span [expr {2 * $end + $segments * $length + ($segments - 1) * $gap}]
set xe [expr {$x0 + $span}]
for {set k 0} {$k < $segments} {incr k} {
    set gate_x($k) [expr {$x0 + $end + $k * ($length + $gap)}]
}
set gate_left $gate_x(0)
set gate_right [expr {$gate_x([expr {$segments - 1}]) + $length}]

# Rows from the bottom: edge tap, dummy poly contacts, dummy strips, gate contacts, active
# strips, and the same mirrored at the top. LU.2 wants a substrate contact within 15 um of
# every inner node, so tap rows also break the stack after the strips listed here, placed
# symmetrically about the middle strip. A row holds a tap in every gap between poly columns
# and takes the place of one strip.
set tap_rows_after {25 65 100 140}
set strips [llength $order]
set edge_tap_low 0.05
set poly_low [expr {$edge_tap_low + 0.41 + 0.055}]
set dummy_contact_low [expr {$edge_tap_low + 0.41 + 0.235}]
set y [expr {$dummy_contact_low + 0.17 + 0.19}]
set dummy_rows {}
for {set index 0} {$index < $dummies} {incr index} {
    lappend dummy_rows $y
    set y [expr {$y + $pitch}]
}
set dummy_poly_top [expr {$y - $pitch + $width + 0.13}]
set active_poly_low [expr {$dummy_poly_top + 0.21}]
set gate_contact_low [expr {$active_poly_low + 0.08}]
set y [expr {$gate_contact_low + 0.17 + 0.19}]
set strip_low $y
set tap_row_y {}
for {set index 0} {$index < $strips} {incr index} {
    lappend strip_bottom $y
    set y [expr {$y + $pitch}]
    if {$index in $tap_rows_after} {
        lappend tap_row_y [expr {$y - $pitch + $width + 0.27 + 0.21}]
        set y [expr {$y + $pitch}]
    }
}
set strip_top [expr {[lindex $strip_bottom end] + $width}]
set gate_contact_top [expr {$strip_top + 0.19}]
set active_poly_top [expr {$gate_contact_top + 0.17 + 0.08}]
set dummy_poly_low [expr {$active_poly_top + 0.21}]
set y [expr {$dummy_poly_low + 0.13}]
for {set index 0} {$index < $dummies} {incr index} {
    lappend dummy_rows $y
    set y [expr {$y + $pitch}]
}
set dummy_contact_top [expr {$y - $pitch + $width + 0.19}]
set poly_top [expr {$dummy_contact_top + 0.17 + 0.18}]
set edge_tap_top [expr {$poly_top + 0.055}]
set height [expr {$edge_tap_top + 0.41 + 0.05}]
set stack_centre [expr {($strip_low + $strip_top) / 2}]

# Place the drain trunks in metal2 beside the strip ends
set trunks {IREF pcas nbase nt4 nt3 nt2 nt1 nt0}
set index 0
foreach net $trunks {
    set trunk_x($net) [expr {$xe + 1.2 + $index}]
    set trunk_low($net) $height
    set trunk_high($net) 0
    incr index
}
proc reach {net y} {
    global trunk_low trunk_high
    set trunk_low($net) [expr {min($trunk_low($net), $y)}]
    set trunk_high($net) [expr {max($trunk_high($net), $y)}]
}

# Paint the diffusion strips, active and dummy
foreach y [concat $strip_bottom $dummy_rows] {
    rect ndiff $x0 $y $xe [expr {$y + $width}]
}

# Paint the poly columns, cutting the dummies' gates from the shared one
for {set k 0} {$k < $segments} {incr k} {
    set x $gate_x($k)
    rect poly $x $poly_low [expr {$x + $length}] $dummy_poly_top
    rect poly $x $active_poly_low [expr {$x + $length}] $active_poly_top
    rect poly $x $dummy_poly_low [expr {$x + $length}] $poly_top
}

# Poly contact rows, IREF next to the active strips and VSS outside the dummies
proc contact_row {y0 y1 left right} {
    global segments gate_x length gate_left gate_right
    for {set k 0} {$k < $segments} {incr k} {
        rect pc [expr {$gate_x($k) + 0.3}] $y0 [expr {$gate_x($k) + $length - 0.3}] $y1
    }
    rect li [expr {min($left, $gate_left + 0.22)}] $y0 [expr {$gate_right - 0.22}] $y1
    rect mcon [expr {$gate_left + 0.3}] $y0 [expr {$gate_right - 0.3}] $y1
    rect m1 $left [expr {$y0 - 0.03}] $right [expr {$y1 + 0.03}]
}

set gate_rows [list $gate_contact_low $gate_contact_top]
foreach y $gate_rows {
    contact_row $y [expr {$y + 0.17}] [expr {$gate_left + 0.24}] [expr {$xe + 1.2 + 0.16}]
    narrow_via1 $trunk_x(IREF) [expr {$y + 0.085}]
    reach IREF [expr {$y + 0.085}]
}

# Draw the taps: a VSS column at the source ends, a column past the drain ends, the edge rows
# and the rows inside the stack. The columns' contacts stop short of the rows', because li
# must overlap each contact on two opposite sides.
set left_li 0.32
set right_tap [expr {$xe + 0.4}]
foreach x [list 0.2 $right_tap] {
    rect psd $x $edge_tap_low [expr {$x + 0.41}] [expr {$height - 0.05}]
    rect psc [expr {$x + 0.12}] [expr {$edge_tap_low + 0.46}] [expr {$x + 0.29}] [expr {$height - 0.51}]
    rect li [expr {$x + 0.12}] [expr {$edge_tap_low + 0.38}] [expr {$x + 0.29}] [expr {$height - 0.43}]
}
rect mcon $left_li [expr {$edge_tap_low + 0.48}] 0.49 [expr {$height - 0.53}]
rect li $left_li $edge_tap_low [expr {$x0 + 0.235}] [expr {$height - 0.05}]
rect m1 0.26 $edge_tap_low [expr {$x0 + 0.265}] [expr {$height - 0.05}]
foreach low [list $edge_tap_low [expr {$height - 0.46}]] {
    rect psd 0.2 $low [expr {$right_tap + 0.41}] [expr {$low + 0.41}]
    rect psc $left_li [expr {$low + 0.12}] [expr {$right_tap + 0.29}] [expr {$low + 0.29}]
    rect mcon $left_li [expr {$low + 0.12}] [expr {$right_tap + 0.29}] [expr {$low + 0.29}]
}
foreach y $tap_row_y {
    for {set k 0} {$k < $segments - 1} {incr k} {
        set x [expr {$gate_x($k) + $length + 0.055}]
        rect psd $x [expr {$y - 0.21}] [expr {$x + 0.17}] [expr {$y + 0.21}]
        rect psc $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    rect li $left_li [expr {$y - 0.085}] [expr {$right_tap + 0.29}] [expr {$y + 0.085}]
}

# Tie the dummy gates to VSS with the edge taps; the lower row runs on to the switch block
set switch_x [expr {$xe + 1.2 + [llength $trunks] + 1.3}]
set vss_x [expr {$switch_x + 0.3}]
contact_row $dummy_contact_low [expr {$dummy_contact_low + 0.17}] 0.26 [expr {$vss_x + 0.13}]
contact_row $dummy_contact_top [expr {$dummy_contact_top + 0.17}] 0.26 [expr {$right_tap + 0.35}]
rect li 0.24 [expr {$edge_tap_low + 0.04}] [expr {$right_tap + 0.37}] [expr {$dummy_contact_low + 0.17}]
rect li 0.24 $dummy_contact_top [expr {$right_tap + 0.37}] [expr {$height - 0.09}]
rect m1 0.26 [expr {$edge_tap_low + 0.09}] [expr {$vss_x + 0.13}] [expr {$dummy_contact_low + 0.2}]
rect m1 0.26 [expr {$dummy_contact_top - 0.03}] [expr {$right_tap + 0.35}] [expr {$height - 0.14}]

# Tie every node of the dummy strips to VSS in li
set contact_x [list [expr {$x0 + 0.065}] [expr {$xe - 0.235}]]
for {set k 0} {$k < $segments - 1} {incr k} {
    lappend contact_x [expr {$gate_x($k) + $length + 0.055}]
}
foreach y $dummy_rows {
    set yc [expr {$y + $width / 2}]
    foreach x $contact_x {
        rect ndc $x [expr {$yc - 0.085}] [expr {$x + 0.17}] [expr {$yc + 0.085}]
    }
    rect li $left_li [expr {$yc - 0.085}] [expr {$xe + 0.015}] [expr {$yc + 0.085}]
}

# Contact the active strips: sources into the VSS column, drains out to their trunks
set index 0
foreach name $order {
    set yc [expr {[lindex $strip_bottom $index] + $width / 2}]
    set net $net_of($name)
    lappend strip_y($name) $yc
    rect ndc [expr {$x0 + 0.065}] [expr {$yc - 0.085}] [expr {$x0 + 0.235}] [expr {$yc + 0.085}]
    rect ndc [expr {$xe - 0.235}] [expr {$yc - 0.085}] [expr {$xe - 0.065}] [expr {$yc + 0.085}]
    rect li [expr {$xe - 0.335}] [expr {$yc - 0.085}] [expr {$xe + 0.035}] [expr {$yc + 0.085}]
    rect mcon [expr {$xe - 0.235}] [expr {$yc - 0.085}] [expr {$xe - 0.065}] [expr {$yc + 0.085}]
    rect m1 [expr {$xe - 0.295}] [expr {$yc - 0.13}] [expr {$trunk_x($net) + 0.13}] [expr {$yc + 0.13}]
    narrow_via1 $trunk_x($net) $yc
    reach $net $yc
    incr index
}
puts "mirror_trim: drew [llength $order] unit strips and [llength $dummy_rows] dummies"

# Switch block rows (um): source tracks, switch row, fold and VDD buses, gate tracks, inverters
set switch_y 8.0
set fold_y [expr {$switch_y + 1.05}]
set vdd_y [expr {$switch_y + 2.2}]
set track_y(nbase) 1.5
set track_index 1
foreach net {nt4 nt3 nt2 nt1 nt0} {
    set track_y($net) [expr {1.5 + $track_index * 0.9}]
    incr track_index
}
set track_index 0
foreach net {VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trimb0 trimb1 trimb2 trimb3 trimb4} {
    set track_y($net) [expr {11.3 + $track_index * 0.9}]
    incr track_index
}
set track_y(VDD) $vdd_y
set track_y(fold) $fold_y
set tap_y 6.35
set inverter_n_y 22.5
set inverter_p_y 25.5
set vdd2_y 27.1

# Collect each track's extent as its pins land
proc pin {net x} {
    global track_low track_high
    if {![info exists track_low($net)]} {
        set track_low($net) $x
        set track_high($net) $x
    }
    set track_low($net) [expr {min($track_low($net), $x)}]
    set track_high($net) [expr {max($track_high($net), $x)}]
}

# Gate pad rows of the small devices, by device width
array set pad_low {0.42 0.37 0.84 0.625}
array set pad_high {0.42 0.6 0.84 0.855}

# Place a fingered device at its origin, with a via1 on each column and its gate pads, which
# the generator alternates top and bottom, joined in metal1 left of the first column. Returns
# the join's x and the columns' x.
proc fingers {model w count x y} {
    global pad_low pad_high
    place [generate sky130_fd_pr__$model w $w l 0.15 nf $count guard 0] $x $y
    set step [expr {$count == 1 ? 0.44 : 0.48}]
    set columns {}
    for {set j 0} {$j <= $count} {incr j} {
        set c [expr {$x + ($j - $count / 2.0) * $step}]
        lappend columns $c
        narrow_via1 $c $y
    }
    set top_right $x
    set bottom_right $x
    for {set g 0} {$g < $count} {incr g} {
        set gx [expr {$count == 1 ? $x : $x + ($g - ($count - 1) / 2.0) * 0.48}]
        if {$count == 1 || $g % 2} {
            set top_right [expr {$gx + 0.145}]
        }
        if {$count == 1 || $g % 2 == 0} {
            set bottom_right [expr {$gx + 0.145}]
        }
    }
    set c0 [lindex $columns 0]
    set low $pad_low($w)
    set high $pad_high($w)
    rect m1 [expr {$c0 - 0.6}] [expr {$y - $high}] [expr {$c0 - 0.34}] [expr {$y + $high}]
    rect m1 [expr {$c0 - 0.6}] [expr {$y + $low}] $top_right [expr {$y + $high}]
    rect m1 [expr {$c0 - 0.6}] [expr {$y - $high}] $bottom_right [expr {$y - $low}]
    set join [expr {$c0 - 0.47}]
    narrow_via1 $join $y
    return [list $join $columns]
}

# Switch row: fingers, drain, gate and source of each switch; pairs that share a source abut
set switches {
    SN 54 fold VDD nbase
    SND 54 VDD VSS nbase
    ST4 16 fold TRIM4 nt4
    SD4 16 VDD trimb4 nt4
    ST3 8 fold TRIM3 nt3
    SD3 8 VDD trimb3 nt3
    ST2 4 fold TRIM2 nt2
    SD2 4 VDD trimb2 nt2
    ST1 2 fold TRIM1 nt1
    SD1 2 VDD trimb1 nt1
    ST0 1 fold TRIM0 nt0
    SD0 1 VDD trimb0 nt0
}
set device_gap 1.6
set x [expr {$switch_x + 3.5}]
set previous_source ""
foreach {name count drain gate source} $switches {
    set step [expr {$count == 1 ? 0.44 : 0.48}]
    set centre [expr {$x + $count * $step / 2.0}]
    lassign [fingers nfet_01v8 0.42 $count $centre $switch_y] join columns
    set x [expr {[lindex $columns end] + $device_gap}]

    # Join the sources in a bar below, the drains in a bar above
    set first_drain [lindex $columns 1]
    foreach {s d} $columns {
        vstrap m2 $s [expr {$switch_y - 1.2}] $switch_y
        if {$d ne ""} {
            vstrap m2 $d $switch_y [expr {$switch_y + 1.2}]
        }
    }
    set sources [lmap {s d} $columns {set s}]
    set drains [lrange [lmap {s d} $columns {set d}] 0 [expr {$count == 1 ? 0 : $count / 2 - 1}]]
    rect m2 [expr {[lindex $drains 0] - 0.13}] [expr {$switch_y + 0.9}] [expr {[lindex $drains end] + 0.13}] [expr {$switch_y + 1.2}]
    set source_left [expr {$source eq $previous_source ? $source_right : [lindex $sources 0]}]
    set source_right [lindex $sources end]
    rect m2 [expr {$source_left - 0.13}] [expr {$switch_y - 1.2}] [expr {$source_right + 0.13}] [expr {$switch_y - 0.9}]

    # Take the source down to its track, once for each pair
    if {$source ne $previous_source} {
        set s [lindex $sources 0]
        vstrap m2 $s $track_y($source) [expr {$switch_y - 0.9}]
        narrow_via2 $s $track_y($source)
        pin $source $s
    }
    set previous_source $source

    # Drop fold drains onto the bus over the bars, and raise VDD drains past it
    if {$drain eq "fold"} {
        narrow_via2 $first_drain $fold_y
    } else {
        vstrap m2 $first_drain [expr {$switch_y + 1.2}] $vdd_y
        narrow_via2 $first_drain $vdd_y
    }
    pin $drain $first_drain

    vstrap m2 $join $switch_y $track_y($gate)
    narrow_via2 $join $track_y($gate)
    pin $gate $join
}
set switch_right $x

# Tap the substrate under the switch row
tap_row p [expr {$switch_x + 3.0}] [expr {$switch_right - 1.0}] $tap_y
rect m1 $vss_x [expr {$tap_y - 0.15}] [expr {$switch_right - 1.09}] [expr {$tap_y + 0.15}]
narrow_via1 $vss_x $tap_y

# Inverters, NI over a substrate tap and PI in an n-well with its tap, joined in metal2
set inverter_x [expr {$switch_right + 3.0}]
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$inverter_x + 4.0 * $bit}]
    lassign [fingers nfet_01v8 0.42 1 $x $inverter_n_y] join columns
    fingers pfet_01v8 0.84 1 $x $inverter_p_y
    lassign $columns s d
    vstrap m2 $join $track_y(TRIM$bit) $inverter_p_y
    narrow_via2 $join $track_y(TRIM$bit)
    pin TRIM$bit $join
    vstrap m2 $d $track_y(trimb$bit) $inverter_p_y
    narrow_via2 $d $track_y(trimb$bit)
    pin trimb$bit $d
    vstrap m2 $s $track_y(VSS) $inverter_n_y
    narrow_via2 $s $track_y(VSS)
    pin VSS $s
    narrow_via1 $s [expr {$inverter_n_y - 1.2}]
    vstrap m2 $s $inverter_p_y $vdd2_y
    narrow_via1 $s $vdd2_y
    narrow_via2 $s $vdd2_y
    set last_inverter $x
}
set inverter_left [expr {$inverter_x - 1.2}]
set inverter_right [expr {$last_inverter + 0.8}]
tap_row p $inverter_left $inverter_right [expr {$inverter_n_y - 1.2}]
rect nwell [expr {$inverter_left - 0.3}] 23.6 [expr {$inverter_right + 0.3}] 27.9
tap_row n $inverter_left $inverter_right $vdd2_y

# Fold mirror row in common centroid, each device above its cascode. The two P1, two P2 and
# three P5 share one drain node each in the schematic, so the nodes are joined in metal3.
set fold_order {P5 P1 P2 P5 P2 P1 P5}
array set cascode_of {P1 P3 P2 P4 P5 P6}
array set node_of {P1 p1 P2 p2 P5 p5}
array set output_of {P3 fold P4 IT P6 IB}
array set node_y {p5 35.0 p1 36.2 p2 37.4}
array set output_y {IB 30.5 IT 31.4 fold 32.3}
set cascode_y 36.0
set mirror_y 71.48
set pcas_y 33.86
set fold_left [expr {$switch_x + 3.5}]
set fold_trunk_x [expr {$switch_x + 1.3}]
set pcas_x [expr {$switch_x + 2.3}]
set fold_pitch 18.0
set mirror [generate sky130_fd_pr__pfet_01v8 w 64 l 16 nf 1 botc 0 guard 0]
set cascode [generate sky130_fd_pr__pfet_01v8 w 4 l 0.5 nf 1 topc 0 guard 0]
set index 0
foreach name $fold_order {
    set xm [expr {$fold_left + 9.47 + $fold_pitch * $index}]
    set xc [expr {$xm + 8.145 + 0.395}]
    place $mirror $xm $mirror_y
    place $cascode $xc $cascode_y
    lappend fold_x($name) $xm
    lappend fold_x($cascode_of($name)) $xc

    # Strap the source to the VDD bus and drop the drain onto the cascode source
    set source [expr {$xm - 8.145}]
    rect m1 [expr {$source - 0.13}] [expr {$mirror_y - 31.9}] [expr {$source + 0.13}] [expr {$mirror_y + 31.6}]
    rect via1 [expr {$source - 0.13}] [expr {$mirror_y - 31.8}] [expr {$source + 0.13}] [expr {$mirror_y + 31.5}]
    rect m2 [expr {$source - 0.13}] [expr {$mirror_y - 31.9}] [expr {$source + 0.13}] 105.7
    set drain [expr {$xm + 8.145}]
    rect m1 [expr {$drain - 0.115}] [expr {$cascode_y + 2.0}] [expr {$drain + 0.115}] [expr {$mirror_y - 32.0}]

    # Tie the cascode source to its node track and its drain to its output bus
    set node $node_of($name)
    narrow_via1 $drain $node_y($node)
    narrow_via2 $drain $node_y($node)
    lappend node_x($node) $drain
    set output $output_of($cascode_of($name))
    set out [expr {$xc + 0.395}]
    narrow_via1 $out [expr {$cascode_y - 1.4}]
    vstrap m2 $out $output_y($output) [expr {$cascode_y - 1.4}]
    narrow_via2 $out $output_y($output)
    set output_right $out
    incr index
}
set mirror_right [expr {$fold_left + 9.47 + 8.47 + $fold_pitch * ([llength $fold_order] - 1)}]

# Tap the n-well between the mirror devices, because LU.3 wants a tap within 15 um of every
# p-diffusion and the devices are 64 um tall
for {set index 0} {$index <= [llength $fold_order]} {incr index} {
    set x [expr {$fold_left + 0.47 + $fold_pitch * $index}]
    rect nsd [expr {$x - 0.205}] [expr {$mirror_y - 32.5}] [expr {$x + 0.205}] 105.5
    rect nsc [expr {$x - 0.085}] [expr {$mirror_y - 32.38}] [expr {$x + 0.085}] 104.9
    rect li [expr {$x - 0.085}] [expr {$mirror_y - 32.46}] [expr {$x + 0.085}] 105.385
}
foreach node {p5 p1 p2} {
    hstrap m3 $node_y($node) [expr {[lindex $node_x($node) 0] - 0.2}] [expr {[lindex $node_x($node) end] + 0.2}]
}

# PK diode beside the last cascode, its left column on the gate pad and its right on VDD
set pk_x [expr {$output_right + 0.115 + 1.0 + 2.8}]
set pk_y [expr {$cascode_y - 2.255 + 0.935}]
place [generate sky130_fd_pr__pfet_01v8 w 1 l 5 nf 1 guard 0] $pk_x $pk_y
rect m1 [expr {$pk_x - 2.76}] [expr {$pk_y - 0.935}] [expr {$pk_x - 2.48}] [expr {$pk_y - 0.5}]
set vdd_trunk_x [expr {$pk_x + 2.97 + 1.0}]
narrow_via1 [expr {$pk_x + 2.645}] $pk_y
hstrap m2 $pk_y [expr {$pk_x + 2.645}] [expr {$vdd_trunk_x + 0.25}] 0.15

# Run pcas from its trunk to the cascode gate bar, which goes on to PK
hstrap m1 $pcas_y [expr {$pcas_x - 0.16}] [expr {$pk_x - 2.48}] 0.115
hstrap m3 $pcas_y [expr {$trunk_x(pcas) - 0.2}] [expr {$pcas_x + 0.2}]
narrow_via1 $pcas_x $pcas_y
narrow_via2 $pcas_x $pcas_y
narrow_via2 $trunk_x(pcas) $pcas_y
reach pcas $pcas_y

# Join the mirror gates (fold) along the top, with the VDD bus and n-well tap above
set gate_bar_low [expr {$mirror_y + 32.025}]
rect m1 [expr {$fold_trunk_x - 0.16}] $gate_bar_low [expr {$mirror_right - 0.49}] [expr {$gate_bar_low + 0.23}]
narrow_via1 $fold_trunk_x [expr {$gate_bar_low + 0.115}]
rect m2 [expr {$fold_left + 0.07}] 104.2 [expr {$vdd_trunk_x + 0.25}] 105.7
rect nsd [expr {$fold_left + 0.2}] 105.1 [expr {$pk_x + 2.8}] 105.5
rect nsc [expr {$fold_left + 0.32}] 105.215 [expr {$pk_x + 2.68}] 105.385
rect li [expr {$fold_left + 0.24}] 105.215 [expr {$pk_x + 2.76}] 105.385
rect mcon [expr {$fold_left + 0.32}] 105.215 [expr {$pk_x + 2.68}] 105.385
rect m1 [expr {$fold_left + 0.29}] 105.12 [expr {$pk_x + 2.71}] 105.48
rect via1 [expr {$fold_left + 0.35}] 105.17 [expr {$pk_x + 2.65}] 105.43
rect nwell [expr {$fold_left - 0.2}] 33.6 [expr {$pk_x + 3.2}] 105.9

# Fold, VDD and VSS trunks into the switch block
vstrap m2 $fold_trunk_x $fold_y [expr {$gate_bar_low + 0.275}] 0.25
narrow_via2 $fold_trunk_x $fold_y
narrow_via2 $fold_trunk_x $output_y(fold)
vstrap m2 $vdd_trunk_x $vdd_y 105.7 0.25
narrow_via2 $vdd_trunk_x $vdd_y
narrow_via2 $vdd_trunk_x $vdd2_y
vstrap m2 $vss_x 0.05 $track_y(VSS) 0.25
narrow_via1 $vss_x [expr {($edge_tap_low + $dummy_contact_low + 0.29) / 2}]
narrow_via2 $vss_x $track_y(VSS)

# Fold output buses, with room for the labels at the left
hstrap m3 $output_y(fold) [expr {$fold_trunk_x - 0.2}] [expr {$output_right + 0.2}]
foreach net {IT IB} {
    hstrap m3 $output_y($net) [expr {$switch_x + 2.0}] [expr {$output_right + 0.2}]
}

# Switch block tracks: sources back to their trunks, gates and supplies along the block
foreach net {nbase nt4 nt3 nt2 nt1 nt0} {
    hstrap m3 $track_y($net) [expr {$trunk_x($net) - 0.2}] [expr {$track_high($net) + 0.2}]
    narrow_via2 $trunk_x($net) $track_y($net)
    reach $net $track_y($net)
}
hstrap m3 $fold_y [expr {$fold_trunk_x - 0.2}] [expr {$track_high(fold) + 0.2}] 0.3
hstrap m3 $vdd_y [expr {$track_low(VDD) - 0.2}] [expr {$vdd_trunk_x + 0.2}] 0.3
hstrap m3 $vdd2_y [expr {$inverter_x - 0.5}] [expr {$vdd_trunk_x + 0.2}] 0.3
hstrap m3 $track_y(VSS) [expr {$vss_x - 0.25}] [expr {$track_high(VSS) + 0.2}]
foreach net {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trimb0 trimb1 trimb2 trimb3 trimb4} {
    set left [expr {[string match TRIM* $net] ? $switch_x + 2.0 : $track_low($net) - 0.2}]
    hstrap m3 $track_y($net) $left [expr {$track_high($net) + 0.2}]
}

# Draw the drain trunks over the reach of their strips and tracks
foreach net $trunks {
    vstrap m2 $trunk_x($net) [expr {$trunk_low($net) - 0.2}] [expr {$trunk_high($net) + 0.2}] 0.25
}

# Label the ports on metal in the top cell, in the schematic's order
set labels [list IREF metal2 $trunk_x(IREF) [expr {$trunk_high(IREF) - 0.5}]]
foreach bit {0 1 2 3 4} {
    lappend labels TRIM$bit metal3 [expr {$switch_x + 2.5}] $track_y(TRIM$bit)
}
lappend labels IT metal3 [expr {$switch_x + 2.5}] $output_y(IT) IB metal3 [expr {$switch_x + 2.5}] $output_y(IB)
lappend labels VDD metal2 $vdd_trunk_x 100.5 VSS metal2 $vss_x 1.5
set number 1
foreach {net layer x y} $labels {
    set half [expr {$layer eq "metal2" ? 0.25 : 0.2}]
    box [um [expr {$x - $half}]]um [um [expr {$y - $half}]]um [um [expr {$x + $half}]]um [um [expr {$y + $half}]]um
    label $net c $layer
    port make $number
    incr number
}

# Report the size and each group's centroid, trim units in y from the middle strip and fold
# devices in x from the middle of the mirror row
set right [expr {$vdd_trunk_x + 0.25}]
puts [format "mirror_trim: %.2f x %.2f um (%.4f mm2), %d unit strips and %d dummies of %d segments, strip pitch %.2f um" \
    $right $height [expr {$right * $height * 1e-6}] $strips [expr {2 * $dummies}] $segments $pitch]
foreach {name net units} $groups {
    set sum 0
    foreach y $strip_y($name) {
        set sum [expr {$sum + $y}]
    }
    set offset [expr {round(($sum / [llength $strip_y($name)] - $stack_centre) * 1000) / 1000.0 + 0.0}]
    puts [format "mirror_trim: centroid %-3s %2d strips: dy %7.3f um (%5.2f pitch)" \
        $name [llength $strip_y($name)] $offset [expr {$offset / $pitch}]]
}
set fold_centre [expr {$fold_left + 9.47 + $fold_pitch * ([llength $fold_order] - 1) / 2.0}]
foreach name {P1 P2 P5 P3 P4 P6} {
    set sum 0
    foreach x $fold_x($name) {
        set sum [expr {$sum + $x}]
    }
    set offset [expr {round(($sum / [llength $fold_x($name)] - $fold_centre - ([string match {P[125]} $name] ? 0 : 8.54)) * 1000) / 1000.0 + 0.0}]
    puts [format "mirror_trim: centroid %-3s %2d devices: dx %7.3f um" $name [llength $fold_x($name)] $offset]
}

# Write every cell, the kit's device cells included, and the GDS
select top cell
writeall force
gds write mirror_trim.gds
puts "mirror_trim: wrote [llength [glob *.mag]] cells and mirror_trim.gds in $work"
quit -noprompt
