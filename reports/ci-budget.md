# CI budget

Each step of `.ci/run`, measured on a clean clone with an empty HOME: `git clone` of the
commit into a fresh folder beside a copy of the shared folder, then
`HOME=$(mktemp -d) CI=true bash .ci/run`, on this project's machine kind with 8 cores (a CI
machine may have 2). The times are the ones `.ci/run` printed from `build/budget/`
(`make budget`). The table gives the run at commit 8c404f9 (issue 3: hu_lsup_1 drawn), which
ended with exit 0 and `SIGNOFF OPEN`; the column before it is the run at 79f2cd0 (issue 2),
for comparison.

| step | measured at 8c404f9 | at 79f2cd0 | plan's first estimate |
|------|---------------------|------------|-----------------------|
| apt (make, python3-venv, time; already installed) | 4 s | 1 s | 5 min with the venvs |
| .venv (numpy, scipy, klayout, pytest, matplotlib) | 20.5 s | 16.4 s | (with apt) |
| .venv-hdl21 (hdl21, ihp-hdl21, vlsir, vlsirtools) | 21.7 s | 19.8 s | (with apt) |
| netlists (hu_tap, hu_lsup_1) | 0.9 + 0.8 s | 0.8 s | 3 min with GDS, LEF, extraction |
| GDS (hu_tap, hu_lsup_1) | 0.2 + 0.3 s | 0.2 s | (with netlists) |
| LEF (hu_tap, hu_lsup_1, huvox_site) | 0.2 + 0.2 + 0.2 s | 0.3 s | (with netlists) |
| pytest (73 tests) | 14.1 s | 8.0 s (57 tests) | 3 min |
| template probes (`tests/cases/template/run_probe.sh`) | 15.4 s | 13.8 s | not in the plan |
| design run of hu_lsup_1 (`make design`: `signoff extract`, then `benches/design/run_lsup.sh`, 4 ngspice transients) | 8.4 s | not built | not in the plan |
| `signoff run signoff/huvox.toml`, whole, with 1 fault | 10.6 s | 6.3 s | 30 min with faults |
| characterisation | not built yet | not built yet | 12 min |
| block | not built yet | not built yet | 5 min |
| **whole `.ci/run`** | **97 s** (`time`: 1 min 37.0 s) | 67 s | 60 min |

Within the whole `signoff run` at 8c404f9 (from its own lines): drc 7 s, abutment 6 s,
faults 3 s (cut_cross_coupled_layout: the patched copy rebuilt with `make gds` and its lvs
run), every other check 1 s or less. The apt step found its packages installed already; a
machine without them downloads them, which was not timed. No run was made on 2 cores.
