#!/usr/bin/env bash
# Error paths of make row4 and of the GDS merge
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
python=${PYTHON_EXE:-python3}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=${PDK:-sky130A}
tech_lef=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
standin=tests/cases/row4_standin.v
passed=0
failed=0
misses=()

# Check the tools and inputs
for tool in make openroad git; do
    command -v "$tool" > /dev/null || { echo "pnr_errors: $tool is not on PATH" >&2; exit 1; }
done
"$python" -c 'import klayout.db' 2> /dev/null || { echo "pnr_errors: $python has no klayout module" >&2; exit 1; }
[ -f "$tech_lef" ] || { echo "pnr_errors: missing $tech_lef" >&2; exit 1; }
[ -x "$root/target/release/gecas" ] || { echo "pnr_errors: missing $root/target/release/gecas, run cargo build --release --locked" >&2; exit 1; }

work=$(mktemp -d -t row4_errors.XXXXXX)
trap 'rm -rf "$work"' EXIT
echo "pnr_errors: work in $work"

# Copy the repository and its binary, then draw the views once
base=$work/base
mkdir -p "$base"
(cd "$root" && git ls-files -z -co --exclude-standard) | while IFS= read -r -d '' file; do
    [ -e "$root/$file" ] && (cd "$root" && cp -p --parents "$file" "$base")
done
mkdir -p "$base/target/release"
cp -p "$root/target/release/gecas" "$base/target/release/gecas"
if ! make -C "$base" views > "$work/views.log" 2>&1; then
    echo "pnr_errors: make views failed in the copy, see $work/views.log" >&2
    tail -n 5 "$work/views.log" >&2
    trap - EXIT
    exit 1
fi
echo "pnr_errors: copy with views in $base"

# Record one case's verdict
verdict() {
    local name=$1 ok=$2 reason=$3 log=$4
    if [ "$ok" -eq 1 ]; then
        echo "pnr_errors: $name ... ok"
        passed=$((passed + 1))
    else
        echo "pnr_errors: $name ... MISS: $reason"
        sed 's/^/    /' < <(tail -n 8 "$log")
        failed=$((failed + 1))
        misses+=("$name")
    fi
}

# Run a command in a fresh copy, and expect a failure whose output matches every pattern
# A pattern that begins with ! must not match.
expect_failure() {
    local name=$1 command=$2
    shift 2
    local copy=$work/$name log=$work/$name.log pattern
    cp -a "$base" "$copy"
    echo "pnr_errors: $name: $command"
    (cd "$copy" && eval "$command") > "$log" 2>&1
    local status=$?
    if [ "$status" -eq 0 ]; then
        verdict "$name" 0 "exit 0, expected a failure" "$log"
        return
    fi
    for pattern in "$@"; do
        if [ "${pattern:0:1}" = "!" ]; then
            if grep -qE -- "${pattern:1}" "$log"; then
                verdict "$name" 0 "exit $status with /${pattern:1}/" "$log"
                return
            fi
        elif ! grep -qE -- "$pattern" "$log"; then
            verdict "$name" 0 "exit $status without /$pattern/" "$log"
            return
        fi
    done
    if [ -e "$copy/build/row4/row4.odb" ] || [ -e "$copy/build/row4/row4.gds" ]; then
        verdict "$name" 0 "exit $status, but a row4.odb or row4.gds was written" "$log"
    else
        verdict "$name" 1 "" "$log"
    fi
}

# Route the stand-in as the reference for the merge cases
good=$work/good
cp -a "$base" "$good"
echo "pnr_errors: good: make row4 ROW4_NETLIST=$standin"
(cd "$good" && make row4 ROW4_NETLIST="$standin") > "$work/good.log" 2>&1
status=$?
if [ "$status" -ne 0 ]; then
    verdict good 0 "exit $status" "$work/good.log"
elif ! grep -q '^row4: detailed routing left 0 violations' "$work/good.log"; then
    verdict good 0 "no clean detailed route in the log" "$work/good.log"
elif [ ! -s "$good/build/row4/row4.odb" ] || [ ! -s "$good/build/row4/row4.gds" ]; then
    verdict good 0 "row4.odb or row4.gds missing" "$work/good.log"
