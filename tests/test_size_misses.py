import copy
import re
from pathlib import Path

import pytest

from conftest import levels_once

from empsize import Kit, sizing
from empsize.blocks import fcota
from empsize.blocks.fcota import FoldedCascode
from empsize.cell import SizeError
from empsize.sizing import Unmet, judge, pending_rows, read_spec

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests" / "cases" / "lut"
SPEC = ROOT / "specs" / "fcota_sg13g2.toml"
LOOSE = ROOT / "tests" / "cases" / "size" / "fcota_sg13g2_booster.toml"
DRIFT = "DC gain variation at tt, -55 to 125 C (dB)"
PMOS = "PMOS source and cascode VDS - VDSAT, worst (V)"


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("fcota_sg13g2:spec:gain_variation   reason\nempsize:size:fcota  reason\n")
    return path


# JUDGE
@pytest.mark.parametrize("value, listed", [(2.51, True), (2.5, False)])
def test_listed_miss_just_past_and_at_its_bound(pending, value, listed):
    checks = [("first", 10.0, ">=", 1.0), (DRIFT, value, "<=", 2.5)]
    misses = {"gain_var_db": "fcota_sg13g2:spec:gain_variation"}
    if listed:
        lines = judge(checks, misses, pending)
        assert lines == [f"MISS: {DRIFT}: 2.51 against <= 2.5, listed in signoff/pending as "
                         "fcota_sg13g2:spec:gain_variation"]
    else:
        with pytest.raises(Unmet, match=re.escape("meets <= 2.5, so remove misses.gain_var_db")):
            judge(checks, misses, pending)


def test_listed_miss_without_its_pending_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("empsize:size:fcota  reason\n")
    with pytest.raises(Unmet, match="signoff/pending has no fcota_sg13g2:spec:gain_variation"):
        judge([(DRIFT, 11.0, "<=", 2.5)], {"gain_var_db": "fcota_sg13g2:spec:gain_variation"}, path)


def test_unlisted_miss_fails_beside_a_listed_one_in_either_order(pending):
    misses = {"pcascode_compliance": "empsize:size:fcota"}
    listed, unlisted = (PMOS, 0.038, ">=", 0.05), ("DC gain, worst (dB)", 60.7, ">=", 63.0)
    for checks in ([listed, unlisted], [unlisted, listed]):
        with pytest.raises(Unmet, match=re.escape("DC gain, worst (dB): 60.7 against >= 63")):
            judge(checks, misses, pending)
    assert len(judge([listed], misses, pending)) == 1


def test_a_listed_target_that_names_no_check_fails(pending):
    with pytest.raises(SizeError, match="misses.ncascode_compliance names no check"):
        judge([(PMOS, 0.038, ">=", 0.05)], {"pcascode_compliance": "empsize:size:fcota",
                                           "ncascode_compliance": "empsize:size:fcota"}, pending)


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(SizeError, match="no pending list"):
        pending_rows(tmp_path / "none")


def test_committed_misses_stand_on_the_pending_list():
    rows = pending_rows()
    assert set(read_spec(SPEC)["misses"].values()) <= rows
    assert read_spec(ROOT / "specs" / "fcota.toml")["misses"] == {}


# SPECIFICATION
@pytest.mark.parametrize("text, says", [
    ('misses = "gain_var_db"', "misses must be a table"),
    ('[misses]\ndc_gain_db = "fcota_sg13g2:spec:dc_gain"', "misses.dc_gain_db is not a target that may be listed"),
    ('[misses]\ngain_var_db = ""', "is not the name of a row of signoff/pending"),
    ('[misses]\ngain_var_db = "two words"', "is not the name of a row of signoff/pending"),
    ("[misses]\ngain_var_db = 3", "is not the name of a row of signoff/pending"),
])
def test_garbled_misses_fail(tmp_path, text, says):
    body = SPEC.read_text().split("\n[misses]")[0]
    if not text.startswith("["):
        body = text + "\n" + body
        text = ""
    path = tmp_path / "spec.toml"
    path.write_text(body + "\n" + text + "\n")
    with pytest.raises(SizeError, match=re.escape(says)):
        read_spec(path)


# SIZER
def test_a_listed_drift_is_written_into_the_design_point(monkeypatch, tmp_path, pending):
    monkeypatch.setattr(fcota, "bias_levels", levels_once())
    monkeypatch.setattr(sizing, "PENDING", pending)
    spec = copy.deepcopy(read_spec(LOOSE))
    spec["targets"]["gain_var_db"] = 0.1
    spec["misses"] = {"gain_var_db": "fcota_sg13g2:spec:gain_variation"}
    design = FoldedCascode(kit=Kit("ihp-sg13g2"), vdd=1.2)
    report = design.size(spec, tables=TABLES, folder=tmp_path, jobs=2)
    assert report["misses"] and report["misses"][0].startswith(f"MISS: {DRIFT}: ")
    assert f"# {report['misses'][0]}" in design.header
    assert report["figures"]["gain_var_db"] > 0.1


def test_cascode_options_come_most_margin_first_in_either_order():
    low, high = (0.020, 0.5, 24.0, 40.0, 4), (0.038, 4.0, 22.0, 80.0, 8)
    assert fcota.most_margin([low, high]) == [high, low] == fcota.most_margin([high, low])
    assert fcota.most_margin([low, high], count=1) == [high]
