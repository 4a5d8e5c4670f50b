import copy
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import levels_once

from empsize import Kit, pelgrom
from empsize.blocks import fcota
from empsize.blocks.fcota import OFFSET_CHECK, FoldedCascode
from empsize.cell import SizeError
from empsize.offset import OffsetError, budget, total
from empsize.sizing import Unmet, read_spec

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests" / "cases" / "lut"
SPEC = ROOT / "tests" / "cases" / "size" / "fcota_offset.toml"
BOOSTED = ROOT / "tests" / "cases" / "size" / "fcota_sg13g2_booster_offset.toml"
SMALL = ROOT / "tests" / "cases" / "size" / "fcota_small.toml"


@pytest.fixture(scope="module")
def levels():
    """The bias levels of the SKY130 cgmbias, from ngspice once for the module."""
    return levels_once()


def size(levels, monkeypatch, tmp_path, path=SPEC, kit="sky130A", **targets):
    monkeypatch.setattr(fcota, "bias_levels", levels)
    spec = copy.deepcopy(read_spec(path))
    spec["targets"].update(targets)
    design = FoldedCascode(kit=Kit(kit), vdd=spec["vdd"])
    try:
        report = design.size(spec, tables=TABLES, folder=tmp_path, jobs=2)
    except Unmet as error:
        report = error
    return design, report


def check_value(report):
    return next(value for name, value, _, _ in report["checks"] if name == OFFSET_CHECK)


@pytest.fixture(scope="module")
def met(levels, tmp_path_factory):
    with pytest.MonkeyPatch.context() as monkeypatch:
        design, report = size(levels, monkeypatch, tmp_path_factory.mktemp("met"), offset_mv=50.0)
    assert not isinstance(report, Unmet), report
    return design, report


@pytest.fixture(scope="module")
def enlarged(levels, tmp_path_factory):
    with pytest.MonkeyPatch.context() as monkeypatch:
        design, report = size(levels, monkeypatch, tmp_path_factory.mktemp("enlarged"))
    assert not isinstance(report, Unmet), report
    return design, report


# SPECIFICATION
@pytest.mark.parametrize("value", ["-1.0", "0.0", '"2"', "true", "inf"])
def test_garbled_target_fails_in_read_spec(tmp_path, value):
    text = SPEC.read_text().replace("offset_mv = 2.4 ", f"offset_mv = {value} ")
    assert f"offset_mv = {value} " in text
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(SizeError, match="targets.offset_mv = .* is not a number of mV above 0"):
        read_spec(path)


def test_target_is_optional_and_read():
    assert read_spec(SPEC)["targets"]["offset_mv"] == 2.4
    assert "offset_mv" not in read_spec(ROOT / "specs" / "fcota.toml")["targets"]


def test_kit_without_a_pelgrom_table_fails_with_one_line(levels, monkeypatch, tmp_path):
    monkeypatch.setattr(pelgrom, "table_path", lambda kit_name: tmp_path / f"{kit_name}.toml")
    with pytest.raises(SizeError) as error:
        size(levels, monkeypatch, tmp_path)
    message = str(error.value)
    assert message.startswith("targets.offset_mv: ") and "no Pelgrom table for sky130A" in message
    assert "\n" not in message


# MIRROR
def test_target_that_the_chosen_mirror_meets_leaves_the_design_unchanged(met):
    design, report = met
    reference = tomllib.loads(SMALL.read_text())
    assert {role: vars(size) for role, size in design.mos.items()} == \
        {role: {"w": values["w"], "l": values["l"], "nf": values["nf"]} for role, values in reference["mos"].items()}
    offset = report["offset"]
    assert offset["mirror"] == offset["chosen"]
    assert offset["total_mv"] == pytest.approx(offset["before_mv"])
    assert check_value(report) == pytest.approx(offset["total_mv"])
    assert 2.4 < offset["total_mv"] < 2.5


def test_target_just_past_the_chosen_mirror_enlarges_it(met, enlarged):
    design, report = enlarged
    plain, offset = met[0].mos["nmirror"], report["offset"]
    mirror = design.mos["nmirror"]
    assert offset["chosen"] == plain and offset["mirror"] == mirror
    assert mirror.w > plain.w and mirror.l > plain.l and mirror.nf == plain.nf
    grid = Kit("sky130A").grid
    assert abs(mirror.w - plain.w / plain.l * mirror.l) <= grid * (1 + plain.w / plain.l)
    assert mirror.w * mirror.l < 1.1 * plain.w * plain.l
    assert offset["before_mv"] > 2.4 >= offset["total_mv"] == pytest.approx(check_value(report))
    assert total(budget(design, pelgrom.read_table("sky130A"))) == pytest.approx(offset["total_mv"])


def test_enlarged_mirror_is_judged_with_its_own_figures(met, enlarged):
    plain, larger = met[1]["figures"], enlarged[1]["figures"]
    assert larger["rout_n"] > plain["rout_n"]
    assert larger["rout_ratio"] < plain["rout_ratio"]
    ratio = next(value for name, value, _, _ in enlarged[1]["checks"] if name.startswith("PMOS-side over NMOS-side"))
    assert ratio == larger["rout_ratio"]


