# Meanta hard macro

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set folder [workspace meanta]
set layout [file dirname $folder]

# Leaf folders, searched in this order
foreach leaf {mirror_trim gate_filter bias_cascode switch_driver} {
    addpath ../$leaf
}
addpath ..

# Stack vias from metal1 up to metal4 at one point
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# Horizontal and vertical wires by centre line and width
proc hwire {layer y x0 x1 {width 0.4}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# Read a leaf's labels from its .mag file: layer and rectangle (um) for each name
proc leaf_labels {file} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set scale 0.01
    set labels [dict create]
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        }
        if {[string match "flabel *" $line]} {
            error "meanta: $file holds an flabel, which leaf_labels does not read"
        }
        if {![string match "rlabel *" $line]} {
            continue
        }
        set fields [lrange $line 1 end]
        if {[lindex $fields 1] eq "s"} {
            set fields [lreplace $fields 1 1]
        }
        lassign $fields layer x0 y0 x1 y1 position name
        dict set labels $name [list $layer [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
            [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
    }
    return $labels
}

# Bounding box of a leaf in its own coordinates (um)
proc leaf_bounds {cell} {
    load $cell
    select top cell
    set bounds [lmap value [select bbox] {magic::i2u $value}]
    load meanta
    return $bounds
}

# Map a leaf point into the top cell for a placement at (x, y), upright or turned
# a quarter anticlockwise (Magic's 270)
proc map_point {placement px py} {
    lassign $placement orientation x y
    switch $orientation {
        0 {return [list [expr {$x + $px}] [expr {$y + $py}]]}
        270 {return [list [expr {$x - $py}] [expr {$y + $px}]]}
    }
    error "meanta: orientation $orientation is not mapped"
}

# Place a leaf instance with its own origin at (x, y)
proc leaf {cell instance orientation x y} {
    global placements
    set x [um $x]
    set y [um $y]
    box ${x}um ${y}um ${x}um ${y}um
    if {$orientation eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    identify $instance
    set placements($instance) [list $orientation $x $y]
}

# Centre of a placed leaf's port label in the top cell, and its layer
proc pin {instance name} {
    global placements labels
    if {![dict exists $labels($instance) $name]} {
        error "meanta: $instance has no label $name"
    }
    lassign [dict get $labels($instance) $name] layer x0 y0 x1 y1
    lassign [map_point $placements($instance) [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]] x y
    return [list $x $y $layer]
}

proc pin_x {instance name} {
    return [lindex [pin $instance $name] 0]
}

proc pin_y {instance name} {
    return [lindex [pin $instance $name] 1]
}

# Antenna diode: the kit's n+ to p-substrate diode, centred on (x, y), with its metal1 over the cathode
proc antenna_diode {name x y} {
    global diode
    if {![info exists diode]} {
        set diode [generate sky130_fd_pr__diode_pw2nd_05v5 w 1.5 l 1.5]
    }
    place $diode $x $y $name
}

# Rectangles (um) that a .mag file paints on the named layers, in the cell's own coordinates
proc mag_rects {file layers} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set scale 0.01
    set rects {}
    set layer ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {$layer in $layers && [string match "rect *" $line]} {
            lappend rects [lmap value [lrange $line 1 4] {expr {$value * $scale}}]
        }
    }
    return $rects
}

# Switch-line slots of the named trunks, read from the via2 that joins each slot to its trunk:
# net and height (array coordinates) of each slot
proc trunk_slots {file trunks} {
    set slots {}
    foreach rect [mag_rects $file via2] {
        lassign $rect x0 y0 x1 y1
        foreach {net x} $trunks {
            if {abs(($x0 + $x1) / 2 - $x) < 0.01} {
                lappend slots [list $net [expr {($y0 + $y1) / 2}]]
            }
        }
    }
    return [lsort -real -index 1 $slots]
}

# Label a top-level net on metal; ports take their number from the macro's subcircuit
set port_order {VDD VSS IREF CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
    TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FAST OUT}
