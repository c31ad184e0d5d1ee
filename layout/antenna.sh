#!/bin/sh
# Meanta antenna check

if [ $# -lt 3 ]; then
    echo "usage: $0 OUT CELL FOLDER [FOLDER...]" >&2
    exit 2
fi
out=$1
cell=$2
shift 2
script=$(cd "$(dirname "$0")" && pwd)/antenna.tcl
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

# Take the folders whole, since Magic runs in the output folder
folders=""
for folder in "$@"; do
    [ -d "$folder" ] || { echo "antenna: $cell: no folder $folder"; exit 1; }
    folders="$folders $(cd "$folder" && pwd)"
done

mkdir -p "$out" || exit 1
log=$(cd "$out" && pwd)/$cell.log
echo "antenna: $cell from $1"
(cd "$out" && ANTENNA_CELL=$cell ANTENNA_PATH=$folders \
    magic -dnull -noconsole -rcfile "$rc" "$script" < /dev/null > "$log" 2>&1)

# Show the check's own lines and the first violations' gates and ratios. Magic's exit status
# says nothing about the check, so the verdict is read from the log below.
grep -e '^antenna: ' -e '^Feedback #' "$log" | head -n 24
grep -e '^Cell: ' -e '^Effective antenna ratio' "$log" | head -n 16

if grep -q -e "couldn't be read" -e 'Failure to read' "$log"; then
    echo "antenna: $cell: a cell failed to read, log in $log"
    exit 1
fi
if ! grep -q '^antennacheck finished' "$log"; then
    echo "antenna: $cell: antennacheck did not finish, log in $log"
    exit 1
fi
count=$(sed -n "s/^antenna: $cell count \([0-9][0-9]*\)\$/\1/p" "$log")
if [ -z "$count" ]; then
    echo "antenna: $cell: no count printed, log in $log"
    exit 1
fi

# Magic leaves many feedback areas for one violating gate, so the gates are counted from its report
gates=$(grep -c '^Antenna violation detected' "$log")
echo "antenna: $cell: $gates violating gates, $count feedback areas"
if [ "$gates" -ne 0 ] || [ "$count" -ne 0 ]; then
    echo "antenna: $cell: FAIL"
    exit 1
fi
echo "antenna: $cell: pass"
