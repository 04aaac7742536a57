# huvox

huvox is a cell library for IHP SG13G2 (the kit under `$PDK_ROOT/ihp-sg13g2`) built around a
universal level converter (ULC): one cell that converts a signal up from the 1.2 V domain
(VDDL), down from the 3.3 V domain (VDDH), or blocks it, chosen by two select inputs S1 and
S0. It is a port of a published dual-oxide ULC to SG13G2's thin (`sg13_lv_*`) and thick
(`sg13_hv_*`) devices, for a space electronics group's shuttle. Every cell is drawn by the
project from a text stick diagram (`cells/CELL/layout.stick`) with KLayout's Python API, on
a row template of its own, `huvox_site` (0.48 x 6.30 um, three supplies: VSS and VDDL rails,
a VDDH track); see the tech README in `tech/`.

## Two commands

On a fresh machine of this project's kind (KLayout, Magic, Netgen, ngspice, OpenROAD and the
kit installed, Python 3.11 as `python3.11`):

    make          # builds the library (venvs, GDS, netlists, LEF) and signs it off
    make test     # runs the tests (pytest, the template probes), builds the block and runs signoff

`make views` copies freshly built views from `build/views/` over the committed `netlist/`,
`lef/`, `lib/` and `verilog/` when a change is meant; `make budget` prints each step's time from
the last run. `make kit-comparison` writes `reports/kit-comparison.md`, and `make ulc-circuit`
runs every ULC bench on hu_ulc_1's schematic and extracted netlists at every corner, and
`make ulc-stages` splits its Td_up and Td_down at ss and ss_m40 into stages (`reports/ulc-circuit.md`). `make ranking`
ranks hu_ulc_1's devices by power for the ULC study (`reports/ranking.md`), and `make study` sizes
hu_ulcx_1 by conjugate gradient (`cells/hu_ulcx_1/sizes.toml`, `reports/sizing.md`). Issue 24's
runs of it took about 110 min on 8 cores in all (huvox review table, section Runs); it takes the
points already in `build/study/points.log` when the netlists and the code that made them are
unchanged.

## Models and benches

`make extract` has `signoff extract` write each cell's netlist with parasitics
(`build/extracted/CELL.spice`); `huvox.characterise` simulates those at the locked corners tt
and ss into multi-supply NLDM Liberty (`build/views/lib/huvox_tt.lib`, `huvox_ss.lib`: 5 input
slews x 5 loads, delays at 50 % and slews at 20-80 % of each pin's related supply, pin
capacitance, leakage per state, internal energy per edge and supply; `voltage_map` for VDDL,
VDDH and VSS, `pg_pin` on every cell, `related_power_pin` on every signal pin, and the
level-shifter attributes on the converters). hu_ulc_1 is three-state, on 3 slews x 4 loads, with
one transient per grid point for its VIN, enable and disable arcs (`huvox.characterise_ulc`;
doc/cells.md, section on hu_ulc_1). `huvox.verilog` writes `verilog/CELL.v` with `specify`
delays read from the committed `lib/huvox_tt.lib`, and a `bufif0` for a three-state output. The lsup and lsdn benches (`huvox.benches`:
loads, vin, static, stress, on hu_lsup_1 and hu_lsdn_1) and the ULC benches (loads, vin,
static, stress, modes and power, on hu_ulc_1 in each mode its `pins.toml` selects) are
`[[bench]]` entries that signoff runs on the extracted netlist at every corner;
`huvox.overvoltage` is the thin-oxide stress check that the stress benches run.
A bench fails, printing no figure, when its output crosses before its input or when ngspice finds
the operating point only by its transient fallback on a node that the bench does not name as
floating by design. The static bench is the exception, because a floating gate is judged there by
its current. The ULC loads bench is another: where a mode's output makes no edge through half its
supply, it prints the levels and no delay, so the delay rows fail for want of a value and the
level row fails on its figure. A level beyond a rail counts as an error of that size. The drawer
labels every inner net on Metal1 text, so a layout fault's extraction, whose match fails, still
names the nodes that the ULC benches probe.
`.ci/run` is what CI runs: it installs the apt packages it needs, builds both venvs, runs
`make test` and prints `signoff/pending`.

## The block

`make block` places and routes `huvox_demo` (`block/huvox_demo.v`, written by `huvox.block`)
with OpenROAD on huvox_site: hu_tap columns from `tapcell`, the three supplies on Metal1 with
straps on Metal4 whose via stacks land only in hu_tap, and routing on Metal2 to Metal5. It
streams `build/block/6_final.gds` with KLayout from the cells' GDS, which signoff's `routed`
check runs through the kit's DRC and LVS. `make block-png` draws `build/block/huvox_demo.png`.
`block/README.md` gives the floorplan, the power grid and what the routed check found.

## Sign-off

The project needs the machine's `signoff` command: it is the project's sign-off, configured
in `signoff/huvox.toml`, which includes the locked specification `signoff/huvox.limits.toml`.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the one list of what is not met or not built, `signoff/pending`; `make test`
fails on `SIGNOFF FAIL` and `SIGNOFF ERROR`.

## Layout of the repository

    tech/          rules.py (the kit's rules by name), template.py (huvox_site), README.md
    huvox/         stick.py, draw.py, lef.py, netlist.py (the drawn views);
                   characterise.py, characterise_ulc.py, measure.py, liberty.py, spice.py,
                   verilog.py (the models);
                   benches.py, ulc_benches.py, overvoltage.py (the benches signoff runs);
                   kitcompare.py;
                   stages.py (hu_ulc_1's Td_up by stage);
                   block.py (the block's netlist and its domain and power-grid checks);
                   study/td.py, rank.py, size.py, runs.py (the ULC study: Td verdict, power
                   ranking, sizing and its simulations)
    cells/CELL/    schematic.py (Hdl21), layout.stick, sizes.toml, pins.toml (pins for Liberty;
                   a ULC's select, mode and driver tables for its benches)
    netlist/ lef/  generated views, each with its generator named in its first line
    lib/ verilog/  huvox_tt.lib, huvox_ss.lib (generated) and CELL.v (generated from lib/huvox_tt.lib)
    signoff/       huvox.toml, huvox.limits.toml (locked copy), pending
    reports/       review.md (design-review findings), ci-budget.md (measured step times),
                   kit-comparison.md (generated: huvox's converters beside the kit's),
                   ulc-circuit.md (hu_ulc_1's bench figures on its schematic and extracted netlists),
                   ranking.md (generated: hu_ulc_1's devices by power),
                   sizing.md (generated: the study's sizing of hu_ulcx_1)
    block/         huvox_demo.v (generated), flow.tcl (OpenROAD), stream.py and png.py (KLayout)
    doc/           design_review.rst (cases of the second review)
    benches/       review/ (the design review's decks), ulc_circuit.sh (every ULC bench at tt and ss)
    tests/         test_*.py; cases/ (the project's own inputs), fixtures/, faults/

Schematics are written in Hdl21 with ihp-hdl21, in a venv of their own (`.venv-hdl21`);
everything else runs in `.venv`. Built files go to `build/`, which is never committed.
