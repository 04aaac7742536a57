"""huvox.block: the demonstration netlist, its domain check and the power grid check."""
from pathlib import Path

import pytest

from huvox import block
from huvox.block import BlockError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
CELLS = ["hu_tap", "hu_lsup_1", "hu_lsdn_1"]
ROW = CELLS + ["hu_ulc_1"]
DEMO = ROOT / "block" / "huvox_demo.v"


def findings(netlist, cells=CELLS):
    text = netlist.read_text() if isinstance(netlist, Path) else (CASES / netlist).read_text()
    return block.check(text, [ROOT / "lef" / f"{cell}.lef" for cell in cells], cells, ROOT / "cells")


def pdn(name):
    return block.pdn_findings((CASES / name).read_text(), "hu_tap")


# the demonstration netlist

def test_generated_netlist_is_committed_and_passes(tmp_path):
    out = tmp_path / "huvox_demo.v"
    assert block.main(["netlist", "--out", str(out)]) == 0
    assert out.read_text() == DEMO.read_text() == block.netlist()
    assert findings(DEMO, ROW) == []
    assert findings("one_lane.v") == []


# missing cells

def test_row_cell_not_in_block_fails():
    assert "hu_lsdn_1 is a row cell of the library but is not in the block" in findings("no_lsdn.v")


def test_instance_without_lef_fails():
    assert findings("no_lef_cell.v") == ["extra: hu_nolef_1 is not a cell of the library"]
    with pytest.raises(BlockError, match="cannot read"):
        findings("one_lane.v", CELLS + ["hu_nolef_1"])


# garbled LEF

def test_macro_without_end_fails():
    with pytest.raises(BlockError, match="ends with END LIBRARY"):
        block.read_lef(CASES / "macro_no_end.lef")


def test_pin_without_direction_fails():
    with pytest.raises(BlockError, match="PIN A of hu_lsup_1 has no DIRECTION"):
        block.read_lef(CASES / "pin_no_direction.lef")


def test_missing_lef_fails():
    with pytest.raises(BlockError, match="cannot read"):
        block.read_lef(CASES / "absent.lef")


def test_last_pin_without_end_fails():
    with pytest.raises(BlockError):
        block.read_lef(CASES / "last_pin_no_end.lef")


# supply domains

def test_high_net_into_thin_gate_fails():
    assert findings("high_to_thin.v") == ["net high is VDDH-level (up/Y) and drives a thin-gate input, again/A"]


def test_high_net_into_block_port_fails():
    assert findings("high_to_port.v") == ["net y0 is VDDH-level (up/Y) and drives a block port, port y0"]


def test_low_net_into_lsdn_passes():
    assert findings("low_to_lsdn.v") == []


# ULC outputs, used in both modes

def test_ulc_output_into_lsup_fails():
    assert findings("ulc_to_lsup.v", ROW) == [
        "net mid is driven by ulc/VOUT, a ULC output used in both modes, and drives up/A, which does not take both levels"]


def test_ulc_output_into_thin_select_fails():
    assert findings("ulc_to_select.v", ROW) == [
        "net mid is driven by ulc/VOUT, a ULC output used in both modes, and drives next/S0, which does not take both levels"]


@pytest.mark.parametrize("name", ["ulc_to_lsdn.v", "ulc_to_ulc.v", "ulc_to_port.v"])
def test_ulc_output_into_a_receiver_of_both_levels_passes(name):
    assert findings(name, ROW) == []


@pytest.mark.parametrize("folder, reason", [
    ("pins_syntax", "cannot read .*hu_ulc_1/pins.toml"),
    ("pins_select", r"\[select\] must be a table"),
    ("pins_function", "VOUT's function 'VINN' is none of the input pins"),
    ("pins_entry", r"\[pin\] must hold one table for each pin"),
    ("pins_shifter", "level_shifter_type 2 is not a string"),
    ("pins_output", r"a cell with \[select\] has no output pin"),
    ("absent", "cannot read .*hu_ulc_1/pins.toml"),
])
def test_unusable_ulc_pins_fail(folder, reason):
    with pytest.raises(BlockError, match=reason):
        block.read_pins("hu_ulc_1", CASES / folder)
    with pytest.raises(BlockError, match=reason):
        block.check((CASES / "ulc_to_port.v").read_text(), [ROOT / "lef" / "hu_ulc_1.lef"], ["hu_ulc_1"], CASES / folder)


# connections and syntax

def test_two_drivers_fail():
    assert findings("two_drivers.v") == ["net y0 has 2 drivers"]


def test_no_driver_fails():
    assert findings("no_driver.v") == ["net floating has 0 drivers"]


def test_unconnected_pin_fails():
    assert findings("open_pin.v") == ["spare: pin Y is not connected"]


def test_unreadable_statement_fails():
    with pytest.raises(BlockError, match="cannot read the statement 'assign y1 = a0'"):
        findings("bad_statement.v")


def test_wrong_module_name_fails():
    with pytest.raises(BlockError, match="the module is huvox_other, not huvox_demo"):
        findings("wrong_module.v")


# power grid Metal2

def test_metal2_in_tap_or_touching_a_cell_passes():
    assert pdn("pdn_pass.txt") == []


def test_metal2_one_nm_over_a_cell_fails_in_either_order():
    text = (CASES / "pdn_overlap.txt").read_text()
    lines = text.splitlines()
    swapped = "\n".join([lines[1], lines[0], *lines[2:]])
    assert lines[0].split()[2] == "hu_tap"
    for listing in (text, swapped):
        assert block.pdn_findings(listing, "hu_tap") == ["VSS Metal2 at (1721 0 1921 6300) nm lies over up_0 (hu_lsup_1)"]


@pytest.mark.parametrize("name, reason", [
    ("pdn_no_metal2.txt", "2 instances and 0 Metal2 shapes"),
    ("pdn_no_inst.txt", "0 instances and 1 Metal2 shapes"),
    ("pdn_no_tap.txt", "no instance of the tap cell hu_tap"),
    ("pdn_field_count.txt", "line 2: cannot read"),
    ("pdn_not_integer.txt", "line 3: cannot read"),
])
def test_unusable_listing_fails(name, reason):
    with pytest.raises(BlockError, match=reason):
        pdn(name)


# exit codes

CHECK = ["--cells", *ROW]


@pytest.mark.parametrize("argv, code", [
    (["check", DEMO, *CHECK], 0),
    (["check", CASES / "two_drivers.v", *CHECK], 1),
    (["check", CASES / "ulc_to_lsup.v", *CHECK], 1),
    (["check", CASES / "wrong_module.v", *CHECK], 1),
    (["check", CASES / "absent.v", *CHECK], 1),
    (["check", DEMO, *CHECK, "--lef-dir", CASES], 1),
    (["check", DEMO, *CHECK, "--cells-dir", CASES], 1),
    (["pdn", CASES / "pdn_pass.txt"], 0),
    (["pdn", CASES / "pdn_overlap.txt"], 1),
    (["pdn", CASES / "pdn_not_integer.txt"], 1),
    (["pdn", CASES / "absent.txt"], 1),
])
def test_exit_codes(argv, code, capsys):
    assert block.main([str(arg) for arg in argv]) == code
    assert bool(capsys.readouterr().err) == bool(code)
