#!/usr/bin/env bash
# usage: benches/ulc_stages.sh NETLIST OUTDIR [CORNER]
#
# Where Td_up goes: hu_ulc_1 in up mode at 45 fF, VIN falling (the edge on which the up path
# is slowest), once on NETLIST as it is, once with every capacitor element (C...) dropped and
# once with the capacitors on node u1 dropped. NETLIST is an extracted netlist, whose wiring
# capacitance is its C elements; the junctions stay in the devices' ad/as/pd/ps. Prints, for
# each run, the time from VIN's 50 % of VDDL to each stage's 50 % (vinu, u2 and u1 at half
# VDDH, then VOUT) and each stage's share, in ns. The corner is ss (VDDL 1.08 V, VDDH 3.0 V,
# 125 C) or tt (1.2 V, 3.3 V, 25 C). Stops non-zero at the first run in which ngspice fails or
# a crossing is missing.
set -u -o pipefail
[ $# -ge 2 ] || { echo "usage: benches/ulc_stages.sh NETLIST OUTDIR [CORNER]" >&2; exit 2; }
netlist=$(realpath "$1") || exit 2
out=$2
corner=${3:-ss}
[ -f "$netlist" ] || { echo "ulc_stages: no netlist $1" >&2; exit 2; }
grep -qi '^\.subckt hu_ulc_1 ' "$netlist" || { echo "ulc_stages: $1 has no .subckt hu_ulc_1" >&2; exit 2; }
case $corner in
    ss) vddl=1.08 vddh=3.0 temp=125 ;;
    tt) vddl=1.2 vddh=3.3 temp=25 ;;
    *) echo "ulc_stages: no corner $corner (ss or tt)" >&2; exit 2 ;;
esac
: "${PDK_ROOT:?PDK_ROOT must point at the folder holding ihp-sg13g2}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
kit_init="$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit"
[ -f "$kit_init" ] || { echo "ulc_stages: no $kit_init" >&2; exit 2; }
mkdir -p "$out"
out=$(realpath "$out")
cp "$kit_init" "$out/.spiceinit"
echo "set num_threads=1" >> "$out/.spiceinit"

cp "$netlist" "$out/as_extracted.spice"
grep -v '^[Cc]' "$netlist" > "$out/no_wiring.spice"
awk 'tolower($1) ~ /^c/ && (tolower($2) == "u1" || tolower($3) == "u1") { next } { print }' \
    "$netlist" > "$out/no_u1_wiring.spice"

half_l=$(echo "$vddl / 2" | bc -l)
half_h=$(echo "$vddh / 2" | bc -l)
for run in as_extracted no_wiring no_u1_wiring; do
    cat > "$out/$run.cir" <<EOF
* hu_ulc_1 up-mode stages, $run, $corner: benches/ulc_stages.sh
.lib cornerMOSlv.lib mos_$corner
.lib cornerMOShv.lib mos_$corner
.option seed=1
.temp $temp
.include "$out/$run.spice"
.option method=gear reltol=1e-4 chgtol=1e-16
v_vddl vddl 0 $vddl
v_vddh vddh 0 $vddh
v_vss vss 0 0
xdut vin s1 s0 vout vddl vddh vss hu_ulc_1
v_vin vin 0 pwl(0 0 5.9195n 0 6.0805n $vddl 25.9195n $vddl 26.0805n 0)
v_s1 s1 0 $vddl
v_s0 s0 0 0
c_load vout 0 45f
.control
tran 0.005n 46n 0 0.005n
meas tran t_vin when v(vin)=$half_l fall=1
meas tran t_vinu when v(xdut.vinu)=$half_l rise=1
meas tran t_u2 when v(xdut.u2)=$half_h fall=1
meas tran t_u1 when v(xdut.u1)=$half_h rise=1
meas tran t_vout when v(vout)=$half_h fall=1
quit
.endc
.end
EOF
    if ! (cd "$out" && ngspice -b "$run.cir" > "$run.log" 2>&1); then
        echo "ulc_stages: ngspice failed on $run (log: $out/$run.log)" >&2
        exit 1
    fi
    if ! awk -v run="$run" '
        $1 ~ /^t_(vin|vinu|u2|u1|vout)$/ && $2 == "=" { t[$1] = $3 }
        END {
            n = split("t_vinu t_u2 t_u1 t_vout", names, " ")
            if (!("t_vin" in t)) { print "ulc_stages: " run ": no crossing t_vin" > "/dev/stderr"; exit 1 }
            for (i = 1; i <= n; i++) if (!(names[i] in t)) { print "ulc_stages: " run ": no crossing " names[i] > "/dev/stderr"; exit 1 }
            last = t["t_vin"]
            line = run ":"
            for (i = 1; i <= n; i++) {
                line = line sprintf(" %s %.3f (+%.3f)", substr(names[i], 3), (t[names[i]] - t["t_vin"]) * 1e9, (t[names[i]] - last) * 1e9)
                last = t[names[i]]
            }
            print line " ns"
        }' "$out/$run.log"; then
        exit 1
    fi
done
