# CI budget

Each step of `.ci/run`, measured on a clean clone with an empty HOME: `git clone` of the
commit into a fresh folder beside a copy of the shared folder, then
`HOME=$(mktemp -d) CI=true bash .ci/run`, on this project's machine kind with 8 cores (a CI
machine may have 2). The times are the ones `.ci/run` printed from `build/budget/`
(`make budget`). The table gives the run at commit 5e66c54 (issue 23: the ULC study's ranking and
Td verdict, and the ULC benches in a module of their own), which ended with exit 0 and
`SIGNOFF OPEN` in 964 s (591 tests passed, 2 listed as expected failures, `faults` 7 of 7), with
nothing else running. Issue 23's tests took 8.6 s in all on their own
(`pytest tests/test_study_td.py tests/test_study_rank.py --durations=5`, 41 tests): the
extracted hu_ulc_1's cross-check 6.4 s, the Td stand-in 1.4 s, the inverter stand-in 0.3 s. Its
two faults run only those tests' pure cases. The run at d60d71a (issue 24 done: the sizing's row term, its run's sizes and report) ended with exit 0 and `SIGNOFF OPEN` in 946 s, with nothing else running: pytest 197.5 s (778 tests passed, 2 listed), characterisation 122.4 s and 123.0 s, `signoff run` 434.7 s (spec 204 s, faults 230 s, 7 of 7), block 4.2 s, probes 18.1 s, venvs 16.3 and 18.3 s. The study's tests took 12.9 s on their own (`pytest tests/test_study_objective.py tests/test_study_size.py tests/test_study_runs.py`, 187 tests, on a quiet machine); `make study` itself is not in CI. An earlier run at 99b5664 (issue 24's sizing code and its tests, `make study` not in it) ended with exit 0 and `SIGNOFF OPEN` in 987 s: pytest 201.4 s (726 tests passed, 2 listed), characterisation 128.3 s and 124.6 s, `signoff run` 459.4 s, block 4.4 s. The run at 8c39ca9 (issue 17: hu_ulc_1's models and
its place in the block) ended with exit 0 in 990 s and shared the machine with one single-core
ngspice run and two pytest runs. hu_ulc_1 adds about 120 s to each corner's characterisation,
its 12 grid points taking two rounds of the 8 workers (review R9). The columns after those are the runs at
d5f5718 (issue 22: the characteriser's crossing search, 703 s, beside other runs), ca985ad (issue 16: hu_ulc_1 drawn, its six ULC benches and three
faults under signoff, 671 s), 8505a24
(issue 15: hu_ulc_1's schematic and the ULC benches), 3077374 (issue 9: the block
huvox_demo), eb8fc91 (issue 14: the bench repairs and the LEF pins),
c88986d (issue 8: hu_lsdn_1 drawn,
characterised and benched), 140ac84 (issue 4: the models of hu_lsup_1 and hu_tap) and 8c404f9
(issue 3), for comparison.

The run at 39c0163 (issue 39: the ULC loads bench also drives VIN through hu_ulc_1 in the other
mode and hu_lsup_1 at 45 fF), on the same machine kind with nothing else running, ended with exit 0
and `SIGNOFF OPEN` in 2138 s: pytest 424.8 s (885 tests passed, 2 listed), characterisation 168.6,
168.5 and 171.2 s, `signoff run` 1115.7 s (spec 367 s, faults 748 s, 7 of 7). The run at c944bb1,
whose bench drove VIN through the cells at every load, took 1334 s in faults alone and failed
s0_s1_swap as a bench error.

