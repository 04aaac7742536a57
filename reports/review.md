# huvox review table

Each finding of the plan's design review (huvox design review, R1 to R12), the test or run
that shows it, and its state. "Open" means the part it concerns is not built yet; its rows
stand in `signoff/pending`. The second review's cases are in the huvox design review's
second-review page (doc, cases 1 to 3), and they follow R12 in this table, with the study
review's findings S1 to S5 after them, and the corner review's C1 to C4 last.

| id | finding | test or run that shows it | state |
|----|---------|---------------------------|-------|
| R1 | down-path PMOS between VOUT and VDDL | hu_ulc_1 reaches VOUT in down mode only through the thick NMOS pass switch MND5 (gate DNEN at VDDH); its schematic holds no PMOS with a terminal on VOUT other than the up path's MPU4 at VDDH. `ulc_levels` and `ulc_td45` measure both modes: `loads` at 10, 45, 90 and 200 fF. The second review's case 1 ran the plan's pass-switch path: a thick pull-up in the VDDH NWell never brought VOUT back up, one in an NWell at VDDL did | shown on the extracted netlist (issue 31 run below): both modes' levels within 0.17 % of their rail at every load and corner (ulc_levels met); MND6, added to the down path, is a thick NMOS, so no PMOS joins VOUT to VDDL still; Td_down at 45 fF 0.862 ns at tt, 1.700 ns at ss and 1.590 ns at ss_m40, and ulc_td45 is met at every corner (1.774 ns at ss, Td_up) |
| R2 | both drivers on during a select change | hu_ulc_1's enable shifters are set only while the other driver's inverted enable is high (break-before-make). `ulc_modes` measures the time both drivers conduct (an enable node 0.3 V past its off level) over the 12 ordered select changes with VIN low and at VDDH, and adds any conduction during the VDDH-first ramps; `ulc_stress` runs the same changes with 200 fF on VOUT. The overlap measure's tests (`tests/test_benches_ulc.py`: no overlap, exactly 1 ps, the drivers swapped, 0.29 and 0.31 V) | shown on the extracted netlist (issue 31 run below): overlap_ps 0 at tt, ss and ss_m40; lv_max_v 1.3035 V at tt (MNDC, Vgs, at a select edge), 1.206 V at ss, 1.181 V at ss_m40. The first layout arrangement read 3.1 us at tt, all of it the up driver conducting in the VDDH-first ramps with VDDL at 0, from UPENB's coupling to DNEN; the drawn arrangement moves UPENB away (reports/ulc-circuit.md, layout findings) |
| R3 | planted faults aimed at checks that cannot see them | `faults` check: s0_s1_swap against `spec:ulc_levels`, cut_cross_coupled against `spec:lsup_static`, one entry per target; cut_cross_coupled_layout (layout only) against `lvs` | shown (issue 16 run below, `faults` 5 of 5): s0_s1_swap (S1 and S0 exchanged in the schematic, its netlist and the stick; `lvs` still matches) caught by `spec:ulc_levels`, 175 % at tt and 177.8 % at ss against 10 %: the "up" key now selects down mode, whose VOUT ends at VDDL (64 % short of VDDH), and the "down" key up mode, whose VOUT reaches VDDH (175 % past VDDL), the worse of the two. For this the ULC loads bench prints the levels and no delay where an output makes no edge through half its supply (`tests/test_benches_ulc.py::test_an_output_stuck_at_the_wrong_rail_gives_levels_and_no_delay`); before, it stopped with no figure and the fault read as not caught (the whole run at f0ed7c1). cut_cross_coupled_layout caught by `lvs`; cut_cross_coupled (both views: MP2's gate on a net of its own, NG; `lvs` still matches) caught by `spec:lsup_static`, 2.55 uA at tt against 1 uA (4.03 uA before the drawer's narrower gate extensions of issue 16), while the output still swings. The static bench runs a transient through A low, high, low, so a floating gate keeps what the edges left on it; ngspice finds the operating point only by its transient fallback there, and the static bench measures from that start, printing `op_fallback = 1` and the node. The loads, vin and stress benches refuse such a start unless the bench names the node as floating by design (`tests/test_benches.py::test_floating_gate_fails_loads_vin_and_stress`) |
| R4 | block PDN on Metal2 shorts the cells' VSS jumpers | hu_tap keeps Metal2 tracks 1 to 3 free of metal (its only Metal2 is the VSS jumper on track 0): `tests/test_draw.py::test_hu_tap_carries_the_template` counts one Metal2 shape. In huvox_demo the straps are on Metal4 over the hu_tap columns, tapcell's checkerboard is completed to a hu_tap in every row of each column, and the Via1 to Via3 stacks land on hu_tap's tracks 1 to 3; `huvox.block pdn` fails the build if any of the grid's Metal2 overlaps another cell (`tests/test_block.py`, 1 nm over fails, an edge that only touches passes); `tests/test_block_flow.py` runs the flow with the straps one hu_tap width off (`tests/faults/pdn_off_tap.patch`) and the check fails. A one-off run of that moved grid through `routed` (not in CI) still matched in LVS and added four M2.b errors beside the taps, so with these cells the hazard shows as Metal2 spacing rather than a short | shown on huvox_demo with hu_ulc_1 (issue 17 run below): the grid's Metal2 lies only in hu_tap, 0 routing violations, `routed` LVS 342 devices match, `routed` DRC holds no Metal2 error (its 6 errors are TGO.e and NW.b at gaps between cells, which need the filler cells). The block is three tap pitches of 240 sites wide, so a hu_ulc_1 (231 sites) fits between two hu_tap columns, and the Metal4 straps over those columns never cross it |
| R5 | device-power cross-check off by C V^2 f | the ranking's cross-check test (comes with the study) | open: `brief:study:ranking` pending |
| R6 | `[[rebuilt]]` against views written over the committed ones | `make` writes netlists and LEF to build/views/ and never over netlist/ or lef/; `signoff run signoff/huvox.toml --only rebuilt` passed on lef/hu_tap.lef, lef/huvox_site.lef, netlist/hu_tap.spice (3 of 3). One run with lef/hu_tap.lef edited outside its generator (a sed command moved the VDDH rectangle's top from 0.780 to 0.770) failed: "lef/hu_tap.lef: differs from build/views/lef/hu_tap.lef"; the file was then restored and the check passed again. Verilog's delays from the committed Liberty come with issue 4 | shown for LEF, netlists, Liberty and Verilog: issue 4 adds `[[rebuilt]]` for lib/*.lib (built by huvox.characterise into build/views/lib/) and verilog/*.v (huvox.verilog reads its specify delays from the committed lib/huvox_tt.lib, never the fresh one). One run with lib/huvox_tt.lib's !A leakage edited from 20.0399 to 21.0399 failed `rebuilt` ("1 entries differ ... hu_lsup_1/leakage_power/value (21.0399 against 20.0399)"), one with verilog/hu_lsup_1.v's rise delay edited from 0.7924 to 0.7925 failed ("differs from build/views/verilog/hu_lsup_1.v"); both files were restored and `rebuilt` passed. hu_ulc_1's Verilog (issue 17) is a bufif0 with six-delay enable paths, its delays read from the committed lib/huvox_tt.lib; `rebuilt` 16 of 16 (issue 17 run below) |
| R7 | ThickGateOx islands break TGO.e | `tech/template.py` draws the hv band's ThickGateOx as one full-width band and the drawer raises every ThickGateOx column from inside it (TGO.f below the band's top), so no island is drawn; TGO.b/TGO.c/TGO.d set the band's top edge (`tests/test_template.py`) | shown on the probe cells and on hu_lsup_1 (runs below): hu_lsup_1's two groups of four 0.56 um hv NMOS each stand under a column that rises from the hv band, 0.9 um of empty columns from its thin inverter, and are clean in `drc` and `abutment`; the probe run found two limits the plan had not (the lv column's top half of TGO.e below the top edge, and half of TGO.e from the side edges), now template values. hu_lsdn_1 (issue 8) stands MN0, MP0/MN1 (hv PMOS in the lv band over hv NMOS), MN2 and the lv-band hv PMOS MP1/MP2 under one merged column, 0.72 um of empty columns from its thin inverters, clean in `drc` and `abutment`. hu_ulc_1 (issue 16) raises columns over its thick devices in the lv and p bands and merges neighbouring columns, clean in `drc` and `abutment` (issue 16 run below) |
| R8 | overvoltage limit equal to the ff supply | the overvoltage check's tests (`tests/test_overvoltage.py`: 1.33 V fails, 1.31 V passes; a 20 ps spike at 1.40 V over a settled 1.20 V shows in `lv_max_v` and not in `lv_settled_v`; two devices of unequal stress in both orders; a garbled netlist fails; a netlist with no thin device stops with exit 3 and says so) | shown at tt and ss: `lsup_stress` prints both figures; hu_lsup_1's `lv_max_v` is 1.243 V at tt (X1, the thin PMOS, Vds on A's falling edge, AB dipping about 40 mV below VSS) and `lv_settled_v` 1.200 V; the row holds the transient maximum. hu_lsdn_1's `lsdn_stress` is 1.270 V at tt and 1.149 V at ss (extracted; X4, the thin PMOS MP3, from its gate N2 to its VDDL terminal as A rises and N2 dips below VSS), `lv_settled_v` 1.200 V; its design keeps every thin gate off the nodes that A's edges kick (doc/cells.md, hu_lsdn_1). The kit's own sg13g2_LevelDown (less its XDN diode) reaches 1.654 V at tt on its lv inverter under the same bench (reports/kit-comparison.md). The ff corner's split waits for that corner. hu_ulc_1 on its extracted netlist (issue 16 run below): `ulc_stress` 1.304 V at tt (MNDC, Vgs, a select edge) and 1.206 V at ss, settled 1.200 and 1.080 V; on its schematic netlist 1.284 and 1.170 V |
| R9 | ULC characterisation over its CI share | measured characterisation time (`reports/ci-budget.md`) | shown (issue 17): hu_ulc_1 is characterised on 3 slews by the 4 specified loads, with its VIN arcs in both modes, its 8 enable and 8 disable arcs and both VIN levels in one transient per grid point (32 select and VIN changes), 12 transients a corner plus one leakage and one VOUT-capacitance run. `make lib` for all four cells took 133 s at tt and 150 s at ss on 8 workers beside other jobs (issue 17 run below); the clean-clone figures are in the CI budget. signoff's arcs check matched every table it drew within 1 % (enable arcs 891 to 1916 ps, e.g. 1916 ps against 1930 ps) |
| R10 | hv band and a 0.9 um hv PMOS | the template computes the hv band's PMOS finger from pSD.d1, pSD.i1 and NW.c1: exactly 0.69 um (`tests/test_template.py::test_edges_by_hand`); the band split is kept, since moving the p band only trades width between the two NWell bands (the tech README, section "The band split") | shown: a 0.69 um hv PMOS in the hv band is clean in drc and abutment in probe cell t_hv and in hu_lsup_1 (its output PMOS MP3), runs below; hu_lsdn_1 puts no device in the hv band (none of its PMOS has its source at VDDH) and routes AB and N1 there |
| R11 | hv NWell cut at the cell edge fails NW.e1 alone | the template runs both NWells and the hv band's ThickGateOx 0.31 um past the bottom edge (and the lv NWell 0.39 um past the top edge, for NW.e); `signoff run ... --only drc` on a cell laid alone between two hu_tap cells: no violation; `tests/test_template.py::test_lone_cell_well_past_the_bottom_edge` fails an overhang 5 nm short of NW.e1 | shown on hu_tap, hu_lsup_1 and hu_lsdn_1 (`drc`, runs below) |
| R12 | does a layout-only hv->lv patch still extract? | the `faults` check with hv_to_lv_lvs and hv_to_lv_stress (tests/faults/hv_to_lv.patch: MND0, the down input stage's thick NMOS on VIN, drawn thin in the stick only) | shown (issue 16 run below): hv_to_lv_lvs caught by `lvs` (sg13_lv_nmos 6 in the layout, 5 in the schematic; port VIN has a thin gate); hv_to_lv_stress caught by `spec:ulc_stress`, 3.3 V at tt and 3.0 V at ss against 1.32 V. The extraction of a layout whose match fails is written, but only nets labelled in the top cell keep their names, so at f0ed7c1 the stress bench stopped ("no sg13_hv_pmos ... between VDDH and upn2") and the fault read as not caught. The drawer now labels every inner net on Metal1 text (a label Magic does not make a port; the LEF writer keeps such nets in OBS and refuses a label that names no net of the schematic: `tests/test_lef.py`) |
| case 1 | entering down mode with VOUT at VDDH | hu_ulc_1's DRV holds only thick devices (MPD4 in an NWell at VDDL, MND4, MND5); `ulc_stress` charges 200 fF on VOUT to VDDH in up mode and enters down mode directly and through 00 and 11, each with VIN at VDDH then toggling | shown on the extracted netlist (issue 16 run below): that run's lv_max_v 1.293 V at tt and 1.187 V at ss, on the select NMOS MNDC and MNUC at a select edge, not on the down path; on the schematic netlist 1.270 and 1.151 V |
| case 2 | VDDH up before VDDL | the detector MPK1, MPK2, MNK drives DET to VDDH while VDDL is absent, and MNKU, MNKD clamp both shifters off; `ulc_modes` and `ulc_stress` ramp VDDH over 10 us with VDDL at 0, then VDDL, then the selects in both orders, plain and with each enable latch's cross-coupled PMOS 5 % wider on either side | shown on the schematic netlist (`make ulc-circuit` at 016c22f, schematic netlist): no driver conducts while VDDL is at 0 (ramp_on_ps 0 in all 6 ramp runs at each corner), lv_max_v 1.205 V at most; the detector's current with VDDL present is 0.223 uA at tt (the stand-in drew 0.997 uA). With 10 ns ramps the enables lagged VDDH by 0.5 V below 1.3 V (a one-off probe deck, reports/ulc-circuit.md). On the extracted netlist (issue 16 run below): ramp_on_ps 0 in every ramp run at both corners, lv_max_v 1.205 V at most at tt; the detector's current 0.229 uA at tt |
| case 3 | VOUT read by a receiver of one domain | `huvox.block check` takes a cell with a [select] table as a ULC used in both modes and lets its VOUT drive only a block port, a ULC's VIN or the VDDH-related input of an HL converter (`tests/test_block.py`: VOUT into hu_lsup_1's A and into a ULC's S0 fail; into hu_lsdn_1, a ULC's VIN and a port pass; garbled and missing pins.toml fail) | shown: huvox_demo holds two hu_ulc_1 in opposite modes, whose shared VOUT net feeds the second's VIN and hu_lsdn_1's A, and passes the check and `routed` LVS (issue 17 run below). A VOUT used in one mode only is not told apart: the check treats every ULC VOUT as used in both |
| S1 | ranked devices moved thick fail Td at ss and save 1 % | `make ranking` (huvox.study.rank on the extracted netlist at tt, 45 fF, up, 00, down, up, 11 with VIN at 50 MHz); its tests (`tests/test_study_rank.py`: rank order both ways, the half-share threshold met, short and past, fingers gathered, a finger that fits two devices, the cross-check bound, an inverter against C V^2 f); `make study` sizes every thin-or-thick choice over the set, and its choice is tested with unequal objectives both ways and a missed row never chosen (`tests/test_study_size.py`) | shown (issue 23 and issue 24 runs below): MND3 and MPD3 draw 1.032 uW, 94.3 % of the thin devices' 1.094 uW, out of 29.07 uW. At hu_ulc_1's widths MND3 thick puts Td_down at ss to 3.160 ns, MPD3 thick 2.691 ns and both 3.050 ns, for 0.2 to 0.7 % less power. Sized, MPD3 thick met the 1.9 ns aim only with the down path near 2.9 times its width, at 37.78 uW (objective 2.161); MND3 thick and both thick reached the down widths' bound of 3 and still gave Td_down 2.265 and 2.148 ns at ss, past the row. The study kept both thin (reports/sizing.md): on SG13G2 the ranked thick move does not pay |
| S2 | a tt objective sizes the up path past its ss row | `huvox.study.td` gives Td = max(Td_up, Td_down) at 45 fF from the ULC loads bench's own deck, ss by default (`tests/test_study_td.py`: either mode and either edge the larger, equal values, a missing edge, NaN, zero or negative, an unparsed file; the td_min fault); the study takes Td at ss and P at tt, adds a row term that holds each mode's Td at ss to the ulcx_td45 limit less 5 % (`tests/test_study_objective.py`: zero at the aim, just past it, either mode past in both orders, a missing or garbled figure), and checks every ulcx row at tt and ss before it writes sizes (`tests/test_study_runs.py`: a stand-in that misses the row writes none) | shown (issue 24 run below): along every width times 1.25, 1.5 and 2, P/P0 + Td/Td0 alone only grows (2.0012, 2.0295, 2.1288 against 2.0) while Td falls towards the row, so without the row term the study's end would miss it, as the stopped run at 1f7bbfa did (2.092 ns). With it the all-thin sizing ends at Td_up 1.895 and Td_down 1.897 ns at ss, 1.082 and 1.171 ns at tt, and every ulcx row is met at tt and ss on the sized netlist (loads at 45 fF: 1.896 ns at ss). The design aim of 95 % of the row is this project's, not the paper's |
| S3 | no width group can grow; the start sits on the transform's bound | the transform's tests (`tests/test_study_size.py`: both bounds, just past each, the start strictly inside, the round trip); the finger scaling and nf = ceil(W / the template's finger limit) just below, at and past a limit; the width put on the 5 nm grid (`tests/test_study_runs.py`); a difference step that would pass the upper bound goes down instead (`tests/test_study_objective.py`) | shown for the study (issue 24 run below): the all-thin widths grew to up_n 1.418, up_p 1.447 and fell to down_n 0.876, down_p 1.102 times hu_ulc_1's, so MNU1 takes 9 fingers of 0.53 um and MPU3A 2 of 0.5 um (cells/hu_ulcx_1/sizes.toml). The thick choices with MND3 pressed the down widths to the bound of 3, where the first run's 1 % step went past it and failed them; the step now goes down there. The drawn hu_ulcx_1 and its LVS come with issue 25 |
| S4 | CG returns the baseline unchanged and reports success | the Td verdict reads the loads bench's figures unrounded, in process (`tests/test_study_td.py::test_one_picosecond_shows`); CG fails on nit = 0 (a flat stand-in), a NaN or an end no lower than the start (`tests/test_study_size.py`), the gradient is the study's own 1 % difference of each width through the transform; the report's second calculation is a central difference of half the step | shown (issue 24 run below): every choice made iterations (all thin nit 8, nfev 25, scipy's warnflag 1, maxiter reached; MPD3 thick nit 4, nfev 37, warnflag 2, precision loss in the line search; MND3 thick nit 8, nfev 15; both thick nit 8, nfev 16), and the all-thin objective fell from 5.087 (2.0 and a row term of 3.087) to 1.972. At the chosen design the slope in the up NMOS variable is 0.0619 by the forward difference and 0.0576 by the central one, 7.5 % apart |
| S5 | evaluations cost 30 s, not 2.3 s; the study cannot live in CI | `make ranking` and `make study` are outside `make test`; CI runs the ranking only on a short stretch and the study's tests on stand-ins | shown (issue 24 run below): one point (P over the ranking's sequence at tt, 47 s, and the loads bench at ss, 25 s) takes about 72 s on one core; the study simulated 467 points in about 111 min on 8 cores over four invocations that took up each other's points log (`--resume`) |
| C1 | the slowest corner, ss at −40 °C, was not specified | the specification's third corner ss_m40 (ss models, 1.08 V and 3.0 V, −40 °C); the benches, the characteriser, the kit comparison and the study take every corner from it and the kit's sections by process (`tests/test_spice.py`, `tests/test_cold_corner.py`: a corner of a new name and a known process runs, the process nokit fails with its name); `signoff run` measures every row at ss_m40 and lib/huvox_ss_m40.lib is checked by liberty, logic and arcs | shown in part (issue 30 runs below): every lsup and lsdn row met at ss_m40 (lsdn_td45 1.383 ns, lsup_vin_convert 1.0 V at its limit); hu_tap, hu_lsup_1, hu_lsdn_1 and hu_ulc_1 pass liberty, logic and arcs at ss_m40; ulc_td45, missed at ss_m40 (2.625 ns, Td_down) and at ss (2.209 ns), is met since issue 31 (1.618 and 1.774 ns at d62a0b9); ulc_overlap, missed at ss_m40 on the layout of dae35b6 (6.90 µs of ramp_on, the enables' lag while VDDH ramps with VDDL at 0), is 0 at every corner since the power-up holds MPUE and MPUF (`make ulc-circuit` at b202291: UPENB's largest lag 0.253 V at ss_m40 on the extraction, against the benches' 0.3 V; reports/ulc-circuit.md, "The up enables while VDDH ramps"); the down path's stage split at ss_m40 is `make ulc-stages` at b202291 and d62a0b9 (DRV's rise through MPD4 took 1.27 ns of Td_down's 2.63 ns; with MND6 DRV rises 0.13 ns after VIN; "Where Td goes") |
| C2 | the baseline was sized without its wiring | `make ulc-stages` times every stage of both paths at ss and ss_m40 on the extraction, with all wiring and with each critical net's wiring dropped, and `python -m huvox.stages --net-caps` sums each net's extracted capacitance (tests/test_stages.py: stages out of order on both paths, DRV rising ahead of DNB through MND6, a missing probe, a hand-summed netlist in tests/cases/stages, a garbled value and an unknown net fail). The cell was re-sized on its own extraction at both slow corners rather than re-laid: MND6 for the down path, and MPU2, MPU1, a seventh MNU1 finger and a fourth MPU0 finger for the up path | shown in part (issue 31 run below): ulc_td45 met at every corner on the extraction of d62a0b9, 1.050 ns at tt, 1.774 ns at ss and 1.618 ns at ss_m40, within the study's 1.9 ns; each critical net's capacitance before and after is in reports/ulc-circuit.md, "Where Td goes" (U1 4.01 to 4.28 fF, DNB 6.30 to 4.45 fF, DRV 3.38 to 2.88 fF). Open: the floorplan was not re-ordered, and the cell is 249 sites against the 231 it was to keep to ("Area") |
| D1 | a ramp's Td hides a real edge's tail | `ulc_loads` at 45 fF also drives VIN from hu_ulc_1 in the other mode and from hu_lsup_1; hu_ulc_1 grew to 310 sites | met: ulc_td45 1.925 ns at ss (`make ulc-circuit`, extraction) |
| D2 | STA through hu_ulc_1 read as a bound | the models paragraph of the cell descriptions says it is none and gives the up-mode shortfall | shown: tdr_up 0.649 ns at tt, 45 fF, against the tables' 0.395 ns |
| D3 | a VIN edge at 10 fF kicks DNB past VDDL | `ulc_stress` runs down mode with 10 fF on VOUT; MND6 sits west of the down driver, so DNB's run beside VIN is short | met: 1.2768 V at tt (extraction) |
| C4 | bistable cells without an operating point at the cold corner | every ULC run (benches, characteriser, stress, ranking) gives the enable shifters' and converters' latch nodes the state that the selects and VIN set at time 0 as a `.nodeset`, solves the operating point again from the opposite guess, and fails unless both solutions agree within 10 % of each node's supply; the transient fallback is still refused. Tests: `tests/test_cold_corner.py` (without the nodeset the extraction's operating point at ss_m40 fails: by the transient fallback on the layout of dae35b6, by a failed dynamic gmin stepping on that of d62a0b9; with it the inputs' state is found from either guess, so a nodeset of the opposite state is corrected by the solve; a ring of two inverters, which holds either state, fails; a floating gate in hu_ulc_1 (MPD2's gate cut from D1 in a copy of its schematic netlist) fails at tt and ss_m40), `tests/test_spice.py` (two solutions just inside and past the margin in both orders, a missing or garbled solution table, a missing node, the opposite deck), `tests/test_benches_ulc.py` (the guesses for each select key and VIN, both modes), `tests/test_overvoltage.py` (the stress check's --nodeset). A first form held the operating point to the inputs' state; under it the fault s0_s1_swap, whose cell is in down mode under the up selects, stopped the loads bench with no figure, and the faults check counted it not caught (clean-clone run at ef7a8d8) | shown (issue 30 runs below): every ULC bench ran at ss_m40 with op_fallback 0; the tt and ss figures are those of the runs before the nodeset (ulc_td45 2.20896 ns at ss, ulc_stress 1.3036 V at tt); s0_s1_swap gives level_err_pct 175 % at tt on a copy with the patch (one loads run by hand) |

## Runs

- Issue 31, the down driver and the up path's sizes. MND6 (two fingers) and MPD4 at six fingers
  on the schematic (`python -m huvox.benches` on edited copies of the schematic netlist), read by
  a reviewer before it was drawn (reports/ulc-circuit.md, "Review of the down-driver change");
  the up path's sizes on edited copies of the extraction of 4ccacc7 ("The up path"). Drawn at
  d62a0b9 (249 sites): `signoff run ... --only drc,lvs,abutment,lef -v` passed hu_ulc_1 (61
  devices). `make ulc-circuit` at d62a0b9, 54 jobs, each exit 0: every ulc row met at tt, ss and
  ss_m40 on the extraction (ulc_td45 1.050, 1.774 and 1.618 ns; ulc_stress 1.3035 V at tt;
  ulc_overlap 0). `make ulc-stages` on the same extraction (172 s). `make lib`, `make views`
  (twice, since the Verilog rule reads the committed Liberty), `make block` and `signoff run
  ... --only routed -v`: 0 routing violations, LVS 348 devices, DRC TGO.e (2) and NW.b (2) in
  gaps between cells. `make kit-comparison` on that tree. Clean-clone `.ci/run` at 97bb506
  (1397 s): exit 0, `SIGNOFF OPEN`, every hu_ulc_1 check and every ulc row passed at the three
  corners, faults 7 of 7.

- Issue 31, first part (the power-up holds). `make ulc-circuit` at b202291 on the schematic
  and the extraction at tt, ss and ss_m40 (35 jobs, every one exit 0): ulc_overlap 0 at every
  corner on both netlists, and Td at 45 fF and stress within 1 ps and 1 mV of the run at
  d979436. `make ulc-stages` (Td_up and Td_down by stage at ss and ss_m40, and each critical
  net's capacitance with `--net-caps`) on the same extraction, 196 s. `make lib`, `make views`,
  `make block` and `signoff run ... --only routed -v` on that tree: 0 routing violations, LVS 346
  devices, DRC NW.b (3) in gaps between cells. `make kit-comparison` on that tree.

- Issue 30, the slow corner cold. `signoff run signoff/huvox.toml --only spec` on the tree of
  6960a7f with the nodeset of 96d6f40 (668 s, 8 cores): the figures at tt and ss equal those
  before; at ss_m40 lsup_td45 1.145 ns, lsdn_td45 1.383 ns, lsup_vin_convert 1.0 V,
  lsdn_vin_convert 0.9 V, lsup_stress 1.158 V, lsdn_stress 1.155 V, ulc_td45 2.625 ns,
  ulc_vin_convert 1.0 V, ulc_static 0.037 µA, ulc_stress 1.181 V, ulc_overlap 6.90 µs,
  ulc_power45 52.3 µW. `make lib` wrote lib/huvox_ss_m40.lib (520 s on 4 workers beside the
  spec run), and `signoff run ... --only lock,liberty,logic,arcs,rebuilt -v` passed every item of
  the built cells at all three corners. `make ulc-circuit` at d979436 and `make kit-comparison`
  at 8c7acc0 gave the same extracted figures. Clean-clone `.ci/run` at ef7a8d8 (2553 s) and
  c99e812 (2815 s): both ended in SIGNOFF FAIL on ulc_overlap at ss_m40 (6.90 µs), with every
  other row at ss_m40 as above; at ef7a8d8 faults was 6 of 7 (s0_s1_swap, under the first form
  of the latch check, row C4), at c99e812 7 of 7.

- Issue 24, the sizing, at commits 2632d85 to a7b6602 (the last report says "with uncommitted changes": signoff/pending, edited during the run),
  on 8 cores, in four invocations of `python -m huvox.study.size --netlist
  build/extracted/hu_ulc_1.spice --jobs 8 --resume`, each taking the points of the ones before
  from build/study/points.log (same netlists and code, by its digest): a trial with
  `--maxiter 1` (18.0 min, 66 points, its report and sizes written to /tmp and not kept), a
  first `make study` stopped by hand after about 10 min to put finger widths on the grid (40
  more points), `make study` (67.3 min, 311 more; MND3 thick and both thick failed at the
  multiple 3.004 of a difference step), and `make study` after the step fix (15.6 min, 50 more).
  The report was remade once more at 9801580 after the review's wording fixes, with every point
  from the log (8.2 min: the ranking, Td at tt of each iterate and the ulcx benches; its figures
  as before). All thin is chosen: up_n 1.418, up_p
  1.447, down_n 0.876, down_p 1.102; P 32.34 uW at tt against 29.04 (+11.4 %); Td_up 1.895
  and Td_down 1.897 ns at ss against 2.209 and 2.027; every ulcx row met at tt and ss on the
  sized netlist. cells/hu_ulcx_1/sizes.toml is written by the last.

- Issue 24, `make study` at commit 1f7bbfa on 8 cores, stopped by hand after 70 min: CG had not
  finished 4 iterations in any of the four oxide choices (about 100 evaluations each, 399 in
  all). Figures read from its run folders by a one-off script with huvox.measure and
  huvox.ulc_benches.pulse_figures (not committed; the study now logs every evaluation to
  build/study/points.log). Best point of each choice (P at tt, Td at ss, objective against
  hu_ulc_1's 29.04 uW and 2.209 ns): all thin 29.79 uW, 2.092 ns (Td_up 2.091, Td_down 2.092),
  1.973; MPD3 thick 28.66 uW, 2.389 ns, 2.068; both thick 28.63 uW, 2.537 ns, 2.134; MND3 thick
  29.22 uW, 2.590 ns, 2.179. The all-thin point's multiples were up_n 1.12, up_p 1.14, down_n
  0.91 and down_p 0.92. No point met the ulcx_td45 row's 2.0 ns, so no sizes were written.

- Issue 23, the ULC study's ranking and Td verdict, at commit f9a53e6. `make ranking` (62 s, one
  ngspice process on one core) on the extracted hu_ulc_1 at tt: the devices draw 29.07 uW over
  the sequence and the thin ones 1.094 uW; MND3 and MPD3 draw 1.032 uW (94.3 %), so the
  power-hungry set is the study review's; over each mode's whole VIN cycles the devices' energy
  is within 0.03 % of what the sources deliver (reports/ranking.md). The ULC benches moved into
  huvox.ulc_benches: `signoff run signoff/huvox.toml --only spec` before (8c39ca9) and after gave
  the same 26 figures. A first run after the move found ulc_stress stopping on a name the move had
  left behind (read_figures), which no pytest case runs; it was mended before the second run.
  The faults td_min and rank_order, applied to a copy by hand, failed 4 and 3 cases of their tests.

- Issue 17, hu_ulc_1's models and its place in the block, on the tree of eb38752 with the issue's
  changes. `make lib` (tt 133 s, ss 150 s, 8 workers, beside other jobs) and
  `signoff run signoff/huvox.toml --only liberty,logic,arcs,rebuilt -v`: hu_ulc_1 passed
  `liberty` (OpenSTA and Yosys read both libs, pins, area 698.54 um2, tables, senses, complete,
  specify), `logic` (28 steps agree with Liberty and Verilog at tt and ss) and `arcs` at tt and
  ss (every delay and slew within 1 % of signoff's ngspice; capacitance VIN 25.29 fF against
  29.13 to 33.42 fF, S1 15.38 against 16.93 to 17.02, S0 19.93 against 18.64 to 19.26 at tt;
  leakage within 0.2 % in the three states drawn; energy 551.1 fJ against 549.7 fJ at tt).
  signoff notes that it does not simulate three_state_disable; `tests/test_characterise_ulc.py`
  runs that arc in the benches' deck at tt and holds the tables to it within 3 %. The LEF's signal
  pins became their drawn pin shapes, with the rest of each signal net in OBS: with the whole
  net in the pin (issue 14, item 6) the detailed router's pin access on hu_ulc_1 took 891 s for
  one cell in one orientation, and 32 min of a 33 min block flow; with the pin shapes it takes 1 s
  and the whole flow 5 s, 0 violations. `make block` and `signoff run ... --only routed`: LVS 342
  devices match, DRC TGO.e (2) and NW.b (4) at gaps between cells, none at a hu_ulc_1.

- Issue 16, hu_ulc_1 drawn (231 sites, 110.88 by 6.30 um, 698.54 um2 in its LEF, against about
  75 sites in the review's estimate). `signoff run signoff/huvox.toml` (whole, 7 min 6 s on 8
  cores) on the tree of f0ed7c1: hu_ulc_1 passed `drc`, `abutment`, `lvs` (58 devices, 7
  ports), `pex`, `lef` and `original`; `spec` met every binding ulc row but ulc_td45 (2.209 ns
  at ss against 2.0; figures at both corners in the report "hu_ulc_1 on its schematic and
  extracted netlists"); `faults` 3 of 5: s0_s1_swap and hv_to_lv_stress read as not caught,
  since their benches stopped with no figure (R3, R12). After the loads bench's levels without
  a delay and the drawer's net labels, `signoff run signoff/huvox.toml --only faults` (21 min,
  most of it for the clean spec that `--only` makes it run first, one bench at a time) caught
  all 5; the drawn checks (`--only drc,lvs,lef,original,abutment,pex`) passed again on the
  labelled GDS, and `signoff extract` wrote the same extracted netlist, byte for byte. The
  benches on the extracted netlist (`make ulc-circuit`'s script on build/extracted at dae35b6)
  and the stage split (`make ulc-stages`) are in the same report.
  `.ci/run` on a clean clone of ca985ad with an empty HOME: exit 0, `SIGNOFF OPEN` in 671 s;
  pytest 456 passed and 2 listed as expected failures; `faults` 5 of 5 (s0_s1_swap by
  ulc_levels at 175 % (tt) and 177.8 % (ss), hv_to_lv_stress by ulc_stress at 3.3 V and 3.0 V),
  the spec figures as in the run at f0ed7c1.

- Issue 15, `make ulc-circuit` (every ULC bench on netlist/hu_ulc_1.spice at tt and ss, 18 jobs
  on 8 cores, 87 s) at commit 016c22f: every binding ulc row is met on the schematic netlist
  (figures in reports/ulc-circuit.md); the stretch rows miss (td45 1.89 ns at ss against 0.5,
  min_convert_v 0.9 V against 0.6). The power bench with no load gave 27.013 uW at tt in up
  mode, so the load's share was 24.13 uW against C VDDH^2 f = 24.50 uW.

- Issue 9, `make block` and `signoff run signoff/huvox.toml --only routed` at commit edcc1a9: detailed
  routing 0 violations; `routed` passed `uses` for hu_tap, hu_lsup_1 and hu_lsdn_1 and LVS (216
  devices match) and failed DRC with NW.b (3) and TGO.e (1) at the one two-site gap the placer
  left (block/README.md). `huvox.block pdn` found no power-grid Metal2 over a cell other than
  hu_tap.

- Issue 14, `make test` on the tree of commit eb8fc91: pytest 281 passed and 2 listed as
  expected failures; `signoff run signoff/huvox.toml` (whole) ended `SIGNOFF OPEN` with `lef` 9
  of 9 items passed on the built cells (the LEF's signal pins now carry every Metal1 and Metal2
  shape of their net), `rebuilt` 12 of 12 and `faults` 2 of 2. The lsup and lsdn spec figures
  did not move from the issue 8 run below. `make kit-comparison` on the same code gave a report
  that differed from the committed one only in its commit line, so it was not committed again.
  The block is not built yet, so the new LEF pins have not been routed.

- Issue 8, `signoff run signoff/huvox.toml` (whole, 33 s) on the tree of commit c88986d:
  hu_lsdn_1 passed `drc` (no violation), `abutment` (the whole array: 21 side-by-side junctions
  in 8 rows, with hu_tap and hu_lsup_1, every flip), `lvs` (10 devices and 5 ports; port order
  as the LEF's pins), `pex` (13.07 fF of wiring), `lef` (size 14.88 by 6.3 um, 5 pins, cover),
  `original`, `rebuilt` (12 of 12), `liberty`, `logic` and `arcs` at tt and ss (delays within
  0.2 % of signoff's ngspice at the points it drew, capacitance 9.09 fF against 9.086 to 9.09 fF
  at tt, both leakage states and their mean, energy 69.91 fJ against 69.84 fJ at tt); `spec`:
  lsdn_levels 9.2e-5 % (ss), lsdn_td45 1.285 ns (ss), lsdn_vin_levels 9.2e-5 %, lsdn_vin_convert
  0.8 V (tt and ss), lsdn_static 5.3e-4 uA (ss), lsdn_stress 1.270 V (tt); stretch rows missed:
  td45 1.28 ns against 0.5, min_convert_v 0.8 V against 0.6; `faults` 2 of 2 caught.

- Issue 4, on its tree before commit: `signoff run signoff/huvox.toml` (whole, 16 s): hu_lsup_1
  passed `liberty` (OpenSTA and Yosys read both libs with no complaint; pins, area 87.696 um2
  against the LEF, tables, senses, arcs complete, specify delays from Liberty), `logic` (3
  steps agree with Liberty and Verilog at tt and ss) and `arcs` at tt and ss (delays and slews
  within 1 % of signoff's ngspice at the grid points it drew, capacitance 10.4 fF against
  10.39 to 10.4 fF, both leakage states and their mean, energy 280.2 fJ against 280.1 fJ at
  tt); hu_tap passed `liberty` (pins, area 12.096 um2) and has no output for `logic` or
  `arcs`; `rebuilt` 9 of 9; `spec`: lsup_levels 0.108 % (ss, 200 fF), lsup_td45 1.502 ns (ss),
  lsup_vin_levels 0.006 %, lsup_vin_convert 0.9 V (tt and ss), lsup_static 1.9e-4 uA (ss),
  lsup_stress 1.243 V (tt); stretch rows missed: td45 1.50 ns against 0.5, min_convert_v 0.9 V
  against 0.6; `faults` 2 of 2 caught. The same figures came from `.ci/run` on a clean clone
  of commit 140ac84 (exit 0, `SIGNOFF OPEN`; its step times are in the CI budget).

- `signoff run signoff/huvox.toml` (whole, with the fault cut_cross_coupled_layout), on this
  issue's tree before commit: hu_lsup_1 passed `drc` (no violation), `abutment` (10
  side-by-side junctions in 5 rows, with hu_tap, every flip), `lvs` (8 devices and 5 ports;
  port order as the LEF's pins), `pex` (11.8 fF of wiring), `lef` and `original` ("it differs
  from all 168 kit cells"); `faults`: cut_cross_coupled_layout "caught by lvs:hu_lsup_1: 9
  nets in the layout, 8 in the schematic". The run on the commit itself is in the CI budget.

- `bash tests/cases/template/run_probe.sh` (part of `make test`), at commit 8eaf3ba on a clean
  clone: `signoff run tests/cases/template/probe.toml --only drc,abutment,lvs,pex,lef` on the
  probe cells t_lv (lv PMOS 1.19 um, lv NMOS 1.18 um) and t_hv (hv PMOS 0.69 um in the hv band,
  hv NMOS 0.56 um twice, hv PMOS 0.59 um in the lv band) with hu_tap: drc 3 of 3, abutment (21
  side-by-side junctions in 9 rows, every flip), lvs 6 of 6, pex 3 of 3, lef 9 of 9 passed.
  Earlier runs of the same probes found a drawer fault (contacts on the diffusion column's
  middle, not on its contact line: Cnt.f), the p band's ThickGateOx columns covering the
  ptap1 columns at the side edges (TGO.a, NW.f1, TGO.e in abutment) and the lv band's column
  top 0.42 um under the top edge (TGO.e between mirrored rows); each was fixed in the drawer
  or the template, not in the deck.

- `signoff run signoff/huvox.toml` (whole) on the first commit's tree plus the pending list of
  this issue: hu_tap passed `drc` (no violation), `abutment` (3 side-by-side junctions in 4
  rows, every flip), `lvs` (0 devices and 3 ports match; port order as the LEF's pins), `pex`,
  `lef` (size, pins, cover) and `rebuilt`; `original` does not compare cells with no device.
