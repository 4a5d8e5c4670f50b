import pytest

from conftest import ROOT
from empsize import ConstantGmBias, FoldedCascode, Kit, SizeError
from empsize import verify
from test_verify import recording_signoff, sg13g2_copy

KIT = Kit("ihp-sg13g2")
SPEC = ROOT / "specs" / "fcota_sg13g2.toml"
TABLES = ROOT / "tests" / "cases" / "lut"


# SIZE
def test_size_stops_with_the_sizers_line(tmp_path):
    design = FoldedCascode(kit=KIT, vdd=1.2)
    with pytest.raises(SizeError, match=r"^output resistance: no NMOS side gives both 63 dB .*\(best [0-9.]+ dB") as stop:
        design.size(SPEC, tables=TABLES, folder=tmp_path / "work", jobs=2)
    assert len(str(stop.value).splitlines()) == 1
    assert not design.predicted


# EMIT
def test_emit_writes_the_netlist_and_nodeset(tmp_path):
    design = FoldedCascode.from_design(KIT)
    written = design.emit(tmp_path / "out", gds=False)
    assert [path.name for path in written] == ["fcota.spice", "fcota_nodeset.spice"]
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["fcota.spice", "fcota_nodeset.spice"]
    netlist = (tmp_path / "out" / "fcota.spice").read_text()
    assert netlist.split("\n", 1)[1] == (ROOT / "views" / "ihp-sg13g2" / "fcota.spice").read_text().split("\n", 1)[1]
    assert "v(xdut.G2)" in (tmp_path / "out" / "fcota_nodeset.spice").read_text()


@pytest.mark.parametrize("block", [FoldedCascode, ConstantGmBias])
def test_emit_refuses_gds_on_one_line(tmp_path, block):
    with pytest.raises(SizeError) as refusal:
        block.from_design(KIT).emit(tmp_path / "out")
    assert str(refusal.value).endswith("has no layout on ihp-sg13g2 in this release; emit(out, gds=False) writes "
                                       "its netlist and nodeset")
    assert len(str(refusal.value).splitlines()) == 1
    assert not (tmp_path / "out").exists()


# VERIFY
def test_verify_takes_the_schematic_and_fails_the_empty_prediction_check(tmp_path, monkeypatch):
    monkeypatch.setattr(verify, "ROOT", sg13g2_copy(tmp_path))
    calls = recording_signoff(tmp_path, monkeypatch)
    said = []
    result = FoldedCascode.from_design(KIT).verify(corners=["tt"], mc=2, seed=7, jobs=2, work="work",
                                                   progress=said.append)
    assert all("--schematic" in line and "--samples 2 --seed 7" in line for line in calls.read_text().splitlines())
    assert result.schematic and result.no_layout
    assert result.rows == [] and result.unmet == []
    assert any(line.startswith("empsize:layout:fcota_sg13g2") for line in result.pending)
    assert result.predictions == [] and "holds no [predicted] entries" in result.prediction_error
    assert result.failed