def test_unreachable_target_names_the_mirror(levels, monkeypatch, tmp_path):
    _, report = size(levels, monkeypatch, tmp_path, offset_mv=0.1)
    assert isinstance(report, Unmet)
    message = str(report)
    assert message.startswith(f"{OFFSET_CHECK}: ") and "against <= 0.1" in message
    assert "4 times the area" in message and "the mirror (MN1 MN2) still carries the largest share" in message


def test_pmos_sources_that_dominate_are_named(levels, monkeypatch, tmp_path):
    text = pelgrom.table_path("sky130A").read_text()
    data = tomllib.loads(text)
    pfet = [entry for entry in data["fit"] if entry["device"] == "pfet_01v8"]
    for entry in pfet:
        text = text.replace(f'device = "pfet_01v8"\nl = {entry["l"]:g}\na_vt = {entry["a_vt"]:g}\n',
                            f'device = "pfet_01v8"\nl = {entry["l"]:g}\na_vt = {20 * entry["a_vt"]:g}\n')
    path = tmp_path / "sky130A.toml"
    path.write_text(text)
    assert [entry["a_vt"] for entry in tomllib.loads(text)["fit"] if entry["device"] == "pfet_01v8"] == \
        [pytest.approx(20 * entry["a_vt"]) for entry in pfet]
    monkeypatch.setattr(pelgrom, "table_path", lambda kit_name: path)
    _, report = size(levels, monkeypatch, tmp_path, offset_mv=2.4)
    assert isinstance(report, Unmet)
    assert "the PMOS sources (MP1 MP2) carry the largest share" in str(report)
    assert "resizes only the mirror" in str(report)


# BOOSTER
BOOSTED_DEVICES = ("M1", "M2", "MP1", "MP2", "MCP1", "MCP2", "MCN2", "MN1", "MN2", "MB", "MBL")


def boosted_design(leave_out=()):
    design = FoldedCascode.from_design(Kit("ihp-sg13g2"))
    design.predicted = {name: {"id": 10e-6, "gm": 150e-6} for name in BOOSTED_DEVICES if name not in leave_out}
    return design


def test_booster_budget_leaves_out_the_diode_side_cascode():
    design = boosted_design()
    assert design.booster
    shares = budget(design, pelgrom.read_table("ihp-sg13g2"))
    assert [share.role for share in shares if share.counted] == ["input", "psource", "nmirror"]
    assert all(math.isfinite(share.sigma_mv) and share.sigma_mv > 0 for share in shares if share.counted)


@pytest.mark.parametrize("name", ["M1", "MP2", "MN1"])
def test_booster_budget_without_a_counted_device_fails(name):
    with pytest.raises(OffsetError, match=f"predicts no gm for {name}"):
        budget(boosted_design(leave_out=(name,)), pelgrom.read_table("ihp-sg13g2"))


@pytest.fixture(scope="module")
def boosted_levels():
    """The bias levels of the SG13G2 cgmbias, from ngspice once for the module."""
    return levels_once()


def test_booster_scales_along_with_the_mirror(boosted_levels, monkeypatch, tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(BOOSTED.read_text().replace("lengths = [0.5, 1.0, 2.0, 4.0]", "lengths = [0.5, 1.0, 2.0]"))
    assert read_spec(path)["choices"]["lengths"] == [0.5, 1.0, 2.0]
    design, report = size(boosted_levels, monkeypatch, tmp_path, path=path, kit="ihp-sg13g2", offset_mv=0.67)
    assert not isinstance(report, Unmet), report
    offset, mirror, booster = report["offset"], design.mos["nmirror"], design.mos["booster"]
    assert mirror.w > offset["chosen"].w and mirror.l > offset["chosen"].l
    assert booster.l == mirror.l
    currents = report["currents"]
    assert currents["booster"] / booster.w == pytest.approx(currents["branch"] / mirror.w, rel=0.03)
    assert offset["before_mv"] > 0.67 >= offset["total_mv"]


def test_mirror_at_the_end_of_the_tables_names_the_dominant_pair(boosted_levels, monkeypatch, tmp_path):
    _, report = size(boosted_levels, monkeypatch, tmp_path, path=BOOSTED, kit="ihp-sg13g2")
    assert isinstance(report, Unmet)
    message = str(report)
    assert message.startswith(f"{OFFSET_CHECK}: ") and "against <= 0.57" in message
    assert "leaves the tables" in message and "the PMOS sources (MP1 MP2) carry the largest share" in message


# COMMAND
def test_command_prints_the_budget(tmp_path):
    done = subprocess.run([sys.executable, "-m", "empsize", "size", "fcota", "--kit", "sky130A", "--spec", str(SPEC),
                           "--tables", str(TABLES), "--out", str(tmp_path / "fcota.toml"), "--work",
                           str(tmp_path / "work"), "--no-predict", "--jobs", "2"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "| nmirror | MN1 MN2 |" in done.stdout and "| input | M1 M2 |" in done.stdout
    assert f"| {OFFSET_CHECK} | " in done.stdout
    assert "offset budget from the Pelgrom table: " in done.stdout and "times the area" in done.stdout
