# Antenna check cases

catch {cellname delete (UNNAMED)}

# Draw a minimum nfet_01v8 with its gate contact on top and a metal1 line up from that contact.
# The device cell lands with its centre 0.79 um right of and 0.84 um above the box, and its
# gate contact's metal1 spans x 0.645 to 0.935 um, y 1.055 to 1.285 um from there.
proc gate_with_line {cell length} {
    load $cell
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 M1 w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0
    box 0.64um 1.05um 0.94um [format %.3f [expr {1.05 + $length}]]um
    paint metal1
    return [expr {1.05 + $length}]
}

# Break the ratio: 100 um of metal1 on a 0.063 um2 gate is about 1,100 times its area in sidewall
gate_with_line antenna_long_line 100
save antenna_long_line

# Keep the same line, with the kit's antenna diode at its far end
set top [gate_with_line antenna_diode 100]
box 0.14um [format %.3f [expr {$top - 0.85}]]um 0.14um [format %.3f [expr {$top - 0.85}]]um
magic::gencell sky130::sky130_fd_pr__diode_pw2nd_05v5 D1
save antenna_diode

# Keep the ratio with a short line: 5 um of metal1 is about 60 times the gate's area
gate_with_line antenna_short_line 5
save antenna_short_line

writeall force
puts "antenna cases: drawn antenna_long_line antenna_diode antenna_short_line"
quit -noprompt
