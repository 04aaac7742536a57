# huvox cells: descriptions and the rules each must keep

What each cell is and the rules that its design must keep, beyond the plan's cell table
(huvox architecture, section 2). A rule written here for a cell that is not built yet stands in
the reason of the cell's row in `signoff/pending` until a bench shows it kept.

## hu_tap (built)

The block's tap cell, 4 sites (1.92 um) wide. It carries the template's ties: ntap1 strips
under the VDDL rail and the VDDH track, and the ptap1 columns at both side edges of the p band.
VSS reaches the p band on a Metal2 jumper on Metal2 track 0 that lands on a Metal1 strap on
track 7, which joins both ptap1 columns. Metal2 tracks 1 to 3 hold no metal, so the block's
power straps (Metal3 and above) can land their via stacks on the VDDL rail, the VDDH track and
the VSS rail there (review R4). Ports VDDL, VDDH, VSS; no device.

## hu_ulc_1 and hu_ulcx_1 (not built yet)

The ULC of the plan (huvox architecture, section 2.1), with these rules from the second review ("huvox design review: cases of the second review"):
- Every device on the node between the down-path driver and the thick NMOS pass switch is
  thick, and the driver's pull-up sits in an NWell tied to VDDL: turning the switch on with
  VOUT at VDDH hands VDDH to that node (case 1).
- The stress benches (`ulc_stress`, `ulcx_stress`) run with 200 fF on VOUT, charged to VDDH
  by up mode before each entry into down mode, directly and through block (case 1).
- Each VDDH-level enable is forced off while VDDL is absent; the modes and stress benches add
  a supply ramp with VDDH first and VDDL at 0, in both mismatch orders, and both output
  drivers must stay off (case 2).

## huvox_demo (not built yet)

The routed block (section 10). A ULC output that is used in both modes feeds only receivers
that take both levels (hu_lsdn_1, a ULC's VIN) or a port of the block; one used in a single
mode feeds only that mode's domain: no hu_inv_1, hu_buf_4, hu_iso_1 or hu_hvinv_1 reads a
VOUT whose mode changes (case 3).