else
    verdict good 1 "" "$work/good.log"
fi
{ grep -E '^row4: (die|total)' "$work/good.log"; grep -E '^Total wire length =' "$work/good.log" | tail -n 1; } | sed 's/^/    /'

# Missing cell views
# views is taken as done, or make would draw the removed view again. OpenROAD must not start.
expect_failure missing_lef "rm build/lef/gecas16__c2xor2_2.lef && make -o views row4 ROW4_NETLIST=$standin" \
    'row4: missing build/lef/gecas16__c2xor2_2\.lef' '!^row4: step '
expect_failure missing_gds "rm build/gds/gecas16__tap_1.gds && make -o views row4 ROW4_NETLIST=$standin" \
    'row4: missing build/gds/gecas16__tap_1\.gds' '!^row4: step '
expect_failure undrawn_cell "make row4 ROW4_NETLIST=tests/cases/row4_pnr_undrawn_cell.v" \
    'row4: missing build/lef/gecas16__c2nand3_1\.lef' '!^row4: step '
expect_failure missing_netlist "make row4 ROW4_NETLIST=tests/cases/row4_pnr_absent.v" \
    'row4: missing netlist tests/cases/row4_pnr_absent\.v' '!^row4: step '
expect_failure missing_liberty "make row4 ROW4_NETLIST=$standin ROW4_LIBERTY=lib/gecas16__absent.lib" \
    'row4: missing lib/gecas16__absent\.lib' '!^row4: step '

# Failed OpenROAD steps
expect_failure unknown_cell "make row4 ROW4_NETLIST=tests/cases/row4_pnr_unknown_cell.v" \
    'row4: step read failed' 'master row4_unknown_cell not found'
expect_failure garbled_netlist "make row4 ROW4_NETLIST=tests/cases/row4_pnr_garbled.v" \
    'row4: step read failed' 'row4_pnr_garbled\.v line [0-9]+, syntax error'
expect_failure small_floorplan "make row4 ROW4_NETLIST=$standin ROW4_UTILISATION=101" \
    "row4: step floorplan failed: the core of .* cannot hold the cells'"

# Merge faults on the reference route
merge="$python flow/row4/gds.py --def build/row4/row4.def --tech-lef $tech_lef --lef build/lef --map flow/row4/sky130.map --out build/row4/row4.gds --gds build/gds_merge"
# Copy in the routed DEF alone, so that a GDS written by a case shows.
prepare="mkdir -p build/row4 && cp $good/build/row4/row4.def build/row4/ && cp -r build/gds build/gds_merge"
expect_failure merge_missing_gds "$prepare && rm build/gds_merge/gecas16__c2lat_1.gds && $merge" \
    'gds: missing build/gds_merge/gecas16__c2lat_1\.gds for cell gecas16__c2lat_1'
expect_failure merge_unknown_master \
    "$prepare && sed -i '0,/ gecas16__c2lat_1 /s// gecas16__c2nand3_1 /' build/row4/row4.def && $merge" \
    'gds: missing build/gds_merge/gecas16__c2nand3_1\.gds for cell gecas16__c2nand3_1'
expect_failure merge_wrong_cell \
    "$prepare && cp build/gds_merge/gecas16__c2lat_2.gds build/gds_merge/gecas16__c2lat_1.gds && $merge" \
    'gds: build/gds_merge/gecas16__c2lat_1\.gds holds no cell gecas16__c2lat_1'
expect_failure merge_garbled_gds "$prepare && echo garbled > build/gds_merge/gecas16__c2nor2_1.gds && $merge" \
    'gds: build/gds_merge/gecas16__c2nor2_1\.gds: KLayout cannot read it'
expect_failure merge_truncated_def "$prepare && sed -i '/ gecas16__fill_8 /,\$d' build/row4/row4.def && $merge" \
    'gds: build/row4/row4\.def: COMPONENTS declares [0-9]+ components, found [0-9]+'

# Report, keeping the copies and logs of any miss
if [ "$failed" -gt 0 ]; then
    trap - EXIT
    echo "pnr_errors: missed: ${misses[*]}, logs in $work"
fi
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
