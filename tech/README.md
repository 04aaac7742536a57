# tech: the kit's rules and the row template huvox_site

`rules.py` reads the kit's rule values at run time from
`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`, by the
kit's names (`NW_b1` for NW.b1), and layer numbers from the kit's `sg13g2.lyp`, by the kit's
layer names. No rule value is typed into the project. `template.py` computes every edge of
the row template from those rules and from the plan's few choices (`PLAN` in template.py:
site 0.48 x 6.30 um, Metal1 tracks at 0.21 + 0.42 k, Metal2 tracks at 0.24 + 0.48 n, rails
0.44 um wide, the VDDH track 0.30 um wide on track 1, pins on tracks 6 to 9, an overhang of
0.31 um past the top and bottom edges, and what each band must hold). Where a band cannot
hold what the plan asks, it stops with the names of the rules. `python -m tech.template`
prints every value; `tests/test_template.py` checks the table below against it, and the
arithmetic of each edge at one point.

All values are in um, y from the cell's bottom edge. The bands, bottom to top: the hv band
(NWell at VDDH, under ThickGateOx), the p band (between the NWells, NW.b1 wide), the lv band
(NWell at VDDL).

| value | um | how it is set |
|-------|----|---------------|
| site_width | 0.480 | one Metal2 pitch (plan) |
| height | 6.300 | 15 Metal1 pitches (plan) |
| vss_rail | -0.220 .. 0.220 | Metal1, centred on the bottom edge, shared with the mirrored row |
| vddl_rail | 6.080 .. 6.520 | Metal1, centred on the top edge |
| vddh_track | 0.480 .. 0.780 | Metal1 track 1, 0.30 wide; 0.26 from the VSS rail (M1.b 0.18) |
| hv_ntap | 0.480 .. 0.780 | ntap1 under the VDDH track: Cnt.a + 2 Cnt.c high, the whole width |
| lv_ntap | 6.150 .. 6.450 | ntap1 under the VDDL rail, likewise |
| hv_pmos_hv_band | 1.210 .. 1.900 | hv PMOS Activ: pSD.d1 + pSD.i1 above the VDDH tie; 0.69 um (R10) |
| nwell_hv | -0.310 .. 2.520 | hv PMOS top + NW.c1; 0.31 past the bottom edge (R11; NW.e1 needs 0.14) |
| nwell_hv_side | 0.620 | past each side edge: NW.e1 around the full-width VDDH tie |
| p_band | 2.520 .. 4.320 | NW.b1 between NWells of different nets |
| lv_nmos_p_band | 2.830 .. 4.010 | NW.d from both NWells: 1.18 um |
| hv_nmos_p_band | 3.140 .. 3.700 | NW.d1 from both NWells: 0.56 um, under a ThickGateOx column |
| nwell_lv | 4.320 .. 6.690 | from the p band to NW.e past the VDDL tie (0.39 past the top edge) |
| nwell_lv_side | 0.240 | past each side edge: NW.e around the full-width VDDL tie |
| lv_pmos_lv_band | 4.630 .. 5.820 | NW.c above the p band to pSD.i + pSD.d1 below the VDDL tie: 1.19 um |
| hv_pmos_lv_band | 4.940 .. 5.530 | NW.c1 above the p band to TGO.c below the column's top: 0.59 um |
| tgo_column_top_lv | 5.870 | a ThickGateOx column in the lv band stops TGO.b below the VDDL tie and half of TGO.e below the top edge, so the mirrored row's column keeps TGO.e (the probe cell t_hv failed TGO.e in abutment at 5.88) |
| tgo_column_side | 0.430 | a ThickGateOx column keeps half of TGO.e from each side edge, and at least TGO.b from the ptap1 column's Activ |
| tgo_hv | -0.310 .. 2.490 | TGO.d below the thin NMOS gates (2.83) and TGO.b below the ptap1 columns (2.76); at least TGO.c above the hv PMOS gates |
| tgo_hv_side | 0.270 | past each side edge: TGO.a around the VDDH tie |
| psd_hv | 0.810 .. 2.300 | pSD.d1 above the VDDH tie to pSD.i1 above the hv PMOS gates |
| psd_lv | 4.330 .. 6.120 | pSD.i below the lv PMOS gates to pSD.d1 below the VDDL tie |
| ptap_half_width | 0.150 | half a ptap1 column: (Cnt.a + 2 Cnt.c) / 2, each side of the edge |
| ptap_psd_half_width | 0.180 | half the column's pSD: column half + pSD.c1 |
| ptap | 2.760 .. 3.990 | ptap1 columns centred on both side edges, 0.30 wide: NW.f above the hv NWell, pSD.b + pSD.c1 below the lv pSD band |
| ptap_psd | 2.730 .. 4.020 | pSD.c1 around the column |
| ptap_cont | 2.955 3.295 3.635 | the contacts' lower edges, Cnt.b apart |
| ptap_m1 | 2.905 .. 3.845 | Metal1 over the column's contacts, M1.c1 past the end ones |
| ptap_to_nmos_activ | 0.360 | an NMOS Activ keeps this from a side edge: column half + pSD.c1 + pSD.d |
| ptap_to_lv_ngate | 0.480 | a thin NMOS gate: column half + pSD.c1 + pSD.j |
| ptap_to_hv_ngate | 0.580 | a thick NMOS gate: column half + pSD.c1 + pSD.j1 |
| lv_ntap_column | 4.560 .. 6.150 | an inner ntap1 column in the lv band: NW.e above the NWell's lower edge, up to the VDDL strip, which it joins |
| hv_ntap_column | 0.780 .. 1.900 | an inner ntap1 column in the hv band: from the VDDH strip, which it joins, to NW.e1 below the NWell's upper edge |
| ntap_psd_cut_half_width | 0.180 | the NWell band's pSD is cut this far on each side of an ntap1 column's centre line: column half + pSD.d1 |
| tap_to_activ | 0.360 | a thin neighbour's Activ keeps this from an inner tap column's centre line: column half + the largest of pSD.c1 + pSD.d, pSD.d1 + pSD.c and Act.b (0.21 each) |
| tap_to_thick_activ | 0.770 | the same beside a thick device in the lv or p band: tgo_column_side + TGO.c, from the tap's centre line to the device's Activ |

