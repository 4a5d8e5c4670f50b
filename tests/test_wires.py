import pytest

from empsize import Kit
from empsize.wires import ALL, WireError, shorted, study, wires

# A stand-in for the extracted bias cell: 20 kohm from VDD to VSS with 100 and 50 ohm of wire in series.
DIVIDER = """* stand-in, extracted
.subckt cgmbias VDD VSS TRIM0 TRIM1 TRIM2 NBIAS PBIAS NCAS PCAS
Rw0 VDD VDD__a1 100
R1 VDD__a1 mid 10k
Rw1 mid mid__b1 50
R2 mid__b1 VSS 10k
RN NBIAS VSS 1meg
RP PBIAS VSS 1meg
RC NCAS VSS 1meg
RQ PCAS VSS 1meg
.ends
"""


def test_every_wire_piece_belongs_to_its_net():
    assert wires(DIVIDER) == {2: "vdd", 4: "mid"}


def test_shorting_one_net_leaves_the_others():
    found = wires(DIVIDER)
    assert "Rw0 VDD VDD__a1 1e-4" in shorted(DIVIDER, found, "vdd")
    assert "Rw1 mid mid__b1 50" in shorted(DIVIDER, found, "vdd")
    both = shorted(DIVIDER, found, ALL)
    assert "Rw0 VDD VDD__a1 1e-4" in both and "Rw1 mid mid__b1 1e-4" in both


@pytest.mark.parametrize("text, says", [
    (DIVIDER.replace("Rw1 mid mid__b1 50", "Rw1 mid VDD__a1 50"), "joins mid and vdd"),
    (DIVIDER.replace("Rw1 mid mid__b1 50", "Rw1 mid mid__b1"), "cannot read"),
    (DIVIDER.replace("Rw1 mid mid__b1 50", "Rw1 mid mid__b1 fifty"), "could not convert"),
    (DIVIDER.replace("Rw1 mid mid__b1 50", "Rw1 mid other__b1 50"), "names no net"),
    (DIVIDER.replace("Rw0", "R0").replace("Rw1", "R9"), "no wire resistor"),
])
def test_a_garbled_or_wireless_netlist_fails(text, says):
    with pytest.raises(WireError, match=says):
        wires(text)


def test_supply_current_against_ohms_law(tmp_path):
    path = tmp_path / "cgmbias.spice"
    path.write_text(DIVIDER)
    reference, rows = study(Kit("sky130A"), path, tmp_path / "work", jobs=2)
    current = {net: value for net, _, value in rows}
    assert reference == pytest.approx(1.8 / 20150 * 1e6, rel=1e-4)
    assert current["vdd"] == pytest.approx(1.8 / 20050 * 1e6, rel=1e-4)
    assert current["mid"] == pytest.approx(1.8 / 20100 * 1e6, rel=1e-4)
    assert current[ALL] == pytest.approx(1.8 / 20000 * 1e6, rel=1e-4)
    with pytest.raises(WireError, match="no extracted netlist"):
        study(Kit("sky130A"), tmp_path / "absent.spice", tmp_path / "work")
