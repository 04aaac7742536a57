#!/usr/bin/env bash
# Runs the three review decks ("huvox review cases") at tt, 25 C, one ngspice thread each,
# and prints their `name = value` figures. Exits non-zero if any ngspice run fails.
# Needs PDK_ROOT (the kit is $PDK_ROOT/ihp-sg13g2) and ngspice on PATH.
set -u -o pipefail
here=$(cd "$(dirname "$0")" && pwd)
cd "$here"

: "${PDK_ROOT:?PDK_ROOT must point at the folder holding ihp-sg13g2}"
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1
kit_init="$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit"
[ -f "$kit_init" ] || { echo "run.sh: no $kit_init" >&2; exit 2; }

# The kit's .spiceinit beside the decks: it loads the OSDI models (PSP 103) and puts the
# model folder on sourcepath, so the decks' `.lib cornerMOSlv.lib mos_tt` finds the kit.
cp "$kit_init" .spiceinit
echo "set num_threads=1" >> .spiceinit
mkdir -p out

decks="case1_down_entry case2_enable_powerup case3_cross_domain_inputs"
fail=0
for d in $decks; do
    log="out/$d.log"
    echo "# $d: ngspice -b $d.cir"
    if ! ngspice -b "$d.cir" > "$log" 2>&1; then
        echo "run.sh: ngspice failed on $d.cir (log: benches/review/$log)" >&2
        fail=1
        continue
    fi
    # A model that did not load, or a device ngspice could not build, fails the run.
    if grep -qiE "couldn't be loaded|could not find|unknown subckt|unknown model|no such file|singular matrix|timestep too small|simulation\(s\) aborted" "$log"; then
        echo "run.sh: errors in $log:" >&2
        grep -iE "couldn't be loaded|could not find|unknown subckt|unknown model|no such file|singular matrix|timestep too small|aborted" "$log" | head -5 >&2
        fail=1
        continue
    fi
    n=$(grep -cE '^case[0-9]_[A-Za-z0-9_]+ = ' "$log")
    if [ "$n" -eq 0 ]; then
        echo "run.sh: $d printed no figures" >&2
        fail=1
        continue
    fi
    grep -E '^case[0-9]_[A-Za-z0-9_]+ = ' "$log"
done
exit $fail