## The band split

The p band is at its least, NW.b1, and the cell's height is fixed, so moving the p band moves
width from one NWell band to the other: each 5 nm up widens the hv band's PMOS by 5 nm and
narrows the lv band's by 5 nm. No split widens both. The plan's split is kept: it gives the hv
band exactly the 0.69 um that review R10 found, and the lv band 1.19 um, which holds a thin
PMOS as wide as the p band's widest thin NMOS (1.18 um). A future cell that needs a wider hv
PMOS finger uses two fingers, or the band split moves for the whole library and this table
with it.

## What runs through and what stays inside

The rails, the VDDH track, the ntap1 strips, both NWells, the hv band's ThickGateOx and both
pSD bands run the whole width, so abutted cells merge them in any flip. The ptap1 columns are
centred on the side edges: a cell draws the whole column, and two abutted cells draw it in
the same place. Everything else a cell draws keeps inside its outline. The VSS rail sits over
the hv band's NWell (VDDH); VSS reaches the p band on a Metal2 jumper that crosses the VDDH
track (huvox architecture, section 3). DigiBnd is not drawn (R10).

## Inner tap columns

The kit's latch-up rules bound how far a device's Activ may lie from a tie of its own well:

| rule | from | to | largest distance (um) |
|------|------|----|-----------------------|
| LU.a | any point of a PMOS Activ (lv and hv bands) | an ntap1 in its NWell | 20.0 |
| LU.b | any point of an NMOS Activ (p band) | a ptap1 | 20.0 |

The drawer measures the distance from every point of each device Activ to the nearest tie of
its band, and stops with the device, its farthest point, the distance and the rule when the
distance exceeds the limit. The kit's KLayout deck (section 7.2, Latch-up) checks LU.b more
loosely: it flags only an N+ Activ that lies wholly beyond the ptap1 grown by 20 um, so a
partly covered Activ passes there and is stopped by the drawer. The side edges' ptap1 columns
cover an NMOS up to about 20 um from the edge, so a cell whose NMOS runs across its middle
needs an inner ptap1 column once it is wider than 40.3 um (84 sites).

