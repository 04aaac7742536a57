"""huvox.kitcompare's one edit of a kit netlist: the kit's sg13g2_io.spi less XDN's line."""

import pytest

from huvox import kitcompare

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
