#!/usr/bin/env bash
# The design run of hu_lsup_1 (issue 3) on its extracted netlist: tt and ss (the locked corners),
# 45 fF, input amplitude VDDL and 1.0 V. Run from the repo root after
#     signoff extract signoff/huvox.toml hu_lsup_1
# Writes build/design/lsup_*.{cir,log} and prints each run's figures; it judges no limit (the
# specification's rows come with the lsup benches). Exits non-zero when the netlist is missing,
# ngspice fails or reports an error, or a run does not print all seven figures.
# NETLIST names another netlist and OUT another run folder (the tests use both).
set -u -o pipefail
cd "$(dirname "$0")/../.."
: "${PDK_ROOT:?PDK_ROOT must point at the folder holding ihp-sg13g2}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
netlist=${NETLIST:-build/extracted/hu_lsup_1.spice}
[ -f "$netlist" ] || { echo "run_lsup.sh: no $netlist (run signoff extract first)" >&2; exit 2; }
out=${OUT:-build/design}
mkdir -p "$out"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$out/.spiceinit"
echo "set num_threads=1" >> "$out/.spiceinit"
fail=0
#          corner temp vddl vddh
for run in "tt 25 1.2 3.3" "ss 125 1.08 3.0"; do
    read -r corner temp vddl vddh <<< "$run"
    for amp in "$vddl" 1.0; do
        name="lsup_${corner}_${amp}"
        half_amp=$(awk "BEGIN{print $amp/2}"); half_vddh=$(awk "BEGIN{print $vddh/2}")
        sed -e "s|@CORNER@|$corner|g; s|@TEMP@|$temp|g; s|@VDDL@|$vddl|g; s|@VDDH@|$vddh|g" \
            -e "s|@AMP@|$amp|g; s|@HALF_AMP@|$half_amp|g; s|@HALF_VDDH@|$half_vddh|g" \
            -e "s|@NETLIST@|$(realpath "$netlist")|g" benches/design/lsup_45f.cir.in > "$out/$name.cir"
        if ! (cd "$out" && ngspice -b "$name.cir" > "$name.log" 2>&1); then
            echo "run_lsup.sh: ngspice failed on $name (log: $out/$name.log)" >&2; fail=1; continue
        fi
        if grep -qiE "could not find|unknown subckt|unknown model|no such file|singular matrix|timestep too small|aborted|failed" "$out/$name.log"; then
            echo "run_lsup.sh: errors in $out/$name.log" >&2; fail=1; continue
        fi
        figures=$(grep -E '^(tdr_ns|tdf_ns|tdr_hand_ns|tdf_hand_ns|y_high_v|y_low_v|level_err_pct) = ' "$out/$name.log")
        if [ "$(echo "$figures" | grep -c ' = ')" -ne 7 ] || echo "$figures" | grep -qiE '= *$|nan'; then
            echo "run_lsup.sh: $name did not print its seven figures" >&2; fail=1; continue
        fi
        echo "# $name: $corner, $temp C, VDDL $vddl V, VDDH $vddh V, input amplitude $amp V, 45 fF"
        echo "$figures"
    done
done
exit $fail