An inner tap column is a `tap` column of the stick (huvox/stick.py gives the grammar). It
stands between two other columns and draws, on one centre line, a ptap1 in the p band like
the side edges' (ptap, ptap_cont and ptap_m1 above), and in either NWell band an ntap1 column
(lv_ntap_column, hv_ntap_column) that joins the band's strip, with the band's pSD cut around
it. The ntap1's Metal1 is drawn up to the VDDL rail or down to the VDDH track; the ptap1's
Metal1 must be wired to VSS by the stick, as at the side edges. The column is 0.72 um wide
(twice tap_to_activ) between thin devices and 1.54 um wide (twice tap_to_thick_activ) when
the nearest gate column on either side holds a thick device in the lv or p band. The thick
neighbours' ThickGateOx columns then stand at least TGO.e apart across the tap (exactly, where
their Activ flanks it), so they are not joined over its ptap1, which must keep TGO.b from
ThickGateOx.

An ntap1 column is rarely needed. The ntap1 strips run the whole width under the VDDL rail and
the VDDH track, so no PMOS Activ lies farther from its tie than its band allows: 1.52 um in
the lv band (lv_ntap less the lowest lv PMOS edge) and 1.12 um in the hv band, far inside
LU.a. The ntap1 columns are drawn for the probe cell t_wide and for any cell that wants more
well contacts.

A tap column blocks Metal1 tracks across it, and no poly bar may cross it (the drawer stops).
Reckoned from the drawn shapes, a ptap1's Metal1 blocks tracks 6 to 9, an lv ntap1's tracks 11
and above (track 10 keeps exactly M1.b from it) and an hv ntap1's tracks 4 and below. t_wide
crosses its column with an lv ntap1 on track 10 and its column with an hv ntap1 on track 5.

Where thick runs stand nearer than TGO.e, the drawer fills the gap between their ThickGateOx
columns (and any notch narrower than TGO.e), so that the hv band's ThickGateOx and its columns
keep TGO.e as one shape. It stops, naming the device, if the fill would come within TGO.b of a
thin Activ or a tie outside ThickGateOx, or within TGO.d of a thin gate. With the kit's rules a
thin run (0.81 um wide at least) cannot keep TGO.b from two columns less than TGO.e apart, so a
thin device in such a gap is already too near the columns themselves.

## Pin tracks over the p band

Signal pins lie on Metal1 tracks 6 to 9 (2.73 to 3.99), which cross the p band, and a pin
needs a Metal1 span that two Metal2 tracks reach. The probe cells showed what that costs:
over a full-width lv NMOS (1.18 um) the diffusion contacts' Metal1 blocks every pin track
(track 6 comes free at 1.05 um or less; track 9 is never free over an lv NMOS, whose Activ
top is at 4.01); over a full-width hv NMOS (0.56 um) tracks 6 and 9 are free. Near a side
edge the ptap1 column's Metal1 (2.905 to 3.845) keeps pins from Metal2 tracks 0 and n-1. A
cell puts its pins beside its devices, or narrows its NMOS; whether the pin tracks move is
for the first logic cells to settle.

## What hu_lsup_1 showed

hu_lsup_1 is the first cell with more than one net to route inside it; drawing it settled
these points of the template and the stick grammar (`huvox/stick.py` documents the grammar):
- Free Metal1 channels: where the hv band is empty, tracks 3 to 6 run below the p band's
  hv NMOS (track 2 is 0.165 um from the VDDH track, under M1.b); over a PMOS in the hv band
  only tracks 5 and 6 do. Above the p band's NMOS, tracks 9 to 13 run where the lv band is
  empty. The p band's own tracks 7 and 8 cross the contacts of any NMOS there.
- A poly contact on an hv PMOS in the hv band sits on track 5 (2.16 to 2.46 um); by the rule
  values, a pad on track 6 would leave 0.08 um to an NMOS gate's poly in the p band above,
  where Gat.b asks 0.18 um (reckoned, not drawn and run). Where the p band above is empty,
  the PMOS's gate can rise to a contact on track 7, which lets a net cross it in poly.