proc net_label {name layer x0 y0 x1 y1} {
    global port_order
    box [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    label $name c $layer
    set index [lsearch -exact $port_order $name]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

# Leaf files and their labels
set files(dac_array) [file join $layout dac_array.mag]
foreach leaf {mirror_trim gate_filter bias_cascode switch_driver} {
    set files($leaf) [file join $layout $leaf $leaf.mag]
}
foreach cell [array names files] {
    set cell_labels($cell) [leaf_labels $files($cell)]
}

load meanta
catch {cellname delete (UNNAMED)}
foreach cell {dac_array mirror_trim gate_filter bias_cascode switch_driver} {
    set bounds($cell) [leaf_bounds $cell]
}

# Floorplan (um): the trim mirror along the bottom, the filter turned on its side above it, the
# array above the filter, and the drivers left of the array. Digital pins are on the left edge
# and analog pins on the right edge.
set channel 7.25
set gap 2.525
set driver_x 6.2
set driver_pitch 7.5

# Trim mirror on the bottom edge. Its implants reach 0.125 um below its paint, so it sits 0.13 um up
# to keep them inside the macro's outline.
lassign $bounds(mirror_trim) mx0 my0 mx1 my1
set mirror_y [expr {0.13 - $my0}]
set mirror_top [expr {$mirror_y + $my1}]

# Filter, turned so that its pin strip faces right and GLINE's bar lies under the array's GLINE trunk
lassign $bounds(gate_filter) fx0 fy0 fx1 fy1
set filter_bottom [expr {$mirror_top + $channel}]
set filter_top [expr {$filter_bottom + $fx1 - $fx0}]
lassign $bounds(dac_array) ax0 ay0 ax1 ay1
set array_y [expr {$filter_top + $gap - $ay0}]
lassign [dict get $cell_labels(dac_array) GLINE] layer gx0 gy0 gx1 gy1
lassign [dict get $cell_labels(gate_filter) GLINE] layer lx0 ly0 lx1 ly1
set array_x [expr {$driver_x + 13.3 - $ax0}]
set gline_x [expr {$array_x + ($gx0 + $gx1) / 2}]
set filter_x [expr {$gline_x + ($ly0 + $ly1) / 2}]

foreach {instance cell} {xtrim mirror_trim xfilt gate_filter xarr dac_array xbias bias_cascode} {
    set labels($instance) $cell_labels($cell)
}
leaf mirror_trim xtrim 0 0 $mirror_y
leaf gate_filter xfilt 270 $filter_x [expr {$filter_bottom - $fx0}]
leaf dac_array xarr 0 $array_x $array_y
set trunk_top [expr {$array_y + [lindex [dict get $cell_labels(dac_array) OUT] 4]}]

# Free bands of metal2 across the array's switch-line trunks (array coordinates), read from the
# array's own tracks and vias
proc trunk_bands {file left right} {
    set spans {}
    foreach rect [mag_rects $file {metal2 via1 via2}] {
        lassign $rect x0 y0 x1 y1
        if {$x1 > $left && $x0 < $right} {
            lappend spans [list $y0 $y1]
        }
    }
    set bands {}
    set top 0.0
    foreach span [lsort -real -index 0 $spans] {
        lassign $span y0 y1
        if {$y0 > $top} {
            lappend bands [list $top $y0]
        }
        set top [expr {max($top, $y1)}]
    }
    return $bands
}

# Switch drivers, CODE7 at the top. Each driver sits level with a free band of metal2 across the
# trunks, 2.8 um tall, so that its D and DB run straight to their trunks on metal2. The driver's
# drains then protect the trunks' gates from the first metal that joins them (antenna).
lassign [dict get $cell_labels(dac_array) DB0] layer trunk_left
lassign [dict get $cell_labels(dac_array) D7] layer x0 y0 trunk_right
set driver_slots {}
set last 1e9
foreach band [lsort -real -decreasing -index 0 [trunk_bands $files(dac_array) [expr {$trunk_left - 2.5}] [expr {$trunk_right + 0.5}]]] {
    lassign $band y0 y1
    if {$y1 - $y0 >= 2.75 && $y0 <= $last - $driver_pitch && [llength $driver_slots] < 8} {
        lappend driver_slots [expr {$y0 - 0.65}]
        set last $y0
    }
}
if {[llength $driver_slots] != 8} {
    error "meanta: only [llength $driver_slots] free metal2 bands for the drivers across the array's trunks"
}
for {set bit 0} {$bit < 8} {incr bit} {
    set labels(xdrv$bit) $cell_labels(switch_driver)
    leaf switch_driver xdrv$bit 0 $driver_x [expr {$array_y + [lindex $driver_slots [expr {7 - $bit}]]}]
}

# Right-hand column: GREF and VCAS risers, the bias, then the VSS and VDD straps
set filter_right [expr {$filter_x - $fy0}]
set gref_riser [expr {$filter_right + 1.9}]
set vcas_riser [expr {$gref_riser + 1.5}]
set width [expr {$mx1 + 1.0}]
set vss_strap [list [expr {$width - 21.0}] [expr {$width - 15.0}]]
set vdd_strap [list [expr {$width - 11.0}] [expr {$width - 7.0}]]
set vss_x [expr {([lindex $vss_strap 0] + [lindex $vss_strap 1]) / 2}]
set vdd_x [expr {([lindex $vdd_strap 0] + [lindex $vdd_strap 1]) / 2}]
lassign $bounds(bias_cascode) bx0 by0 bx1 by1
set bias_x [expr {$vcas_riser + 6.0 - $bx0}]
set bias_y [expr {$array_y - 8.0 - $by1}]
leaf bias_cascode xbias 0 $bias_x $bias_y

# Channel tracks between the mirror and the filter, from the top: FAST, the filter's VDD, GREF, VCAS.
# The VDD track runs the length of GREF's to shield it from FAST.
set fast_y [expr {$filter_bottom - 1.0}]
set vdd_y [expr {$filter_bottom - 2.5}]
set gref_y [expr {$filter_bottom - 4.0}]
set vcas_y [expr {$filter_bottom - 5.5}]

# Top strip: VDD rail, VSS rail, and OUT on metal5 over both
set vdd_rail [list [expr {$trunk_top + 0.4}] [expr {$trunk_top + 3.4}]]
set vss_rail [list [expr {$trunk_top + 4.4}] [expr {$trunk_top + 7.4}]]
set out_y [expr {$trunk_top + 9.6}]
set height [expr {$out_y + 0.8}]

# Bottom VSS rail over the mirror's edge tap, and the VSS strap up the right-hand column. The strap
# changes to metal5 where it passes the VDD rail.
set bottom_rail {0 1.2}
rect m4 0 [lindex $bottom_rail 0] $width [lindex $bottom_rail 1]
rect m4 [lindex $vss_strap 0] 0 [lindex $vss_strap 1] [expr {[lindex $vdd_rail 0] - 1.2}]
via4 $vss_x [expr {[lindex $vdd_rail 0] - 1.8}]
vwire m5 $vss_x [expr {[lindex $vdd_rail 0] - 1.8}] [expr {[lindex $vss_rail 0] + 1.2}] 1.6
via4 $vss_x [expr {[lindex $vss_rail 0] + 1.2}]
rect m4 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

# VDD strap from the mirror's VDD up to the VDD rail
lassign [pin xtrim VDD] x y
rect m4 [lindex $vdd_strap 0] [expr {$y - 1.5}] [lindex $vdd_strap 1] [lindex $vdd_rail 1]
via2 $x $y
via3 $x $y
hwire m4 $y [lindex $vdd_strap 1] [expr {$x + 0.2}]
rect m4 2.0 [lindex $vdd_rail 0] [lindex $vdd_strap 1] [lindex $vdd_rail 1]

# Mirror VSS down to the bottom rail
lassign [pin xtrim VSS] x y
set y [expr {$mirror_y + 0.6}]
via2 $x $y
via3 $x $y

# IREF from the top of its trunk in the mirror, on metal3 over the fold, to the right edge
lassign [pin xtrim IREF] iref_x iref_y
via2 $iref_x $iref_y
hwire m3 $iref_y $iref_x [expr {$width - 1.0}] 0.5
via3 [expr {$width - 1.0}] $iref_y
rect m4 [expr {$width - 1.4}] [expr {$iref_y - 0.3}] $width [expr {$iref_y + 0.3}]
net_label IREF metal4 [expr {$width - 1.4}] [expr {$iref_y - 0.3}] $width [expr {$iref_y + 0.3}]

# TRIM from the left edge along the mirror's own track heights, over a VSS plate on metal2 that
# keeps them off the trim units' gates, which are on IREF. The plate reaches 8 um past the outer
# lines, the reach of Magic's coupling halo, because with 0.6 um the outer lines' fringe to the
# gates was near 18 fF each. Each line steps up to metal4 just before the mirror's
# track, so that the long metal3 run never reaches the steering gates on its own layer (antenna).
set plate_bottom [expr {[pin_y xtrim TRIM0] - 8.6}]
set plate_top [expr {[pin_y xtrim TRIM4] + 8.6}]
set mirror_trunk [expr {[pin_x xtrim IREF] - 0.25}]
rect m2 1.5 $plate_bottom [expr {$mirror_trunk - 0.45}] $plate_top
rect m2 2.0 0.3 3.0 $plate_bottom
via2 2.5 0.6
via3 2.5 0.6
set track_start [expr {[pin_x xtrim TRIM0] - 0.5}]
foreach bit {0 1 2 3 4} {
    set y [pin_y xtrim TRIM$bit]
    rect m4 0 [expr {$y - 0.25}] 1.4 [expr {$y + 0.25}]
    via3 1.0 $y
    hwire m3 $y 0.8 [expr {$mirror_trunk - 2.0}]
    via3 [expr {$mirror_trunk - 2.0}] $y
    hwire m4 $y [expr {$mirror_trunk - 2.0}] [expr {$track_start - 1.0}]
    via3 [expr {$track_start - 1.0}] $y
    hwire m3 $y [expr {$track_start - 1.2}] [expr {$track_start + 0.2}]
    net_label TRIM$bit metal4 0 [expr {$y - 0.25}] 1.4 [expr {$y + 0.25}]
}

# Antenna diodes on the TRIM tracks, in the empty space above them. Only the mirror's own metal3
# track reaches the steering inverters' gates, so each diode joins its track through a via2 and
# not through the metal4 that brings the line in.
set diode_y [expr {[pin_y xtrim TRIM4] + 4.0}]
foreach bit {0 1 2 3 4} {
    set x [expr {$track_start + 33.0 + 3.2 * $bit}]
    set y [pin_y xtrim TRIM$bit]
    via2 $x $y
    vwire m2 $x $y $diode_y 0.3
    via1 $x $diode_y
    antenna_diode dant_trim$bit $x $diode_y
}

# GREF and VCAS leave the mirror's fold outputs on metal4 for the channel
lassign [pin xtrim IT] it_x it_y
lassign [pin xtrim IB] ib_x ib_y
set ib_x [expr {$ib_x + 1.5}]
via3 $it_x $it_y
vwire m4 $it_x $it_y $gref_y
via3 $it_x $gref_y
via3 $ib_x $ib_y
vwire m4 $ib_x $ib_y $vcas_y
via3 $ib_x $vcas_y

# Filter pins drop into the channel on metal2
lassign [pin xfilt GREF] x y
vwire m2 $x [expr {$y + 0.2}] $gref_y 0.3
via2 $x $gref_y
hwire m3 $gref_y $it_x [expr {$gref_riser + 0.2}] 0.6
net_label GREF metal3 [expr {$it_x + 2.0}] [expr {$gref_y - 0.3}] [expr {$it_x + 3.0}] [expr {$gref_y + 0.3}]
lassign [pin xfilt VDD] x y
via1 $x $y
vwire m2 $x $y $vdd_y 0.26
via2 $x $vdd_y
hwire m3 $vdd_y [expr {$it_x - 1.0}] [lindex $vdd_strap 1] 0.6
via3 $vdd_x $vdd_y
hwire m3 $vcas_y $ib_x [expr {$vcas_riser + 0.2}] 0.6
net_label VCAS metal3 [expr {$ib_x + 2.0}] [expr {$vcas_y - 0.3}] [expr {$ib_x + 3.0}] [expr {$vcas_y + 0.3}]

# FAST runs left along the channel to the left edge. It starts on a metal4 bridge over the
# GREF and VDD drops, which also keeps the long metal3 run off the filter's inverter gate.
lassign [pin xfilt FAST] fast_x y
vwire m2 $fast_x [expr {$y + 0.2}] $fast_y 0.3
via2 $fast_x $fast_y
set bridge_right [expr {$fast_x - 1.4}]
set bridge_left [expr {$fast_x - 11.0}]
hwire m3 $fast_y $fast_x $bridge_right
via3 $bridge_right $fast_y
hwire m4 $fast_y $bridge_right $bridge_left
via3 $bridge_left $fast_y
hwire m3 $fast_y $bridge_left 0.8
via3 1.0 $fast_y
rect m4 0 [expr {$fast_y - 0.25}] 1.4 [expr {$fast_y + 0.25}]
net_label FAST metal4 0 [expr {$fast_y - 0.25}] 1.4 [expr {$fast_y + 0.25}]

# GREF and VCAS rise beside the filter and cross the array's VSS trunk on metal4 to their own trunks
set gref_join [expr {$array_y + 20.0}]
set vcas_join [expr {$array_y + 26.0}]
via3 $gref_riser $gref_y
vwire m4 $gref_riser $gref_y [expr {$gref_join + 0.2}]
set x [expr {$array_x + [lindex [dict get $cell_labels(dac_array) GREF] 1] + 0.3}]
hwire m4 $gref_join $x [expr {$gref_riser + 0.2}]
via3 $x $gref_join
via3 $vcas_riser $vcas_y
vwire m4 $vcas_riser $vcas_y [expr {$vcas_join + 0.2}]
set x [expr {$array_x + [lindex [dict get $cell_labels(dac_array) VCAS] 1] + 0.3}]
hwire m4 $vcas_join $x [expr {$vcas_riser + 0.2}]
via3 $x $vcas_join

# Bias: both pins sit on its bottom edge on metal3, VCAS left of VSS. VCAS drops and runs left
# to its riser, VSS drops further and runs right to the strap.
lassign [pin xbias VCAS] x y layer
set bias_bottom [expr {$bias_y + $by0}]
vwire m3 $x $y [expr {$bias_bottom - 1.9}] 0.6
hwire m3 [expr {$bias_bottom - 1.6}] $x $vcas_riser 0.6
via3 $vcas_riser [expr {$bias_bottom - 1.6}]
lassign [pin xbias VSS] x y layer
vwire m3 $x $y [expr {$bias_bottom - 3.8}] 0.8
hwire m3 [expr {$bias_bottom - 3.4}] $x $vss_x 0.8
via3 $vss_x [expr {$bias_bottom - 3.4}]

# Filter VSS on metal3 to the strap
lassign [pin xfilt VSS] x y
hwire m3 $y $x $vss_x 0.8
via3 $vss_x $y

# Array VSS trunk to the strap at five heights, which with the strap keeps the top level's share
# of the array's VSS path near 1 Ohm
lassign [dict get $cell_labels(dac_array) VSS] layer x0 y0 x1 y1
set x [expr {$array_x + $x0}]
foreach level {8.0 38.0 70.0 100.0 132.0} {
    hwire m3 [expr {$array_y + $level}] $x $vss_x 2.0
    via3 $vss_x [expr {$array_y + $level}]
}

# GLINE from the filter's bar up the gap into the array's trunk
lassign [pin xfilt GLINE] x y
vwire m4 $gline_x [expr {$y - 0.3}] [expr {$array_y - 0.5}] 0.6
via3 $gline_x [expr {$array_y - 0.5}]
rect m3 [expr {$gline_x - 0.5}] [expr {$array_y - 0.8}] [expr {$gline_x + 0.5}] [expr {$array_y + 0.4}]
net_label GLINE metal4 [expr {$gline_x - 0.3}] [expr {$filter_top + 0.2}] [expr {$gline_x + 0.3}] [expr {$filter_top + 1.2}]

# VSS plate on metal5 over the filter's MIM and GLINE's route, tied to the strap. It starts just
# below the MIM's bottom plate, clear of the resistor bars, and runs the filter's whole length.
set plate_left [expr {$filter_x - $fy1}]
set plate_right [expr {$gline_x + 2.0}]
rect m5 $plate_left [expr {$filter_bottom + 53.0}] $plate_right [expr {$array_y + 0.8}]
set y [expr {$filter_bottom + 62.0}]
hwire m5 $y $plate_right $vss_x 3.0
via4 $vss_x $y

# DUMP joins the VDD rail, and OUT climbs on metal5 over both rails to the right edge
lassign [dict get $cell_labels(dac_array) DUMP] layer x0 y0 x1 y1
rect m4 [expr {$array_x + $x0}] [expr {$trunk_top - 0.2}] [expr {$array_x + $x1}] [expr {[lindex $vdd_rail 0] + 0.2}]
lassign [dict get $cell_labels(dac_array) OUT] layer x0 y0 x1 y1
set out_x [expr {$array_x + ($x0 + $x1) / 2}]
via4 $out_x [expr {$trunk_top - 1.0}]
vwire m5 $out_x [expr {$trunk_top - 1.8}] [expr {$out_y + 0.8}] 1.6
hwire m5 $out_y $out_x [expr {$width - 0.8}] 1.6
via4 [expr {$width - 0.8}] $out_y
rect m4 [expr {$width - 1.4}] [expr {$out_y - 0.8}] $width [expr {$out_y + 0.8}]
net_label OUT metal4 [expr {$width - 1.4}] [expr {$out_y - 0.8}] $width [expr {$out_y + 0.8}]

# Supply pins on the right edge: VSS at the end of its top rail, below OUT, and VDD halfway up the array
net_label VSS metal4 [expr {$width - 1.4}] [lindex $vss_rail 0] $width [lindex $vss_rail 1]
set y [expr {$array_y + 60.0}]
hwire m4 $y [lindex $vdd_strap 1] $width 2.0
net_label VDD metal4 [expr {$width - 1.4}] [expr {$y - 1.0}] $width [expr {$y + 1.0}]

# Drivers: CODE from the left edge, D and DB on metal2 over to the array's trunks, and the
# supplies on metal2 columns left of the drivers up to the top rails
set vdd_column 2.4
set vss_column 3.4
for {set bit 0} {$bit < 8} {incr bit} {
    lassign [pin xdrv$bit IN] x y
    rect m4 0 [expr {$y - 0.3}] 1.4 [expr {$y + 0.3}]
    stack 1.0 $y
    hwire m1 $y 0.84 [expr {$x + 0.3}] 0.3
    net_label CODE$bit metal4 0 [expr {$y - 0.3}] 1.4 [expr {$y + 0.3}]

    foreach {net offset} {D 0.82 DB -0.93} {
        lassign [pin xdrv$bit $net] x y
        set y [expr {$y + $offset}]
        via1 $x $y
        lassign [dict get $cell_labels(dac_array) $net$bit] layer x0 y0 x1 y1
        set trunk [expr {$array_x + ($x0 + $x1) / 2}]
        hwire m2 $y $x $trunk 0.3
        via2 $trunk $y
    }

    lassign [pin xdrv$bit VDD] x y
    hwire m1 $y [expr {$vdd_column - 0.2}] [expr {$driver_x + 1.0}]
    via1 $vdd_column $y
    lassign [pin xdrv$bit VSS] x y
    hwire m1 $y [expr {$vss_column - 0.2}] [expr {$driver_x + 1.0}]
    via1 $vss_column $y
}
set bottom [expr {[pin_y xdrv0 VSS] - 0.3}]
set y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2}]
vwire m2 $vdd_column $bottom $y
via2 $vdd_column $y
via3 $vdd_column $y
set y [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2}]
vwire m2 $vss_column $bottom $y
via2 $vss_column $y
via3 $vss_column $y

