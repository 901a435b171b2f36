#!/usr/bin/env bash
# Cell views of the row
set -euo pipefail

[ $# -eq 4 ] || { echo "usage: $0 NETLIST BUILD TECH_LEF LIBERTY" >&2; exit 2; }
netlist=$1
build=$2
tech_lef=$3
liberty=$4

# Check the netlist, the shared abstracts and the Liberty
[ -f "$netlist" ] || { echo "row4: missing netlist $netlist" >&2; exit 1; }
missing=0
for file in "$tech_lef" "$build/lef/gecas16.lef" "$liberty"; do
    if [ ! -f "$file" ]; then
        echo "row4: missing $file" >&2
        missing=1
    fi
done

# List the library cells that the netlist names, with the taps and fillers
# Comments are dropped first, so that a cell named only in a comment is not asked for.
cells=$( { sed -e 's://.*$::' "$netlist" | grep -oE '\<gecas16__[A-Za-z0-9_]+' || true; \
    printf '%s\n' gecas16__tap_1 gecas16__fill_1 gecas16__fill_2 gecas16__fill_4 gecas16__fill_8; } | sort -u)

# Check each cell's abstract and layout
count=0
for cell in $cells; do
    for file in "$build/lef/$cell.lef" "$build/gds/$cell.gds"; do
        if [ ! -f "$file" ]; then
            echo "row4: missing $file, a view of $cell" >&2
            missing=1
        fi
    done
    count=$((count + 1))
done
[ "$missing" -eq 0 ] || exit 1
echo "row4: LEF and GDS of all $count cells of $netlist are in $build"
