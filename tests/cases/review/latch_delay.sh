#!/usr/bin/env bash
# D-to-Y delay of an open latch
#
# Usage: latch_delay.sh NETLIST CELL, for example
#   tests/cases/review/latch_delay.sh build/extracted/gecas16__c2lat_1.spice gecas16__c2lat_1
# The latch is held open (C low, CB high) at tt, 27 C and 1.8 V with 5 fF on Y,
# and D moves in 100 ps ramps. Delays run from D at 50 % to Y at 50 %.
set -euo pipefail

[ $# -eq 2 ] || { echo "usage: $0 NETLIST CELL" >&2; exit 2; }
net=$(realpath "$1")
cell=$2
[ -f "$net" ] || { echo "latch_delay: no netlist $1" >&2; exit 1; }
grep -qi "^\.subckt $cell " "$net" || { echo "latch_delay: $1 has no subcircuit $cell" >&2; exit 1; }
models=${PDK_ROOT:?PDK_ROOT must name the folder that holds the kit}/${PDK:-sky130A}/libs.tech/combined
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Write the deck
cat > "$work/deck.sp" <<EOT
* D to Y of $cell at tt, 1.8 V, 27 C, 5 fF
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $models/continuous/parameters_fet_tt.spice
.include $models/continuous/parameters_res_nom.spice
.include $models/continuous/parameters_cap_nom.spice
.include $models/continuous/models_global.spice
.include $models/continuous/models_fet.spice
.include $models/corners/tt.spice
.include $models/corners/tt/specialized_cells.spice
.include $models/rescap/res_typical__cap_typical.spice
.include $models/rescap/res_typical__cap_typical__lin.spice
.temp 27
.include "$net"
xdut d c cb vgnd vnb vpb vpwr y $cell
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
vc c 0 0
vcb cb 0 1.8
vd d 0 pwl(0 0 1n 0 1.1n 1.8 4n 1.8 4.1n 0 8n 0)
cl y 0 5f
.tran 1p 8n
.meas tran y_fall trig v(d) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran y_rise trig v(d) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.end
EOT

# Run and report both edges, or fail
echo "latch_delay: $cell from $1"
(cd "$work" && ngspice -b deck.sp > run.log 2>&1) || { echo "latch_delay: ngspice failed" >&2; tail -5 "$work/run.log" >&2; exit 1; }
for edge in y_fall y_rise; do
    value=$(awk -v m="$edge" '$1 == m && $2 == "=" { print $3 }' "$work/run.log")
    [ -n "$value" ] || { echo "latch_delay: no $edge measured" >&2; exit 1; }
    awk -v m="$edge" -v v="$value" 'BEGIN { printf "%s %.1f ps\n", m, v * 1e12 }'
done