# Antenna diodes on the switch-line slots of bits 0 to 4 in the array's two middle rows. Each slot
# reaches a few switch gates on metal2 and meets its trunk only at metal3, so each gets a diode of
# its own through a via1 and metal1. The diodes stack in the trunks' strip, below the lower row and
# above the upper one, away from the gate tracks. The run that ends nearer the band lies further
# from the diodes, so that no two metal1 runs cross.
set trunks {}
for {set bit 0} {$bit < 5} {incr bit} {
    foreach net [list D$bit DB$bit] {
        lassign [dict get $cell_labels(dac_array) $net] layer x0 y0 x1 y1
        lappend trunks $net [expr {($x0 + $x1) / 2}]
    }
}
set slots [trunk_slots $files(dac_array) $trunks]

# Split the slots into the two rows
set lower {}
set upper {}
foreach slot $slots {
    if {[lindex $slot 1] < [lindex $slots 0 1] + 5.0} {
        lappend lower $slot
    } else {
        lappend upper $slot
    }
}
if {[llength $lower] != 10 || [llength $upper] != 8} {
    error "meanta: the array's low-bit slots are not two bands of 10 and 8"
}

# Draw each slot's via, run and diode
set column_x [expr {$array_x - 7.5}]
foreach {band step} [list [lsort -real -decreasing -index 1 $lower] -3.2 $upper 3.2] {
    set y [expr {[lindex $band end 1] + ($step < 0 ? -2.0 : 2.0)}]
    set index 0
    foreach slot $band {
        lassign $slot net slot_y
        set slot_y [expr {$array_y + $slot_y}]
        set diode_y [expr {$array_y + $y + $step * $index}]
        set x [expr {$array_x - 5.1 + 0.5 * $index}]
        via1 $x $slot_y
        vwire m1 $x $slot_y $diode_y 0.2
        hwire m1 $diode_y $column_x $x 0.3
        antenna_diode dant_[string tolower $net]_[expr {$step < 0 ? 0 : 1}] $column_x $diode_y
        incr index
    }
}