- A poly contact's pad (0.30 um) is wider than a thin gate (0.13 um): beside a contacted
  diffusion whose Metal1 goes on at that height it breaks M1.b (0.045 um left). A thin gate is
  contacted only where both neighbours' metal has stopped; hu_lsup_1's inverter has its
  contact below the NMOS, on track 7.
- Two additions to the grammar: a poly bar (`wire NET poly cA..cB k K`) joins the gates of a
  multi-finger device on one track, and drain straps cross it; a Metal2 link
  (`wire NET m2 tN k A..B`) takes a net over another's Metal1 at the cost of one Metal2 track,
  which a pin on that track no longer counts among the tracks that reach it.

## What hu_ulc_1 showed

hu_ulc_1 is the first cell wider than one pair of edge ptap1 columns can serve, and the first
with more nets than the tracks above and below the p band can carry side by side. Drawing it
settled these points:
- Two layers share the routing: long nets run along Metal1 tracks, and any vertical join that
  would cross another net's track goes on a Metal2 link. A link landing on a contact's Metal1
  needs a short strap on the same track (k 3..4 over an hv-band contact, k 7..8 over a p-band
  one) for M1.d and M1.a. Gates reach their tracks in poly, which crosses Metal1 freely; a gate
  in the hv band whose column is empty in the p band can be contacted anywhere up to track 13.
- With one jumper a source, the tracks below the p band (3 to 6) stay free for through nets.
  A ptap1 column blocks tracks 6 to 9 at its place (its Metal1 spans 2.905 to 3.845 um), so
  nets pass it on tracks 3 to 5 or 10 to 13.
- Over an hv PMOS in the lv band only tracks 9 and 10 pass: the contacts block 11 and 12, and
  the VDDL diffusions' Metal1 runs through 13 to the rail.
- Past its devices a gate runs on to its contacts Gat_a wide, so that a gate rising through a
  band where it has no device keeps Gat.d from a neighbour's Activ there; a pad or bar within
  Gat.b of the full-width part joins it.
- Four additions to the grammar: column labels (`@NAME`), which wires and `pc` take in place
  of numbers; `~` for an uncontacted diffusion between two gates in series; tap columns; and
  VDDL jumpers (`jumper VDDL t N k K`), which start on the top edge as VSS jumpers do on the
  bottom one, so that the mirrored row's jumper merges with them instead of standing 0.13 um
  away under M2.b (a Metal2 link landing on track 14 did, in `abutment`).
