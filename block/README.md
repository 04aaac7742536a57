# huvox_demo

huvox_demo is the library's demonstration block: the row cells drawn so far, placed and
routed by OpenROAD on huvox_site, so that the row template's three supplies, the VDDH track,
the VSS jumpers and the pin access are proven in a routed block and not only in abutment.
`make block` builds it into `build/block/`, and signoff's `routed` check runs the streamed GDS
through the kit's DRC and LVS.

## Netlist

`huvox_demo.v` is written by `python -m huvox.block netlist` (`make views` copies a fresh one
from `build/views/block/`, and signoff's `rebuilt` check compares them). It holds four lanes of
three up and down pairs and a pair of ULCs. Each lane runs from a VDDL-level input port through
hu_lsup_1 (up to VDDH) and hu_lsdn_1 (back to VDDL) three times, to a VDDL-level output port.
The two hu_ulc_1 share the select ports, ulc_1 with S1 and S0 exchanged, so one is in up mode
whenever the other is in down mode.
OpenSTA with the shipped Liberty does not bound a path through either ULC; such paths are
timed from the benches' Td_up and Td_down (huvox cells: descriptions, section "hu_ulc_1 and
hu_ulcx_1", the paragraph on its models).

| instance | cell | VIN or A | S1, S0 | VOUT or Y |
|----------|------|----------|--------|-----------|
| ulc_0 | hu_ulc_1 | ulc_in | s1, s0 | ulc_mid |
| ulc_1 | hu_ulc_1 | ulc_mid | s0, s1 | ulc_out |
| ulc_down | hu_lsdn_1 | ulc_mid | | ulc_low |

| port | direction | level |
|------|-----------|-------|
| a0 to a3 | input | VDDL |
| s1, s0 | input | VDDL |
| ulc_in | input | VDDL |
| y0 to y3 | output | VDDL |
| ulc_out | output | VDDL for s1 = 1, s0 = 0, VDDH for s1 = 0, s0 = 1, high impedance for s1 = s0 |
| ulc_low | output | VDDL |

`python -m huvox.block check` runs before placement. It reads each cell's pins from its LEF
and each pin's supply from `cells/CELL/pins.toml`, and fails when a row cell of the library
is missing from the netlist, when a net has other than one driver, or when a VDDH-level net
drives a thin-gate input (an input related to VDDL) or a port. A cell whose pins.toml has a
`[select]` table is taken as a ULC used in both modes, so its VOUT may drive only hu_lsdn_1's
A (the VDDH-related input of a `level_shifter_type` HL cell), a ULC's VIN (the input that VOUT's
function names) or a port (huvox design review, second review, case 3).

For s1 = s0 both ULCs are in block mode with their outputs at high impedance, so ulc_mid floats
at hu_lsdn_1's A (and ulc_out at its port), and a design that reads such a net while the select
is in block mode must hold it with a keeper or keep the select away from block mode.

## Floorplan and taps

| item | value |
|------|-------|
| die | 464.64 x 31.50 um |
| core | 455.04 x 18.90 um from (4.80, 6.30): 948 sites by 3 rows, N and FS alternating from the bottom |
| tracks | Metal1 to Metal5 at x = 0.24 + 0.48 n and y = 0.21 + 0.42 k, the template's own in every row |
| instances | 12 hu_lsup_1, 13 hu_lsdn_1, 2 hu_ulc_1, 6 hu_tap; utilisation 0.48 without the taps |
| tap columns | x = 156.48 and 308.16 um, one hu_tap in every row |

`tapcell` places 5 hu_tap in a checkerboard at a distance of 316 sites (151.68 um). The
distance is a whole number of hu_tap widths, because tapcell rounds it differently in edge, N
and FS rows, and it leaves 312 free sites between two columns, room for hu_ulc_1's 310. The flow
then adds a hu_tap in every row of each column that tapcell started, because the power grid's
via stacks must land in hu_tap in every row.