The run at 9ed523f (issues 39 and 43: hu_ulc_1 at 310 sites, for VIN from the library's cells),
started at 21:51 on the same machine kind with nothing else running, ended with exit 0 and
`SIGNOFF OPEN` in 4821 s (80.4 min), past the 60 minutes: characterisation took 453.8, 442.0
and 400.4 s (2.7 times the run at 39c0163; hu_ulc_1's grid points are the slow ones), pytest
755.5 s (885 tests passed, 2 listed; 1.8 times), and in signoff run spec 924 s (19 of 28 items
passed; ulc_td45 met, 1.9293 ns at ss) and faults 1629 s (7 of 7), against 367 and 748 s at
39c0163. The CI that landed 57a228a (a pending row and this report only) reported a pass in
5106 s. `brief:ci:60_minutes` is listed again. What
would bring it back under: the three corners characterised side by side (each corner's 12
ULC grid points leave 4 of 8 workers idle in their second round) and the slow ULC benches'
runs in fewer, shorter decks; neither was tried.

The run at ed4810b (issue 46: hu_ulc_1's MND6 west of its down driver, and ulc_stress's run at
10 fF), started at 03:36 on the same machine kind with nothing else running, ended with exit 0
and `SIGNOFF OPEN` in 2360 s (39.3 min): characterisation 164.1, 178.6 and 208.4 s, pytest
394.8 s (886 tests passed, 2 listed), `signoff run` 1324.3 s (spec 437 s, faults 887 s, 7 of 7),
probes 20.4 s, block 12.7 s, venvs 19.0 and 21.2 s. The cell has the same 310 sites and 69
devices as at 9ed523f, whose characterisation took 1.9 to 2.8 times as long, so the two runs
differ mostly by the machine's speed on the day. At 9ed523f's speed CI did not end within 60
minutes, so `brief:ci:60_minutes` stays listed.

The first column is the run at 97bb506 (issue 31: hu_ulc_1 with its power-up holds, MND6 and
the up path's new sizes), on the same machine kind with one short pytest run (0.3 s) beside it
at its start. It ended with exit 0 and `SIGNOFF OPEN` in 1397 s: every hu_ulc_1 check and every ulc
row passed at tt, ss and ss_m40, faults 7 of 7, 872 tests passed and 2 listed. Its `spec` took
286 s and `faults` 374 s, against 565 and 721 s at c99e812, which ran on a slower day (the
venvs 29.8 and 42.7 s there, 17.1 and 20.0 s here). The run at ffe6b57, which adds only this
report's column, two review lines and a test's new name, ended the same way in 1408 s (spec
288 s, faults 363 s, 7 of 7).

The second column is the run at c99e812 (issue 30: the third corner, ss_m40, and the latches'
nodeset), on the same machine kind with nothing else running. It ran to its end in 2815 s and
failed: `signoff run` ended in SIGNOFF FAIL because `spec:ulc_overlap` is missed at ss_m40 and
the lock does not list it (faults 7 of 7, 836 tests passed, 2 listed). The third corner adds a
characterisation run and a third pass of every bench, and each ULC run now adds an operating
point from the opposite guess (about 1.3 s on one core). The machine ran slower that day: the
venvs, which do the same work in every run, took 29.8 s and 42.7 s against 16.3 s and 18.3 s
at d60d71a, and the template probes 36.2 s against 18.1 s. An earlier run at ef7a8d8 (2553 s,
characterisation 251.6, 240.3 and 220.9 s, pytest 392.9 s) failed also on the fault
s0_s1_swap, which the first form of the latch check turned into a bench error.

| step | measured at 97bb506 | measured at c99e812 | at 5e66c54 | at 8c39ca9 | at d5f5718 | at ca985ad | at 8505a24 | at 3077374 | at eb8fc91 | at c88986d | at 140ac84 | at 8c404f9 | plan's first estimate |
|------| ------ |------|------|------|------|------|------|------|------|------|------|------| | ------
| apt (make, python3-venv, time; already installed) | 1 s | 4 s | 2 s | 2 s | 3 s | 3 s | 2 s | 2 s | 3 s | 3 s | 2 s | 4 s | 5 min with the venvs |
| .venv (numpy, scipy, klayout, pytest, matplotlib) | 17.1 s | 29.8 s | 17.3 s | 17.9 s | 17.2 s | 17.8 s | 17.5 s | 17.7 s | 17.9 s | 19.1 s | 18.6 s | 20.5 s | (with apt) |
| .venv-hdl21 (hdl21, ihp-hdl21, vlsir, vlsirtools) | 20.0 s | 42.7 s | 19.4 s | 23.7 s | 19.8 s | 22.3 s | 20.3 s | 20.4 s | 20.6 s | 21.0 s | 21.2 s | 21.7 s | (with apt) |
| netlists (hu_tap, hu_lsup_1, hu_lsdn_1) | 0.8 + 0.8 + 0.7 s, and hu_ulc_1 0.9 s | 3.3 + 2.1 + 2.0 s, and hu_ulc_1 1.5 s | 0.9 + 0.7 + 0.7 s, and hu_ulc_1 0.7 s | 0.8 + 0.8 + 0.8 s, and hu_ulc_1 0.9 s | 0.9 + 0.8 + 0.7 s, and hu_ulc_1 0.8 s | 0.8 + 1.1 + 0.9 s, and hu_ulc_1 1.3 s | 0.8 + 0.9 + 0.8 s, and hu_ulc_1 0.8 s | 0.9 + 0.9 + 0.9 s | 0.8 + 0.8 + 0.9 s | 0.8 + 0.8 + 1.0 s | 1.0 + 1.1 s | 0.9 + 0.8 s | 3 min with GDS, LEF, extraction |
| GDS (hu_tap, hu_lsup_1, hu_lsdn_1) | 0.2 + 0.2 + 0.2 s, and hu_ulc_1 0.2 s | 0.4 + 0.3 + 0.3 s, and hu_ulc_1 0.3 s | 0.2 + 0.2 + 0.2 s, and hu_ulc_1 0.2 s | 0.2 + 0.2 + 0.3 s, and hu_ulc_1 0.3 s | 0.2 + 0.2 + 0.2 s, and hu_ulc_1 0.3 s | 0.2 + 0.2 + 0.2 s, and hu_ulc_1 0.2 s | 0.2 + 0.2 + 0.2 s | 0.2 + 0.2 + 0.2 s | 0.2 + 0.2 + 0.2 s | 0.2 + 0.2 + 0.2 s | 0.2 + 0.2 s | 0.2 + 0.3 s | (with netlists) |
| LEF (hu_tap, hu_lsup_1, hu_lsdn_1, huvox_site) | 0.3 + 0.2 + 0.3 + 0.2 s, and hu_ulc_1 0.3 s | 1.0 + 0.6 + 0.5 + 0.6 s, and hu_ulc_1 0.6 s | 0.2 + 0.2 + 0.2 + 0.3 s, and hu_ulc_1 0.2 s | 0.3 + 0.4 + 0.4 + 0.2 s, and hu_ulc_1 0.3 s | 0.2 + 0.3 + 0.3 + 0.4 s, and hu_ulc_1 0.4 s | 0.2 + 0.2 + 0.2 + 0.2 s, and hu_ulc_1 0.2 s | 0.2 + 0.2 + 0.2 + 0.2 s | 0.2 + 0.2 + 0.2 + 0.2 s | 0.2 + 0.2 + 0.2 + 0.2 s | 0.2 + 0.2 + 0.2 + 0.2 s | 0.2 + 0.2 + 0.2 s | 0.2 + 0.2 + 0.2 s | (with netlists) |
| extraction (`signoff extract`, hu_tap, hu_lsup_1, hu_lsdn_1) | 0.8 + 0.8 + 0.8 s, and hu_ulc_1 1.0 s | 1.6 + 1.8 + 2.7 s, and hu_ulc_1 2.1 s | 0.9 + 0.8 + 0.8 s, and hu_ulc_1 0.9 s | 1.0 + 0.8 + 1.1 s, and hu_ulc_1 1.2 s | 0.9 + 1.1 + 1.3 s, and hu_ulc_1 1.1 s | 0.9 + 1.0 + 0.9 s, and hu_ulc_1 1.0 s | 0.9 + 0.8 + 0.9 s | 0.8 + 0.8 + 0.8 s | 0.8 + 0.8 + 1.0 s | 0.9 + 1.0 + 1.0 s | 0.8 + 0.8 s | (inside the design run) | (with netlists) |
| characterisation (`huvox.characterise`: 25 grid points and a leakage run each corner for each cell with an output, 8 workers) | tt 129.1 s, ss 134.6 s, ss_m40 132.1 s (4 cells) | tt 357.2 s, ss 321.1 s, ss_m40 320.0 s (4 cells) | tt 133.7 s, ss 124.5 s (4 cells) | tt 126.6 s, ss 129.1 s (4 cells: hu_ulc_1's 12 points and its leakage and VOUT runs) | tt 9.2 s, ss 9.5 s (3 cells) | tt 8.1 s, ss 8.5 s (3 cells) | tt 7.1 s, ss 7.4 s (3 cells) | tt 7.0 s, ss 7.2 s (3 cells) | tt 7.1 s, ss 7.2 s (3 cells) | tt 7.1 s, ss 7.7 s (3 cells) | tt 3.5 s, ss 3.6 s (2 cells) | not built | 12 min (13 cells x 2 corners) |
| pytest | 269.9 s (872 tests, 2 listed) | 386.0 s (836 tests, 2 listed) | 187.0 s (593 tests) | 192.7 s (552 tests) | 152.7 s (471 tests) | 128.1 s (458 tests) | 118.6 s (369 tests) | 46.8 s (317 tests) | 42.4 s (283 tests) | 35.5 s (226 tests) | 23.4 s (185 tests) | 14.1 s (73 tests) | 3 min |
| template probes (`tests/cases/template/run_probe.sh`) | 16.6 s | 36.2 s | 17.2 s | 18.7 s | 23.7 s | 17.2 s | 13.7 s | 13.1 s | 15.7 s | 18.5 s | 14.5 s | 15.4 s | not in the plan |
| design run of hu_lsup_1 | not in `make test` | not in `make test` | not in `make test` | not in `make test` | not in `make test` | not in `make test` | not in `make test` | not in `make test` | not in `make test` | not in `make test` | 10.3 s | 8.4 s (with its extraction) | not in the plan |
| `signoff run signoff/huvox.toml`, whole, with its faults (2 before issue 16) | 660.9 s (spec 286 s, faults 374 s with 7 faults), SIGNOFF OPEN | 1286.3 s (spec 565 s, faults 721 s with 7 faults), SIGNOFF FAIL on ulc_overlap at ss_m40 | 449.3 s (spec 211 s, faults 239 s with 7 faults) | 463.2 s (spec 211 s, faults 252 s) | 455.0 s (spec 211 s, faults 243 s) | 454.2 s (spec 200 s with the six ULC benches, faults 253 s with 5 faults) | 30.9 s | 31.0 s | 28.7 s | 30.8 s | 18.1 s | 10.6 s (1 fault) | 30 min with faults |
| block | 5.4 s (OpenROAD) + 0.2 s (stream) | 8.3 s (OpenROAD) + 0.2 s (stream) | 4.2 s (OpenROAD) + 0.2 s (stream) | 4.3 s (OpenROAD, with hu_ulc_1) + 0.1 s (stream) | 1.4 s (OpenROAD) + 0.2 s (stream) | 1.3 s (OpenROAD) + 0.2 s (stream) | 1.3 s (OpenROAD) + 0.2 s (stream) | 1.3 s (OpenROAD) + 0.1 s (stream) | not built yet | not built yet | not built yet | not built yet | 5 min |
| **whole `.ci/run`** | **1397 s**, exit 0 | **2815 s**, exit 2 | **964 s** | **990 s** | **703 s** | **671 s** | **227 s** | **154 s** | **150 s** | **150 s** | **121 s** | 97 s | 60 min |

The block step is `make block`: the netlist check, the OpenROAD flow (`block/flow.tcl`: floorplan,
taps, power grid, placement, routing with 0 violations), the power-grid check and the KLayout
stream; its 1.3 s is the OpenROAD flow alone, as the Makefile times it, and the stream took
0.13 s. On 2 cores (`taskset -c 0,1`, on the tree of 3077374) the OpenROAD flow took 1.50 and
1.65 s in two runs; a first run, right after the clean-clone CI run, took 11.7 s, for a reason
not found. The routed check inside `signoff run` took 6 s (its own line).

The same run on a clean clone of c68f334, issue 4's last code commit (three more bench
tests), ended with exit 0 and `SIGNOFF OPEN` in 128 s: characterisation tt 5.0 s and ss 4.3 s,
pytest 29.1 s (188 passed, 1 listed as an expected failure), `signoff run` 14.9 s, design run
7.1 s, probes 14.0 s, venvs 18.2 and 25.9 s, extraction 1.2 and 1.3 s.

After c68f334 the design run of hu_lsup_1 left `make test`: the lsup benches that signoff runs
measure the same delays and levels (loads) and the 1.0 V input (vin), so its row above is history.

Within the whole `signoff run` at c88986d (from its own lines): spec 25 s (the eight lsup and lsdn
benches at both corners, the loads benches at four loads), abutment 7 s, drc 7 s, arcs 9 s, logic
6 s, faults 5 s, every other check 1 s or less; the checks run side by side.

Within the whole `signoff run` at 140ac84 (from its own lines): spec 11 s (the four lsup
benches at both corners, lsup_loads at four loads), drc 6 s, abutment 6 s, logic 6 s, arcs 6 s,
faults 6 s (cut_cross_coupled_layout: `make gds` and lvs on the patched copy;
cut_cross_coupled: `make gds` and the lsup_static row), every other check 1 s or less; the
checks run side by side, so these do not add up to the whole. The apt step found its packages
installed already; a machine without them downloads them, which was not timed.

On 2 cores of this machine (`taskset -c 0,1`, on the tree of 140ac84 with its build in place):
`huvox.characterise --jobs 2` took 13.9 s at tt and 12.6 s at ss, and wrote a Liberty file equal
to the 8-worker one past its first lines (compared with `diff`); a whole `signoff run
signoff/huvox.toml` took 40.5 s (its own lines: spec 30 s, abutment 19 s, logic 19 s, drc 18 s,
arcs 18 s, faults 10 s). signoff sized its own parallel work from the 8 cores it counts, so the
2-core run oversubscribed them. The whole `.ci/run` was not run on 2 cores.

On 2 cores (`taskset -c 0,1`, on the tree of c88986d with its build in place), `huvox.characterise
--corner tt --jobs 2` for the three cells took 21.6 s and wrote a Liberty file equal to the
8-worker one past its first lines (compared with `diff`); the ss corner and the whole `.ci/run`
were not run on 2 cores.

## ULC benches (issue 15, not in CI)

`make ulc-circuit` at 016c22f ran the 18 ULC bench jobs on hu_ulc_1's schematic netlist in
87 s on 8 cores, one ngspice thread a job. Each job's time on its own core: loads 11 to 13 s
at each load, vin 34 s (tt) and 29 s (ss), static 13 s, stress 50 s (tt) and 52 s (ss), modes
64 s (tt) and 61 s (ss), power 18 s (tt) and 16 s (ss). The ULC tests added about 72 s to
pytest (two power runs of the second calculation and the never-converting vin run). On 2 cores
the benches were not timed; that comes with their `[[bench]]` entries.

## hu_ulc_1 under signoff (issue 16)

Within the whole `signoff run` of the clean-clone run at ca985ad (8 cores, from its own lines):
spec 200 s (the eight lsup and lsdn benches and the six ULC benches, at tt and ss, the loads
benches at four loads), faults 253 s (5 faults; s0_s1_swap reruns ulc_levels' eight loads runs
and hv_to_lv_stress the two ulc_stress runs on patched copies), abutment 16 s, arcs 11 s,
routed 6 s, logic 6 s, drc 5 s, every other check 1 s or less; 454 s in all, since faults runs
after spec.

On 2 cores (`taskset -c 0,1 signoff run signoff/huvox.toml`, whole, in the same clean clone
after its CI run, with its build in place): 13 min 47 s (827 s), ending `SIGNOFF OPEN`; spec
582 s, faults 244 s, arcs 37 s, logic 33 s, routed 33 s, abutment 29 s, drc 23 s. signoff sized
its parallel work from the 8 cores it counts, so the 2 cores were oversubscribed. Each ULC
bench run's time there, from its run folder's creation to its log's last write: loads 25 to
27 s at each load and corner, vin 73 s (tt) and 62 s (ss), static 33 and 34 s, stress 114 and
115 s, modes 150 and 147 s, power 39 and 39 s. The other steps of `.ci/run` were not run on 2
cores; with them at their 8-core times the whole would be about 671 - 454 + 827 = 1044 s,
17 min, inside the 60 minutes, but that sum was not measured.

`signoff run signoff/huvox.toml --only faults` is far slower than the whole run (1260 s on the
tree of ca985ad before its commit, 8 cores): with spec not in the run, it first runs the whole
spec as its clean reference, one bench at a time. While working, run the whole command instead.

benches/ulc_circuit.sh (the script of `make ulc-circuit`) ran the 18 ULC bench jobs on the
extracted netlist of dae35b6's layout with six jobs at once on 8 cores: loads 33 to 51 s a job,
vin 96 and 132 s, static 38 and 64 s, stress 189 and 184 s, modes 245 and 227 s, power 44 and 76
s (tt and ss). `make ulc-stages` took 42.7 s (three transients in series on one core); at
d62a0b9, with both paths and both edges at ss and ss_m40 (24 transients, two jobs), 171.7 s.
`make ulc-circuit` at d62a0b9 ran its 54 jobs (27 a netlist, three corners) one a core on 8
cores in 514 s; neither is part of CI.
