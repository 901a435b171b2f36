#!/usr/bin/env bash
# Row4 testbench run
set -euo pipefail
cd "$(dirname "$0")/../.."

netlist=${ROW4_NETLIST:-flow/row4/row4.v}
hand=${ROW4_HAND:-tests/cases/row4_hand.txt}
python=${PYTHON_EXE:-python3}

for tool in iverilog vvp "$python"; do
    if ! command -v "$tool" > /dev/null; then
        echo "row4: $tool is not on PATH"
        exit 1
    fi
done
for file in "$netlist" "$hand" tests/row4/row4_tb.v tests/row4/stages.py; do
    if [ ! -f "$file" ]; then
        echo "row4: $file is missing"
        exit 1
    fi
done

# The testbench needs Icarus 13; the machine's /usr/bin also holds 12
version=$(iverilog -V 2>&1 | head -n 1 || true)
major=$(sed -nE 's/^Icarus Verilog version ([0-9]+)\..*/\1/p' <<< "$version")
if [ -z "$major" ] || [ "$major" -lt 13 ]; then
    echo "row4: $(command -v iverilog) is '$version', and the testbench needs version 13 or later"
    exit 1
fi

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Check stages and clock phases
echo "row4: stage check self-test"
"$python" tests/row4/stages.py --self-test
echo "row4: stage check of $netlist"
"$python" tests/row4/stages.py "$netlist"

# Check that every cell has its model
libraries=(-y verilog)
for cell in $(grep -oE '^\s*gecas16__[a-z0-9_]+' "$netlist" | sort -u); do
    if [ ! -f "verilog/$cell.v" ]; then
        echo "row4: no model of $cell in verilog/"
        exit 1
    fi
done

# Compile; the testbench comes first so the netlist takes its timescale
echo "row4: compiling with $version"
if ! iverilog -g2012 -gspecify -Wall -o "$work/row4.vvp" "${libraries[@]}" -Y .v \
        tests/row4/row4_tb.v "$netlist" > "$work/compile.log" 2>&1; then
    cat "$work/compile.log"
    echo "row4: compile failed"
    exit 1
fi
# Icarus ignores $setuphold, and says so once for every check line of every model
ignored=$(grep -c "Timing checks are not supported" "$work/compile.log" || true)
if grep -v -e "Timing checks are not supported" -e "timescale for row4 inherited" \
        -e "The inherited timescale is here" "$work/compile.log" | grep -q .; then
    grep -v "Timing checks are not supported" "$work/compile.log"
    echo "row4: the compile gave warnings"
    exit 1
fi
echo "row4: compiled; $ignored setup and hold checks of the models are not simulated"

# Simulate
echo "row4: simulating"
start=$(date +%s.%N)
status=0
vvp -n "$work/row4.vvp" "+hand=$hand" | tee "$work/run.log" || status=$?
end=$(date +%s.%N)
echo "row4: simulation took $(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.1f", b - a }') s"

summary=$(grep -E '^row4: [0-9]+ passed, [0-9]+ failed$' "$work/run.log" || true)
if [ -z "$summary" ]; then
    echo "row4: no summary line in the simulation log"
    exit 1
fi
if [ "$status" -ne 0 ] || ! grep -qE ' 0 failed$' <<< "$summary"; then
    echo "row4: FAILED"
    exit 1
fi
echo "row4: ok"
