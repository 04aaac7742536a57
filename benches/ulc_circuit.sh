#!/usr/bin/env bash
# usage: benches/ulc_circuit.sh NETLIST OUTDIR [CELL [DRIVER_NETLIST]]
# DRIVER_NETLIST holds hu_lsup_1, which drives VIN in the loads bench (default: its extraction)
set -u -o pipefail
netlist=$(realpath "$1")
out=$2
cell=${3:-hu_ulc_1}
drivers=$(realpath "${4:-build/extracted/hu_lsup_1.spice}")
jobs=${JOBS:-$(nproc)}
mkdir -p "$out"

# the specification's corners, in its order
corners=$(.venv/bin/python -c "from huvox import spice; print(' '.join(spice.corners()))") || exit 1
[ -n "$corners" ] || { echo "ulc_circuit.sh: no corner in the specification" >&2; exit 1; }

# one line per job: corner bench load
list() {
    for corner in $corners; do
        for load in 10f 45f 90f 200f; do echo "$corner loads $load"; done
        for bench in vin static stress modes; do echo "$corner $bench -"; done
        echo "$corner power 45f"
    done
}

run() {
    local corner=$1 bench=$2 load=$3 name="$1_$2" args=()
    [ "$load" != - ] && { name="${name}_$load"; args=(--cload "$load"); }
    local start=$SECONDS
    .venv/bin/python -m huvox.benches "$bench" --cell "$cell" --corner "$corner" --netlist "$netlist" \
        --dir "$out/$name" --driver-netlist "$drivers" "${args[@]}" > "$out/$name.txt" 2> "$out/$name.err"
    local code=$?
    echo "# exit $code, $((SECONDS - start)) s" >> "$out/$name.txt"
    return $code
}
export -f run
export netlist out cell drivers

list | xargs -P "$jobs" -L 1 bash -c 'run "$0" "$1" "$2"'
status=$?
for file in "$out"/*.txt; do
    sed "s|^|$(basename "$file" .txt): |" "$file"
done
[ -n "$(cat "$out"/*.err 2>/dev/null)" ] && grep -H . "$out"/*.err
exit $status
