# Meanta current array

source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir $root/build/layout
cd $root/build/layout
file delete {*}[glob -nocomplain *.mag *.gds]

# Grid plan: the lower half of the active rows, bottom up. The upper half is the point image
# of the lower (site c, a holds what site 15 - c, 17 - a holds), and bit 0's image is the spare site.
if {![info exists columns]} {
    set columns 16
    set half_rows {7 6 7 ref 7 5 7 6 {4 3 4 2 4 3 4 0 4 1 4 3 4 2 4 3}}
}

# Site pitch, row height and switch-line slots (um)
set pitch 21.2
set row_height 6.80
set slot_pitch 0.35
set slot_base 5.75
set xl 2.29

# Rectangles are given in cell coordinates and land in the current row, mirrored or not. This rect
# replaces the shared one, so the shared vias land in the row too.
set frame {0 0 0}

proc rect {layer x0 y0 x1 y1} {
    lassign $::frame base height flip
    if {$flip} {
        lassign [list [expr {$base + $height - $y1}] [expr {$base + $height - $y0}]] y0 y1
    } else {
        lassign [list [expr {$base + $y0}] [expr {$base + $y1}]] y0 y1
    }
    box [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    paint $layer
}

# Paint a via over the whole overlap of a track and a trunk, less the metal surround
proc joint {via x0 y0 x1 y1} {
    rect $via [expr {$x0 + 0.06}] [expr {$y0 + 0.02}] [expr {$x1 - 0.06}] [expr {$y1 - 0.02}]
}

proc device {name x y length options} {
    box [um $x]um [um $y]um [um $x]um [um $y]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 0.42 l $length nf 1 guard 0 {*}$options
}

# Unit cell: M2A to M2C and M4 stacked with the gate along x, the switch pair at the left end
proc unit_cell {variant} {
    global xl
    load dac_unit_$variant
    set cx [expr {$xl + 9.44}]
    set right [expr {$xl + 18.62}]

    # Place the long devices at the unit cell's schematic sizes; the M2 segments share their gate strips
    foreach {name yc} {M2A 1.25 M2B 2.22 M2C 3.19 M4 4.79} {
        device $name $xl [expr {$yc - 0.65}] 18.3 {polycov 30 viagate 30}
    }
    foreach {name xc} {MO 0.65 MD 1.65} {
        device $name [expr {$xc - 0.365}] 4.86 0.15 {botc 0}
    }

    # Join the series nodes at the device ends
    rect m1 [expr {$xl + 0.03}] 0 [expr {$xl + 0.26}] 1.46
    rect m1 $right 1.04 [expr {$right + 0.23}] 2.43
    rect m1 [expr {$xl + 0.03}] 2.01 [expr {$xl + 0.26}] 3.40
    rect m1 $right 2.98 [expr {$right + 0.23}] 5.00

    # Run the tail under MD to the cascode's drain
    rect m1 0.755 4.99 1.545 5.41
    rect m1 1.05 4.63 1.25 4.99
    rect m1 1.05 4.63 [expr {$xl + 0.26}] 4.83

    if {$variant eq "dummy"} {
        # Tie every terminal to the rail, inner series nodes included, so that LVS drops the cell
        rect m1 0.15 0 [expr {$xl + 0.26}] 5.85
        rect m1 [expr {$cx - 0.07}] 0 [expr {$cx + 0.07}] 5.44
        rect m1 $right 0 [expr {$right + 0.23}] 5.00
        via1 1.0 3.6
        via1 1.0 4.74
        return
    }

    # Shield GLINE from the tail with a VSS plate in metal1 over the switch column
    rect m1 0.15 3.35 2.15 4.45
    rect m1 2.15 3.55 3.2 4.43
    via1 1.0 3.6

    # Start the gate stubs here, so that the switch gate pads meet metal1's minimum area
    rect m1 0.58 5.57 0.72 5.95
    rect m1 1.58 5.57 1.72 5.95

    # Connect the gate strips to the gate and cascode tracks
    foreach dx {-2.0 0 2.0} {
        via1 [expr {$cx + $dx}] 1.735
        via1 [expr {$cx + $dx}] 2.705
        via1 [expr {$cx + $dx}] 4.305
    }

    # Stack the switch drains up to metal3: OUT runs down to its track, DUMP up to its own
    foreach {x y0 y1} {0.43 3.40 5.45 1.87 4.95 6.25} {
        rect m1 [expr {$x - 0.13}] 5.04 [expr {$x + 0.13}] 5.36
        rect m2 [expr {$x - 0.2}] 5.04 [expr {$x + 0.2}] 5.44
        rect m3 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
        rect via1 [expr {$x - 0.13}] 5.07 [expr {$x + 0.13}] 5.33
        rect via2 [expr {$x - 0.14}] 5.06 [expr {$x + 0.14}] 5.34
    }

    # A reference cell's MO is always on: its gate goes to DUMP
    if {$variant eq "reference"} {
        rect m1 0.52 5.57 0.78 6.26
        rect m2 0.465 5.96 0.835 6.24
        rect m3 0.40 5.75 0.90 6.30
        rect via1 0.52 5.97 0.78 6.23
        rect via2 0.51 5.96 0.79 6.24
    }
}

# Row tracks: rail with substrate tap (merged with the next row's where rails meet), VSS shields
# either side of the gate track and above the cascode, OUT and DUMP on metal3, and the
# switch-line slots. Each track reaches its own trunk.
proc tracks {gate out slots} {
    global pitch width trunk slot_base slot_pitch
    set left $trunk(VSS,left)
    set right $trunk(VSS,right)

    rect m1 0 0 $width 0.40
    rect psd 0.1 0 [expr {$width - 0.1}] 0.35
    rect li 0.2 0 [expr {$width - 0.2}] 0.32
    rect psc 0.3 0.115 [expr {$width - 0.3}] 0.285
    rect mcon 0.3 0.115 [expr {$width - 0.3}] 0.285
    for {set x 4.5} {$x < $width} {set x [expr {$x + $pitch / 4}]} {
        via1 $x 0.2
    }

    foreach {y0 y1} {0 0.60 3.40 3.80 4.58 4.90} {
        rect m2 [lindex $left 0] $y0 [lindex $right 1] $y1
        joint via2 [lindex $left 0] $y0 [lindex $left 1] $y1
        joint via2 [lindex $right 0] $y0 [lindex $right 1] $y1
    }
    if {$gate eq ""} {
        return
    }

    # Static tracks start inside the left ring, well away from the switch-line trunks
    foreach {layer net y0 y1 via} [list m2 $gate 1.3 3.1 via2 m2 VCAS 4.0 4.44 via2 \
            m3 $out 3.40 3.80 via3 m3 DUMP 5.75 6.30 via3] {
        lassign $trunk($net,right) x0 x1
        rect $layer 8.0 $y0 $x1 $y1
        if {!($layer eq "m3" && $net eq "GREF")} {
            joint $via $x0 $y0 $x1 $y1
        }
    }

    # Cover the gate track with a VSS plate in metal3. OUT's track beside it moves 80 mV with the
    # full-scale current through the amplifier's input, and would couple 0.3 pF onto GLINE.
    rect m3 4.0 1.2 [expr {[lindex $trunk(GREF,right) 0] - 0.3}] 3.1
    rect m3 4.0 1.2 7.4 3.8
    joint via2 4.0 3.4 7.4 3.8

    # Switch lines run left to the trunks beside the array
    set index 0
    foreach net $slots {
        set y [expr {$slot_base + $index * $slot_pitch}]
        incr index
        if {$net eq ""} {
            continue
        }
        set x [expr {([lindex $trunk($net,left) 0] + [lindex $trunk($net,left) 1]) / 2}]
        rect m2 [expr {$x - 0.25}] [expr {$y - 0.07}] [expr {$width - $pitch}] [expr {$y + 0.07}]
        via2 $x $y
    }
}

# Gate stub from a switch up to its slot
proc stub {x slot} {
    set y [expr {$::slot_base + $slot * $::slot_pitch}]
    rect m1 [expr {$x - 0.07}] 5.57 [expr {$x + 0.07}] $y
    via1 $x $y
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Site groups from the plan
set active_rows [expr {2 * [llength $half_rows]}]
proc group {column row} {
    global columns active_rows half_rows
    set c [expr {$column - 1}]
    set a [expr {$row - 1}]
    if {$c < 0 || $c >= $columns || $a < 0 || $a >= $active_rows} {
        return dummy
    }
    set image 0
    if {$a >= $active_rows / 2} {
        set c [expr {$columns - 1 - $c}]
        set a [expr {$active_rows - 1 - $a}]
        set image 1
    }
    set plan [lindex $half_rows $a]
    set name [lindex $plan [expr {[llength $plan] == 1 ? 0 : $c}]]
    if {$image && $name eq "0"} {
        return dummy
    }
    return $name
}

# Row contents
set grid_rows [expr {$active_rows + 2}]
set grid_columns [expr {$columns + 2}]
set width [expr {$grid_columns * $pitch}]
set bits {}
for {set row 0} {$row < $grid_rows} {incr row} {
    set row_bits($row) {}
    set row_kind($row) dummy
    for {set column 0} {$column < $grid_columns} {incr column} {
        set name [group $column $row]
        if {[string is integer $name]} {
            if {$name ni $row_bits($row)} {
                lappend row_bits($row) $name
            }
            if {$name ni $bits} {
                lappend bits $name
            }
            set row_kind($row) active
        } elseif {$name eq "ref"} {
            set row_kind($row) reference
        }
    }
    set row_bits($row) [lsort -integer -decreasing $row_bits($row)]
}
set bits [lsort -integer -decreasing $bits]

# Row heights: a VSS slot over the cascode, then two slots for each bit that a row or its
# point image holds. Odd rows are mirrored, so that switch lines face switch lines and gate
# lines face rails.
set y 0
for {set row 0} {$row < $grid_rows} {incr row} {
    set image [expr {$grid_rows - 1 - $row}]
    set slots [expr {1 + 2 * max(1, [llength $row_bits($row)], [llength $row_bits($image)])}]
    set row_y($row) $y
    set row_frame($row) [list $y [expr {$row_height + ($slots - 3) * $slot_pitch}] [expr {$row % 2}]]
    set y [expr {$y + [lindex $row_frame($row) 1]}]
}
set row_y($grid_rows) $y
set height $y

# Trunks: switch lines to the left of the array, static nets to the right
set x -1.2
foreach bit $bits {
    foreach net [list D$bit DB$bit] {
        set trunk($net,left) [list [expr {$x - 0.2}] [expr {$x + 0.2}]]
        set x [expr {$x - 0.8}]
    }
}
set trunk(VSS,left) [list [expr {$x - 1.5}] [expr {$x + 0.2}]]
set x [expr {$width + 0.6}]
foreach {net size layer} {OUT 1.0 m4 DUMP 1.0 m4 GREF 0.6 m3 GLINE 1.0 m3 VCAS 0.6 m3 VSS 1.5 m3} {
    set trunk($net,right) [list $x [expr {$x + $size}]]
    set trunk($net,layer) $layer
    set x [expr {$x + $size + 0.6}]
}

foreach variant {active reference dummy} {
    unit_cell $variant
    save dac_unit_$variant
}

# Top cell: sites with their gate stubs, then row tracks
load dac_array
catch {cellname delete (UNNAMED)}
for {set row 0} {$row < $grid_rows} {incr row} {
    lassign $row_frame($row) y row_size flip
    for {set column 0} {$column < $grid_columns} {incr column} {
        set name [group $column $row]
        set x [expr {$column * $pitch}]
        set variant [expr {[string is integer $name] ? "active" : ($name eq "ref" ? "reference" : "dummy")}]
        if {$flip} {
            box [um $x]um [um [expr {$y + $row_size}]]um [um $x]um [um [expr {$y + $row_size}]]um
            getcell dac_unit_$variant v child 0 0
        } else {
            box [um $x]um [um $y]um [um $x]um [um $y]um
            getcell dac_unit_$variant child 0 0
        }
        if {$variant eq "dummy"} {
            continue
        }
        lappend sites($name) [expr {$x + $pitch / 2}] [expr {$y + $row_size / 2}]

        set frame [list $y $row_size $flip]
        if {$variant eq "active"} {
            set index [lsearch $row_bits($row) $name]
            stub [expr {$x + 0.65}] [expr {2 * $index + 1}]
            stub [expr {$x + 1.65}] [expr {2 * $index + 2}]
        } else {
            stub [expr {$x + 1.65}] 0
        }
        set frame {0 0 0}
    }
}

for {set row 0} {$row < $grid_rows} {incr row} {
    set frame $row_frame($row)
    switch $row_kind($row) {
        active {
            set slots VSS
            foreach bit $row_bits($row) {
                lappend slots D$bit DB$bit
            }
            tracks GLINE OUT $slots
        }
        reference {
            tracks GREF GREF {VSS ""}
        }
        default {
            tracks "" "" {}
        }
    }
}
set frame {0 0 0}

# Vertical trunks with a port label at the top; the left VSS trunk joins the right one
set ports [list OUT DUMP]
foreach bit [lsort -integer $bits] {
    lappend ports D$bit
}
foreach bit [lsort -integer $bits] {
    lappend ports DB$bit
}
lappend ports GLINE GREF VCAS VSS
set index 1
foreach net $ports {
    foreach side {left right} {
        if {![info exists trunk($net,$side)]} {
            continue
        }
        lassign $trunk($net,$side) x0 x1
        set layer [expr {$side eq "right" ? $trunk($net,layer) : "m3"}]
        rect $layer $x0 0 $x1 $height
        if {$net eq "VSS" && $side eq "left"} {
            continue
        }
        box [um $x0]um [um [expr {$height - 1.0}]]um [um $x1]um [um $height]um
        label $net c [expr {$layer eq "m4" ? "metal4" : "metal3"}]
        port make $index
    }
    incr index
}

# Report the size and each group's centroid against the centre of the active grid
set centre_x [expr {$pitch * ($columns / 2 + 1)}]
set centre_y $row_y([expr {$active_rows / 2 + 1}])
puts [format "dac_array: %d x %d sites, %.2f x %.2f um of sites (%.4f mm2), site pitch %.2f x %.2f um" \
    $grid_columns $grid_rows $width $height [expr {$width * $height * 1e-6}] $pitch $row_height]
foreach name [lsort [array names sites]] {
    set count [expr {[llength $sites($name)] / 2}]
    set sum_x 0
    set sum_y 0
    foreach {x y} $sites($name) {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set dx [expr {round(($sum_x / $count - $centre_x) * 1000) / 1000.0 + 0.0}]
    set dy [expr {round(($sum_y / $count - $centre_y) * 1000) / 1000.0 + 0.0}]
    puts [format "dac_array: centroid %-4s %3d cells: dx %7.3f um (%5.2f pitch), dy %7.3f um (%5.2f pitch)" \
        $name $count $dx [expr {$dx / $pitch}] $dy [expr {$dy / $row_height}]]
}

# Write every cell, the kit's device cells included, and a GDS for the plot
select top cell
writeall force
gds write dac_array.gds
quit -noprompt
