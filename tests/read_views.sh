#!/usr/bin/env bash
# Views read by the flow's tools without a warning
set -u
cd "$(dirname "$0")/.."
BUILD=${BUILD:-build}
PDK_ROOT=${PDK_ROOT:?PDK_ROOT must name the folder that holds the kit}
PDK=${PDK:-sky130A}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

# Record one tool's verdict from its log
judge() {
    local name=$1 status=$2 log=$3
    if [ "$status" -ne 0 ] || grep -qiE '(^|[^a-z_])(warning|error)' "$log"; then
        echo "read_views $name FAILED (exit $status)"
        grep -iE 'warning|error' "$log" | head -n 5 | sed 's/^/  /'
        failed=$((failed + 1))
    else
        echo "read_views $name ok"
        passed=$((passed + 1))
    fi
}

# Check every view exists first
cells=$(ls "$BUILD"/spice/gecas16__*.spice 2>/dev/null | xargs -n1 basename 2>/dev/null | sed 's/\.spice$//')
if [ -z "$cells" ]; then
    echo "read_views: no schematic under $BUILD/spice; run make views first"
    echo "0 passed, 1 failed"
    exit 1
fi

# Read the abstracts in OpenROAD
{
    echo "read_lef $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    echo "read_lef lef/gecas16.lef"
    for cell in $cells; do echo "read_lef lef/$cell.lef"; done
    echo "exit"
} > "$work/lef.tcl"
openroad -no_init -exit "$work/lef.tcl" > "$work/openroad.log" 2>&1
judge "openroad LEF" $? "$work/openroad.log"

# Load the layouts in Magic
{
    for cell in $cells; do echo "load $PWD/$BUILD/mag/$cell.mag"; done
    echo "quit -noprompt"
} > "$work/mag.tcl"
(cd "$work" && magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" mag.tcl > magic.log 2>&1)
status=$?
grep -c "read from path" "$work/magic.log" | grep -qx "$(echo $cells | wc -w)" || status=1
# Magic warns of the machine's open-file limit at every start, whatever it loads
grep -v "RLIMIT_NOFILE" "$work/magic.log" > "$work/magic.own.log"
judge "magic layouts" $status "$work/magic.own.log"

# Read the models in Yosys and Icarus, with and without supplies
models=$(for cell in $cells; do echo "verilog/$cell.v"; done)
yosys -q -p "read_verilog $(echo $models); hierarchy; read_verilog -overwrite -DUSE_POWER_PINS $(echo $models); hierarchy" > "$work/yosys.log" 2>&1
judge "yosys Verilog" $? "$work/yosys.log"
iverilog -o "$work/models" $models > "$work/iverilog.log" 2>&1 && iverilog -DUSE_POWER_PINS -o "$work/models" $models >> "$work/iverilog.log" 2>&1
judge "iverilog Verilog" $? "$work/iverilog.log"

# Load every schematic in ngspice with the kit's models
{
    echo "* every Gecas schematic at its operating point"
    echo ".lib \"$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice\" tt"
    for cell in $cells; do echo ".include \"$PWD/$BUILD/spice/$cell.spice\""; done
    echo "vpwr vpwr 0 1.8"
    for cell in $cells; do
        ports=$(awk 'tolower($1) == ".subckt" { for (i = 3; i <= NF; i++) printf "%s ", $i; exit }' "$BUILD/spice/$cell.spice")
        nodes=""
        for port in $ports; do
            case $port in
                VPWR|VPB|C) nodes="$nodes vpwr" ;;
                *) nodes="$nodes 0" ;;
            esac
        done
        echo "x$cell $nodes $cell"
    done
    echo ".control"
    echo "op"
    echo ".endc"
    echo ".end"
} > "$work/schematics.sp"
(cd "$work" && ngspice -b schematics.sp > ngspice.log 2>&1)
status=$?
grep -qiE 'could not find|unknown|no such|singular' "$work/ngspice.log" && status=1
judge "ngspice schematics" $status "$work/ngspice.log"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
