# CI budget

Each step of `.ci/run`, measured on a clean clone with an empty HOME: `git clone` of the
commit into a fresh folder beside a copy of the shared folder, then `HOME= CI=true bash .ci/run`
(at commit 8eaf3ba also with the environment cut to PATH, PDK_ROOT and PDK by `env -i`), on
this project's machine kind with 8 cores (a CI machine may have 2). The times are the ones
`.ci/run` printed from `build/budget/` (`make budget`). Both runs ended with exit 0 and
`SIGNOFF OPEN`. The table gives the run at commit 79f2cd0; the run at 8eaf3ba (46 tests) took
67 s too; no step differed by more than 1.3 s (pytest, which had 11 tests fewer).

| step | measured | plan's first estimate |
|------|----------|-----------------------|
| apt (make, python3-venv, time; already installed) | 1 s | 5 min with the venvs |
| .venv (numpy, scipy, klayout, pytest, matplotlib) | 16.4 s | (with apt) |
| .venv-hdl21 (hdl21, ihp-hdl21, vlsir, vlsirtools) | 19.8 s | (with apt) |
| netlists (hu_tap) | 0.8 s | 3 min with GDS, LEF, extraction |
| GDS (hu_tap) | 0.2 s | (with netlists) |
| LEF (hu_tap, huvox_site) | 0.3 s | (with netlists) |
| pytest (57 tests) | 8.0 s | 3 min |
| template probes (`tests/cases/template/run_probe.sh`: draw, netlist, LEF, signoff drc, abutment, lvs, pex, lef of t_lv, t_hv, hu_tap) | 13.8 s | not in the plan |
| `signoff run signoff/huvox.toml`, whole | 6.3 s | 30 min with faults |
| characterisation | not built yet | 12 min |
| block | not built yet | 5 min |
| **whole `.ci/run`** | **67 s** (wall clock, `time`: 1 min 7.5 s) | 60 min |

Within the whole `signoff run` (from its own lines): drc 5 s, abutment 5 s, every other
check under 1 s; no fault is listed yet, and only hu_tap is drawn. The apt step found its
packages installed already; a machine without them downloads them, which was not timed.
