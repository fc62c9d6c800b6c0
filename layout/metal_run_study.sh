#!/usr/bin/env bash
# Metal1 run study on the DUT node

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/metal_run_study"
copy="$work/copy"
corner=ss
temp=125
vdd=2.97
limit=1

# Take the given lengths in um, or a coarse list
if (($#)); then
    lengths=("$@")
else
    lengths=(0 10 20 40)
fi

# Copy the committed tree with the fault applied
commit=$(git -C "$root" rev-parse HEAD)
echo "metal run study: commit $commit, offset bench at $corner temp=$temp vdd=$vdd"
rm -rf "$work"
mkdir -p "$copy/build/design" "$work/logs"
git -C "$root" archive HEAD | tar -x -C "$copy"
cp "$root/build/design/cbcm_pair.json" "$copy/build/design/"
cd "$copy"
patch -s -p1 < tests/faults/dut_metal_run.patch
make -s VENV="$root/.venv" -o build/design/cbcm_pair.json netlist > "$work/logs/netlist.log"
echo "length_um,err_10f_fF" > "$work/results.csv"

# Set reading to err_10f of one run length
measure() {
    local length=$1 log="$work/logs/run_$1.log"
    sed -i "s/^set dut_run_um .*/set dut_run_um $length/" layout/cbcm_pair.tcl
    grep -q "^set dut_run_um $length\$" layout/cbcm_pair.tcl || { echo "error: dut_run_um not set to $length" >&2; exit 1; }

    # Remove the old layout, since the edit can share its time stamp
    rm -f build/layout/cbcm_pair.mag
    make -s VENV="$root/.venv" -o build/design/cbcm_pair.json layout > "$log" 2>&1 \
        || { echo "error: layout of $length um failed, see $log" >&2; exit 1; }
    signoff extract signoff/gauge.toml cbcm_pair >> "$log" 2>&1 \
        || { echo "error: extraction of $length um failed, see $log" >&2; exit 1; }

    # Read err_10f from the bench line; the command exits 1 whenever a row misses
    signoff sim signoff/gauge.toml offset --corner "$corner" --at "temp=$temp" --at "vdd=$vdd" >> "$log" 2>&1 || true
    reading=$(sed -n 's/^offset .* err_10f=\([^,]*\),.*/\1/p' "$log")
    [[ -n $reading ]] || { echo "error: no err_10f for $length um, see $log" >&2; exit 1; }
    echo "$length,$reading" >> "$work/results.csv"
    echo "metal run study: $length um, err_10f $reading fF"
}

caught() { awk -v value="$1" -v limit="$limit" 'BEGIN { exit !(value > limit) }'; }

# Run the list and bracket the limit, in half-um steps
low=""; high=""; high_reading=""
for length in "${lengths[@]}"; do
    measure "$length"
    half=$(awk -v length_um="$length" 'BEGIN { printf "%d", length_um * 2 + 0.5 }')
    if caught "$reading"; then
        if [[ -z $high ]] || ((half < high)); then high=$half; high_reading=$reading; fi
    elif [[ -z $low ]] || ((half > low)); then
        low=$half
    fi
done
if [[ -z $high ]]; then
    echo "metal run study: no length in the list is caught, extend it" >&2
    exit 1
fi
if [[ -n $low ]] && ((low > high)); then
    echo "metal run study: a longer run reads lower than a caught one, no bisection" >&2
    exit 1
fi
low=${low:-0}

# Bisect to 0.5 um
while ((high - low > 1)); do
    middle=$(((low + high) / 2))
    length=$(awk -v half="$middle" 'BEGIN { printf "%g", half / 2 }')
    measure "$length"
    if caught "$reading"; then
        high=$middle; high_reading=$reading
    else
        low=$middle
    fi
done

shortest=$(awk -v half="$high" 'BEGIN { printf "%g", half / 2 }')
echo "metal run study: shortest run caught is $shortest um, err_10f $high_reading fF against $limit fF"
echo "metal run study: table in $work/results.csv"