## Power grid

| net | Metal1 | Metal4 strap in each tap column | via stack |
|-----|--------|----------------------------------|-----------|
| VSS | 0.44 um rail on each N row's bottom edge (an FS row's top edge) | 0.26 um, at the column's x + 0.72 um | on hu_tap's Metal2 track 1 |
| VDDL | 0.44 um rail on each N row's top edge (an FS row's bottom edge) | 0.26 um, at x + 1.20 um | on Metal2 track 2 |
| VDDH | 0.30 um track, 0.63 um above an N row's bottom or below an FS row's top | 0.26 um, at x + 1.68 um | on Metal2 track 3 |

The Metal1 shapes run the whole core width and are laid by the flow as special wires, because
pdngen would not lay the VDDH track at 0.26 um from the VSS rail (the tech README, section "In
a placed block"). pdngen lays the straps and the Via1 to Via3 stacks where a strap crosses a
rail of its own net. The straps are the block's supply pins. No other power shape is on
Metal2 or Metal3.

`python -m huvox.block pdn` reads the flow's listing of the grid's Metal2 and of every placed
instance, and fails when any of that Metal2 overlaps a cell other than hu_tap (review R4). A
test runs the flow with the straps moved by one hu_tap width (`tests/faults/pdn_off_tap.patch`)
and sees it fail.

## Placement and routing

The pins are placed on Metal3 and Metal4, the cells by global and detailed placement at a
target density of 0.70, and the nets routed on Metal2 to Metal5 with the detailed router's
seed 42. The flow stops if detailed routing leaves a violation. No hu_fill cell is drawn yet,
so the gaps between cells stay empty. `block/stream.py` reads the DEF with KLayout, the kit's
layer map and the cells' LEF, and takes each cell's layout from `build/gds/`.

A signal pin's LEF port is only its drawn Metal1 pin shape, and the rest of its net is OBS.
With hu_ulc_1's long inner wiring in its pins, the detailed router's pin access took 32 min of a
33 min flow; with the pin shapes alone the whole flow takes 5 s.

## What the routed check found

Run: `make views`, `make block` and `signoff run signoff/huvox.toml --only routed -v` on the tree
of the change that placed hu_ulc_1's MND6 west of its down driver (parent 57a228a), with a tap
pitch of 316 sites.

| item | result |
|------|--------|
| detailed routing | 0 violations, 1649 um of wire (246 um on Metal2, 1320 um on Metal3, 81 um on Metal4) |
| uses hu_tap, hu_lsup_1, hu_lsdn_1, hu_ulc_1 | pass, as now drawn |
| LVS | pass, 364 devices match |
| DRC | fail: TGO.e (1) and NW.b (5), all at gaps between placed cells (table below) |
| cells not in the block | hu_ulcx_1, hu_iso_1, hu_inv_1, hu_buf_4, hu_hvinv_1, hu_hvbuf_4, hu_tiehl, hu_fill_1, hu_fill_4 (not drawn yet) |

| rule | gap (um) | cells on either side |
|------|----------|----------------------|
| NW.b (2) | x = 134.40 to 135.84 in the row at y = 6.30, and where that row meets the next | up_3_2 and down_3_2 |
| TGO.e (1), NW.b (3) | x = 215.52 to 216.48 in the row at y = 6.30, and where that row meets the next | up_1_2 and down_1_2 |

At each gap the NWells and ThickGateOx bands of the cells on either side stand too near each
other across the gap, which only a filler cell mends. No marker lies at a hu_ulc_1.
On the tree of d62a0b9 (hu_ulc_1 at 249 sites, tap pitch 256) the same check found TGO.e (2)
and NW.b (2), likewise in gaps, with 348 devices matched. The `huvox:routed`
row in `signoff/pending` stays until every row cell of the library is in the block.

`make block-png` draws the routed GDS with the kit's layer properties into
`build/block/huvox_demo.png`.