# VSS stacks from metal1 to metal5 in two opposite corners. Magic's lef write -hide obstructs each
# layer only over the bounding box of its own paint, so each layer must reach all four edges for
# the LEF to obstruct it over the whole macro.
proc corner_stack {x0 y0} {
    foreach layer {m1 m2 m3 m4 m5} {
        rect $layer $x0 $y0 [expr {$x0 + 2.0}] [expr {$y0 + 2.0}]
    }
    set x [expr {$x0 + 1.0}]
    set y [expr {$y0 + 1.0}]
    foreach {layer half} {via1 0.13 via2 0.14 via3 0.16 via4 0.59} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}
corner_stack [expr {$width - 2.0}] 0
corner_stack 0 [expr {$height - 2.0}]
rect m4 0 [lindex $vss_rail 1] 2.0 [expr {$height - 2.0}]

# Report the size
select top cell
lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
set macro_width [expr {$x1 - $x0}]
set macro_height [expr {$y1 - $y0}]
puts [format "meanta: %.2f x %.2f um drawn, %.4f mm2, aspect ratio %.2f" $macro_width $macro_height \
    [expr {$macro_width * $macro_height * 1e-6}] [expr {max($macro_width, $macro_height) / min($macro_width, $macro_height)}]]
puts [format "meanta: GLINE runs %.1f um at the top level, from the filter's bar to the array's trunk, under the VSS plate" \
    [expr {$array_y - [pin_y xfilt GLINE]}]]
puts [format "meanta: OUT runs %.1f um from the array's trunk to its pin, on metal5" \
    [expr {$out_y - $trunk_top + $width - $out_x}]]

load $diode
save $diode
load meanta
save meanta
gds write meanta.gds

# Write the LEF with every layer obstructed outside the pins
select top cell
expand
lef write meanta.lef -hide
puts "meanta: wrote meanta.gds, meanta.lef and meanta.mag in $folder"
quit -noprompt
