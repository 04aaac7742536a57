#!/usr/bin/env bash
# Build the template probes t_lv, t_hv and t_wide (and hu_tap beside them) under build/probe/, then
# sign them off with tests/cases/template/probe.toml: drc and abutment (alone, abutted and
# flipped, with hu_tap), lvs, pex and lef. Run from the repo root:
#     bash tests/cases/template/run_probe.sh
# PYTHON and PYTHON_HDL21 name the two venvs' interpreters; JOBS the cores signoff may use.
set -euo pipefail
cd "$(dirname "$0")/../../.."
PYTHON=${PYTHON:-.venv/bin/python}
PYTHON_HDL21=${PYTHON_HDL21:-.venv-hdl21/bin/python}
JOBS=${JOBS:-3}
CASES=tests/cases/template
OUT=build/probe

mkdir -p "$OUT/gds" "$OUT/netlist" "$OUT/lef"
for name in t_lv t_hv t_wide hu_tap; do
    if [ "$name" = hu_tap ]; then cells=cells; else cells=$CASES; fi
    "$PYTHON" -m huvox.draw "$name" --cells "$cells" --out "$OUT/gds/$name.gds"
    "$PYTHON_HDL21" -m huvox.netlist "$name" --cells "$cells" --out "$OUT/netlist/$name.spice"
    "$PYTHON" -m huvox.lef "$name" --gds "$OUT/gds/$name.gds" --netlist-dir "$OUT/netlist" --out "$OUT/lef/$name.lef"
done
"$PYTHON" -m huvox.lef --site --out "$OUT/lef/huvox_site.lef"
signoff run "$CASES/probe.toml" --only drc,abutment,lvs,pex,lef -j "$JOBS"
