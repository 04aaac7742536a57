# huvox_demo

huvox_demo is the library's demonstration block: the row cells drawn so far, placed and
routed by OpenROAD on huvox_site, so that the row template's three supplies, the VDDH track,
the VSS jumpers and the pin access are proven in a routed block and not only in abutment.
`make block` builds it into `build/block/`, and signoff's `routed` check runs the streamed GDS
through the kit's DRC and LVS.

## Netlist

`huvox_demo.v` is written by `python -m huvox.block netlist` (`make views` copies a fresh one
from `build/views/block/`, and signoff's `rebuilt` check compares them). It holds four lanes of
three up and down pairs. Each lane runs from a VDDL-level input port through hu_lsup_1 (up to
VDDH) and hu_lsdn_1 (back to VDDL) three times, to a VDDL-level output port.

| port | direction | level |
|------|-----------|-------|
| a0 to a3 | input | VDDL |
| y0 to y3 | output | VDDL |

`python -m huvox.block check` runs before placement. It reads each cell's pins from its LEF
and each pin's supply from `cells/CELL/pins.toml`, and fails when a row cell of the library
is missing from the netlist, when a net has other than one driver, or when a VDDH-level net
drives a thin-gate input (an input related to VDDL) or a port. The ULC's rule (huvox design
review, second review, case 3) stands in the netlist's header: a VOUT used in both modes
drives only hu_lsdn_1, a ULC's VIN or a port.

## Floorplan and taps

| item | value |
|------|-------|
| die | 67.20 x 75.60 um |
| core | 57.60 x 63.00 um from (4.80, 6.30): 120 sites by 10 rows, N and FS alternating from the bottom |
| tracks | Metal1 to Metal5 at x = 0.24 + 0.48 n and y = 0.21 + 0.42 k, the template's own in every row |
| instances | 12 hu_lsup_1, 12 hu_lsdn_1, 20 hu_tap; utilisation 0.60 without the taps |
| tap columns | x = 24.00 and 43.20 um, one hu_tap in every row |

`tapcell` places hu_tap in a checkerboard (12 cells at a distance of 20 um). The flow then adds
a hu_tap in every row of each column that tapcell started, because the power grid's via stacks
must land in hu_tap in every row.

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

## What the routed check found

Run: `make block` and `signoff run signoff/huvox.toml --only routed` at commit edcc1a9.

| item | result |
|------|--------|
| detailed routing | 0 violations, 698 um of wire (248 um on Metal2, 450 um on Metal3) |
| uses hu_tap, hu_lsup_1, hu_lsdn_1 | pass, as now drawn |
| LVS | pass, 216 devices match |
| DRC | fail: NW.b (3) and TGO.e (1), all at x = 42.72 um between y = 58.1 and 63.0 um |
| cells not in the block | hu_ulc_1, hu_ulcx_1, hu_iso_1, hu_inv_1, hu_buf_4, hu_hvinv_1, hu_hvbuf_4, hu_tiehl, hu_fill_1, hu_fill_4 (not drawn yet) |

The four DRC errors lie in the one gap of two sites that the placer left (between 42.24 and
43.20 um in the row at y = 56.70 um, beside the second tap column). There the lv NWells and
the ThickGateOx bands of the cells on both sides stand too near each other, which only a
filler cell mends. The `huvox:routed` row in `signoff/pending` stays until every row cell of
the library is in the block.

`make block-png` draws the routed GDS with the kit's layer properties into
`build/block/huvox_demo.png`.
