#!/usr/bin/env bash
# Stand-in sign-off that passes gecas16__c2lat_1, or fails its LVS

set -e
cell=gecas16__c2lat_1
echo "signoff stand-in: $*"

# Read the views folder and the output folder
while [ $# -gt 0 ]; do
    case $1 in
        -D) views=${2#views=}; shift ;;
        --out) out=$2; shift ;;
    esac
    shift
done

# Refuse a run whose views are missing
for file in "$views/gds/$cell.gds" "$views/spice/$cell.spice" "$views/lef/$cell.lef" "$views/lef/gecas16.lef"; do
    if [ ! -f "$file" ]; then
        echo "SIGNOFF ERROR gecas: $file is missing"
        exit 2
    fi
done

# Spend some CPU time in a child, which the pipeline must count
(i=0; while [ $i -lt 100000 ]; do i=$((i + 1)); done)

rm -rf "$out"
mkdir -p "$out/netlists"
if [ -z "${NO_NETLIST:-}" ]; then
    printf '* %s, stand-in\n.subckt %s D C CB VGND VNB VPB VPWR Y\n.ends\n' $cell $cell > "$out/netlists/$cell.spice"
fi
lvs='"status": "pass", "text": "4 devices and 8 ports match"'
verdict=PARTIAL
lvs_status=pass
if [ -n "${LVS_FAIL:-}" ]; then
    lvs='"status": "fail", "text": "4 devices in the layout, 3 in the schematic"'
    verdict=FAIL
    lvs_status=fail
fi
cat > "$out/report.json" <<REPORT
{"verdict": "$verdict", "checks": {
  "drc": {"status": "pass", "items": [{"name": "$cell", "status": "pass", "text": "no violation"}]},
  "lvs": {"status": "$lvs_status", "items": [{"name": "$cell", $lvs}]},
  "pex": {"status": "pass", "items": [{"name": "$cell", "status": "pass", "text": "3.24 fF and 0 resistors of wiring in $out/netlists/$cell.spice"}]}
}}
REPORT
echo "SIGNOFF $verdict gecas (not signed off)"
[ $verdict = PARTIAL ]
