import re

import pytest

from empsize import Kit, nodeset
from empsize.blocks.fcota import DESIGNS, ROLES, FoldedCascode
from empsize.cell import SizeError
from empsize.netlist import subckt

from conftest import ROOT

KIT = Kit("ihp-sg13g2")
SKY130 = Kit("sky130A")


def instances(design):
    """name -> (drain, gate, source, bulk, model) of every MOS line of the OTA."""
    text = subckt(design.cell(), design.kit)
    return {match[1]: tuple(match[2].split()) for match in re.finditer(r"^X(\w+) ((?:\S+ ){4}sg13_lv_[np]mos)", text, re.M)}


@pytest.fixture(scope="module")
def design():
    return FoldedCascode.from_design(KIT)


# NETLIST
def test_booster_drives_the_output_cascode(design):
    found = instances(design)
    assert found["MB"] == ("G2", "Y2", "VSS", "VSS", "sg13_lv_nmos")
    assert found["MBL"] == ("G2", "PBIAS", "VDD", "VDD", "sg13_lv_pmos")
    assert found["MCN2"] == ("OUT", "G2", "Y2", "VSS", "sg13_lv_nmos")


def test_diode_side_has_no_cascode(design):
    found = instances(design)
    assert "MCN1" not in found
    assert found["MCP1"][:3] == ("X", "PCAS", "FN")
    assert found["MN1"][:3] == ("X", "X", "VSS")
    assert found["MN2"][:3] == ("Y2", "X", "VSS")
    assert not any("Y1" in nets or "NCAS" in nets for nets in found.values())


def test_sizes_of_the_study_deck(design):
    text = subckt(design.cell(), KIT)
    for line in ("XMT TAIL NBIAS VSS VSS sg13_lv_nmos w=16u l=1u ng=4",
                 "XMP1 FN PBIAS VDD VDD sg13_lv_pmos w=30u l=1u ng=6",
                 "XMB G2 Y2 VSS VSS sg13_lv_nmos w=6u l=2u ng=1",
                 "XMBL G2 PBIAS VDD VDD sg13_lv_pmos w=5u l=1u ng=1"):
        assert line in text.splitlines()


def test_committed_view_is_the_netlist_of_the_design(design):
    view = (ROOT / "views/ihp-sg13g2/fcota.spice").read_text()
    assert view.split("\n", 1)[1] == "\n".join(subckt(cell, KIT) for cell in design.cells())


def test_header_names_the_study_deck():
    first = (DESIGNS / "ihp-sg13g2/fcota.toml").read_text().splitlines()[0]
    assert "benches/study/fcota_sg13g2/fcgb_bias.sp" in first and "not written by the sizer" in first


def test_nodeset_starts_the_booster_nets(design):
    found = nodeset.nets(design.cells(), KIT)
    assert {"xdut.G2", "xdut.Y2", "xdut.X"} <= set(found)
    assert "xdut.Y1" not in found


def test_boosted_design_has_no_layout(design):
    with pytest.raises(SizeError, match="no layout yet"):
        design.rows()


# SKY130 STAYS AS IT IS
def test_sky130_netlist_is_unchanged():
    plain = FoldedCascode.from_design(SKY130)
    assert not plain.booster and plain.roles() == ROLES
    view = (ROOT / "views/sky130A/fcota.spice").read_text()
    assert view.split("\n", 1)[1] == "\n".join(subckt(cell, SKY130) for cell in plain.cells())


# DESIGN FILE
def test_design_without_booster_reads_as_plain(tmp_path):
    text = (DESIGNS / "ihp-sg13g2/fcota.toml").read_text()
    path = tmp_path / "fcota.toml"
    path.write_text(text.replace("booster = true\n", ""))
    plain = FoldedCascode.from_design(KIT, path)
    assert plain.booster is False
    assert plain.roles() == ROLES
    assert "MCN1" in {device.name for device in plain.devices()}
    assert "booster" not in plain.design_text()


@pytest.mark.parametrize("value", ['"yes"', "1", "0", '"true"', "[true]"])
def test_garbled_booster_fails(tmp_path, value):
    text = (DESIGNS / "ihp-sg13g2/fcota.toml").read_text()
    path = tmp_path / "fcota.toml"
    path.write_text(text.replace("booster = true\n", f"booster = {value}\n"))
    with pytest.raises(SizeError, match="booster must be true or false"):
        FoldedCascode.from_design(KIT, path)


def test_boosted_design_without_its_booster_sizes_fails(tmp_path):
    text = (DESIGNS / "ihp-sg13g2/fcota.toml").read_text()
    path = tmp_path / "fcota.toml"
    path.write_text(text.split("[mos.booster]")[0])
    with pytest.raises(SizeError, match="incomplete design point"):
        FoldedCascode.from_design(KIT, path)


def test_design_text_reads_back(tmp_path, design):
    path = tmp_path / "fcota.toml"
    path.write_text(design.design_text())
    again = FoldedCascode.from_design(KIT, path)
    assert again.booster is True
    assert again.mos == design.mos


def test_unquoted_word_for_booster_fails(tmp_path):
    text = (DESIGNS / "ihp-sg13g2/fcota.toml").read_text()
    path = tmp_path / "fcota.toml"
    path.write_text(text.replace("booster = true\n", "booster = yes\n"))
    with pytest.raises(SizeError, match="not a TOML file"):
        FoldedCascode.from_design(KIT, path)
