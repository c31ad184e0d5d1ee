# Meanta antenna check

# Read the cell's name and its folders from the environment, the cell's own folder first
set cell $env(ANTENNA_CELL)
set folders $env(ANTENNA_PATH)
set source [file join [lindex $folders 0] $cell.mag]
if {![file readable $source]} {
    puts "antenna: $cell: no readable $source"
    quit -noprompt
}

# Load the cell with its path. Magic makes an empty cell of a name it can't read, so the
# calling script also fails on the log's read errors.
foreach folder [lrange $folders 1 end] {
    addpath $folder
}
catch {cellname delete (UNNAMED)}
load [file rootname $source]

# Extract into the working folder, away from the drawn cells
select top cell
extract do local
extract all
puts "antenna: $cell extraction feedback [feedback count]"
feedback clear

# Check the ratios, with each violation's gate and ratio in the log, and list their places
antennacheck debug
antennacheck
set count [feedback count]
puts "antenna: $cell count $count"
set scale [expr {[cif scale out] * 1.0}]
for {set index 1} {$index <= $count} {incr index} {
    feedback find $index
    lassign [box values] x0 y0 x1 y1
    puts [format "antenna: %s violation %d at (%.3f, %.3f) to (%.3f, %.3f) um" $cell $index \
        [expr {$x0 * $scale}] [expr {$y0 * $scale}] [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
}
quit -noprompt
