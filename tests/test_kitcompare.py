"""huvox.kitcompare: its one edit of a kit netlist (the kit's sg13g2_io.spi less XDN's line), and
the ULC's section: which kit cell each mode stands beside, which figures each table takes, and
the ULC's up mode measured as the one-input bench measures the kit's up-converter."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from huvox import benches, kitcompare

PULL = Path(__file__).resolve().parent / "cases" / "benches" / "pull_models.spice"

XDN = "XDN iovss core dantenna l=3.1um w=0.64um\n"
PROTECTION = (".subckt sg13g2_SecondaryProtection iovdd iovss pad core\n"
              "XR pad core sub! rppd l=2.0um w=1.0um\n{xdn}"
              "XDP core iovdd dpantenna l=0.64um w=4.98um\n.ends sg13g2_SecondaryProtection\n")


def test_less_xdn_drops_that_line_and_no_other(tmp_path):
    kit = tmp_path / "kit.spi"
    kit.write_text(PROTECTION.format(xdn=XDN))
    out = kitcompare.write_less_xdn(str(kit), str(tmp_path / "less.spi"))
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* ") and "huvox.kitcompare" in lines[0]
    assert lines[1:] == PROTECTION.format(xdn="").splitlines()


@pytest.mark.parametrize("xdn", ["", XDN + XDN, XDN.replace("w=0.64um", "w=0.65um")])
def test_less_xdn_stops_when_the_kit_has_changed(tmp_path, xdn):
    kit = tmp_path / "kit.spi"
    kit.write_text(PROTECTION.format(xdn=xdn))
    with pytest.raises(SystemExit, match="exactly once"):
        kitcompare.write_less_xdn(str(kit), str(tmp_path / "less.spi"))


def test_less_xdn_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kitcompare.write_less_xdn(str(tmp_path / "none.spi"), str(tmp_path / "less.spi"))


# the ULC's section

LEVEL_UP, LEVEL_DOWN = (row for row in kitcompare.ROWS if row.kit)
ULC_EXTRACTED, ULC_SCHEMATIC = kitcompare.ULC_ROWS


def test_each_mode_stands_beside_the_kit_cell_of_its_direction():
    assert kitcompare.ulc_kits("hu_ulc_1") == {"up": [LEVEL_UP], "down": [LEVEL_DOWN]}
    assert kitcompare.ulc_kits("hu_ulc_1", [LEVEL_DOWN, LEVEL_UP]) == {"up": [LEVEL_UP], "down": [LEVEL_DOWN]}


def test_a_mode_with_no_kit_cell_or_a_cell_with_no_modes_fails():
    with pytest.raises(SystemExit, match="from VDDH to VDDL beside hu_ulc_1's down mode"):
        kitcompare.ulc_kits("hu_ulc_1", [LEVEL_UP])
    with pytest.raises(SystemExit, match="no \\[select\\] table"):
        kitcompare.ulc_kits("hu_lsup_1")


def ulc_results():
    ulc = {"tdr_up_ns": 1.1, "tdf_up_ns": 1.2, "tdr_down_ns": 2.1, "tdf_down_ns": 2.2, "e_toggle_up_fj": 900.0,
           "e_toggle_down_fj": 300.0, "td_ns": 2.2}
    kit = {"tdr_ns": 0.5, "tdf_ns": 0.6, "e_toggle_fj": 700.0}
    return {**{(row.label, "tt", "loads"): dict(ulc) for row in kitcompare.ULC_ROWS},
            **{(row.label, "tt", "loads"): dict(kit) for row in (LEVEL_UP, LEVEL_DOWN)}}


AREAS = {row.label: (100.0, 90.0, "LEF SIZE") for row in kitcompare.ULC_ROWS + kitcompare.ROWS}


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.mark.parametrize("mode, kit, figures", [("up", LEVEL_UP, ["1.100", "1.200", "900"]),
                                                ("down", LEVEL_DOWN, ["2.100", "2.200", "300"])])
def test_a_mode_table_takes_that_mode_figures_and_the_kit_rows_own(mode, kit, figures):
    lines = kitcompare.ulc_table(mode, kitcompare.ULC_ROWS, [kit], ulc_results(), AREAS, ["tt"])
    rows = [cells(line) for line in lines[2:]]
    assert [row[0] for row in rows] == [ULC_EXTRACTED.label, ULC_SCHEMATIC.label, kit.label]
    assert rows[0][4:] == figures and rows[1][4:] == figures
    assert rows[2][4:] == ["0.500", "0.600", "700"]
    assert rows[0][2:4] == ["100.00", "90.00 (LEF SIZE)"]


@pytest.mark.parametrize("label, name, value", [
    (ULC_SCHEMATIC.label, "tdf_down_ns", None),  # no edge through half of VDDL: the bench prints levels only
    (ULC_EXTRACTED.label, "e_toggle_down_fj", float("nan")),
    (LEVEL_DOWN.label, "tdr_ns", None),
])
def test_a_missing_or_garbled_figure_fails(label, name, value):
    results = ulc_results()
    if value is None:
        del results[(label, "tt", "loads")][name]
    else:
        results[(label, "tt", "loads")][name] = value
    with pytest.raises(SystemExit, match=f"on {re.escape(label)} at tt printed no {name}"):
        kitcompare.ulc_table("down", kitcompare.ULC_ROWS, [LEVEL_DOWN], results, AREAS, ["tt"])


def test_the_ulc_up_mode_measures_as_the_one_input_loads_bench(tmp_path):
    """The same pull-up and pull-down conductances as a one-input cell (model_pull) and as a ULC in
    up mode (model_ulc_pull): both benches must give the same Td and energy, each to the hand figure."""
    def loads(cell, subckt):
        done = subprocess.run([sys.executable, "-m", "huvox.benches", "loads", "--cell", cell, "--corner", "tt",
                               "--netlist", str(PULL), "--subckt", subckt, "--cload", kitcompare.CLOAD, "--drive", "ramp",
                               "--dir", str(tmp_path / subckt)], cwd=kitcompare.REPO, capture_output=True,
                              text=True, env=benches.outside_signoff(), timeout=300)
        assert done.returncode == 0, done.stderr
        return benches.read_figures(done.stdout)

    one, ulc = loads("hu_lsup_1", "model_pull"), loads("hu_ulc_1", "model_ulc_pull")
    assert one["e_toggle_fj"] == pytest.approx(45e-15 * 3.3 ** 2 / 1e-15, rel=0.01)
    assert ulc["e_toggle_up_fj"] == pytest.approx(one["e_toggle_fj"], rel=0.002)
    assert ulc["tdr_up_ns"] == pytest.approx(one["tdr_ns"], abs=0.003)
    assert ulc["tdf_up_ns"] == pytest.approx(one["tdf_ns"], abs=0.003)
    assert one["tdf_ns"] > 1.5 * one["tdr_ns"]  # unequal edges, so a swap would show