- 231 sites (110.88 um) against the plan's estimate of about 75: the p band holds 84 NMOS
  fingers in one row, and a gate column holds one gate net and one length, so each PMOS with no
  NMOS of its gate below it (the latches, the detector's 5 um MPK2, the down converter, six of
  MPD4's twelve fingers) takes its own columns, and each change between thin and thick devices
  costs about 0.7 um of empty columns. The power-up holds MPUE and MPUF, added for the
  VDDH-first ramps at ss_m40, and the tap column beside them brought it to 251 sites (120.48 um),
  and MND6 with the up path's new fingers, less six MPD4 fingers, to 249 (119.52 um). For VIN
  driven by the library's own cells, the up driver's stacks C and D, MNU1's, MPU0's, MPD0's,
  MND4's and MND6's new fingers, MPU1's Activ apart from MPU2's and a fourth inner ptap1 column
  (the nearest ptap1 must stay within LU.b of the one NMOS run of MND5, MND6 and MND4) brought
  it to 310 (148.80 um).
- Columns are packed, but the stick's Metal2 tracks are numbered. A column inserted or dropped
  in hu_ulc_1 moves every column east of it by its own width (0.83 um for a thick finger and its
  diffusion), while the tracks move by whole sites. Where a Metal2 link lands on a column's
  contact, 0.08 um of drift left a Metal1 notch (M1.a), and a wire from a contact to a track that
  shrank to 0.13 um fell under M1.d. Edits are sized, with a spacer column or a gate length, so
  that the columns east of them move by whole sites.

## In a placed block

The demonstration block (`block/`, `make block`) is the first place where cells of this
template are placed by a tool rather than abutted by hand. No change to the template or to a
cell was needed for it to route: the router reached every A and Y pin from Metal2 with no
violation, and the power grid's via stacks land on hu_tap's free Metal2 tracks 1 to 3 (VSS,
VDDL and VDDH, in that order), so no other cell has power metal on Metal2 above it (review R4).

Two things the template leaves to the block's flow:
- The VSS and VDDL rails and the VDDH track are laid by the flow over the whole row, so that
  gaps between cells do not break them. The VDDH track is 0.26 um from the VSS rail, which is
  legal (the Metal1 spacing table gives 0.22 um at that width and run length), but pdngen did
  not lay a 0.30 um stripe there: in trials it laid one 0.41 um from a rail and none at 0.39 um
  or nearer. The flow therefore lays all three as special wires, and pdngen adds only the
  straps and their vias.
- A gap between two cells must be filled. Both NWells and the ThickGateOx band end past the
  side edges (the hv NWell 0.62 um, the lv NWell 0.24 um, the ThickGateOx 0.27 um), so a gap of
  one site merges each of them with its neighbour's, and a gap of four or more sites keeps them
  far enough apart. A gap of two sites (0.96 um) leaves 0.48 um between the lv NWells, where
  NW.b asks 0.62 um, and 0.42 um between the ThickGateOx bands, where TGO.e asks 0.86 um. A gap
  of three sites leaves 0.20 um between the hv NWells (reckoned from the overhangs; the block
  has no such gap yet). No overhang suits every gap width, so the fix is the filler cells
  hu_fill_1 and hu_fill_4 (build order 7), which carry the bands through a gap. Until they are
  drawn, the block's DRC holds these errors wherever the placer leaves two or three sites
  empty (block/README.md gives the run).

## What was run

- hu_tap, drawn on this template, is clean in signoff's `drc` (the kit's KLayout deck with its
  extra rules, laid between two hu_tap cells) and `abutment` (every pair and flip), in
  `signoff run signoff/huvox.toml`.
- hu_lsup_1 is clean in `drc` and `abutment` (with hu_tap, every flip: 10 side-by-side
  junctions in 5 rows), matches in `lvs` (8 devices, 5 ports), and passes `pex`, `lef` and
  `original`, in `signoff run signoff/huvox.toml`.
- Two probe cells with devices at each band's full capacity, `tests/cases/template/t_lv`
  (lv PMOS 1.19 um, lv NMOS 1.18 um) and `t_hv` (hv PMOS 0.69 um in the hv band, two hv NMOS
  0.56 um under ThickGateOx columns, hv PMOS 0.59 um in the lv band), are clean in `drc` and
  `abutment` (with hu_tap, every flip) and match in `lvs`, by
  `bash tests/cases/template/run_probe.sh` (which runs `signoff run
  tests/cases/template/probe.toml --only drc,abutment,lvs,pex,lef`). That run found the lv
  band's ThickGateOx column top too near the top edge (TGO.e across the mirrored rows) and
  the columns too near the side edges; both limits are now template values above.
- hu_ulc_1 is clean in `drc` (the kit's deck with its extra rules, laid between two hu_tap
  cells) and `abutment` (with hu_tap, hu_lsup_1 and hu_lsdn_1, every flip), matches in `lvs`
  (its schematic's 58 devices, 7 ports), and passes `pex`, `lef` and `original`, in `signoff run
  signoff/huvox.toml` at commit f0ed7c1.
- The probe cell `tests/cases/template/t_wide`, 43.2 um wide, has two thin inverters with a
  tap column between them (a ptap1 and an lv ntap1) and two thick inverters of 22 fingers with
  a tap column between them (a ptap1 and an hv ntap1). It is clean in `drc` and `abutment`
  (with t_lv, t_hv and hu_tap, every flip: 36 side-by-side junctions in 7 rows), matches in
  `lvs` (8 devices, 5 ports) and passes `pex` and `lef`, by
  `bash tests/cases/template/run_probe.sh` at commit 6317c0e. The drawer places no NMOS Activ
  farther than 10.46 um from a ptap1; without the ptap1 of the middle column, MN3's Activ would
  end 20.30 um from one, past LU.b (both figures are asserted in the drawer's tests). The
  kit's LU.b ran in that `drc` (its log names the rule) and found nothing.
