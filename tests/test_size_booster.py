import copy
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import levels_once

from empsize import Kit
from empsize.blocks import fcota
from empsize.blocks.cgmbias import Mos
from empsize.blocks.fcota import FoldedCascode, figures
from empsize.cell import SizeError
from empsize.sizing import Devices, Unmet, read_spec

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests" / "cases" / "lut"
SPEC = ROOT / "specs" / "fcota_sg13g2.toml"
LOOSE = ROOT / "tests" / "cases" / "size" / "fcota_sg13g2_booster.toml"
SKY130 = ROOT / "specs" / "fcota.toml"


@pytest.fixture(scope="module")
def levels():
    """The bias levels of the SG13G2 cgmbias, from ngspice once for the module."""
    return levels_once()


def size(levels, monkeypatch, tmp_path, path=LOOSE, **targets):
    monkeypatch.setattr(fcota, "bias_levels", levels)
    spec = copy.deepcopy(read_spec(path))
    spec["targets"].update(targets)
    design = FoldedCascode(kit=Kit("ihp-sg13g2"), vdd=1.2)
    try:
        report = design.size(spec, tables=TABLES, folder=tmp_path, jobs=2)
    except Unmet as error:
        report = error
    return design, report


@pytest.fixture(scope="module")
def sized(levels, tmp_path_factory):
    with pytest.MonkeyPatch.context() as monkeypatch:
        design, report = size(levels, monkeypatch, tmp_path_factory.mktemp("booster"))
    assert not isinstance(report, Unmet), report
    return design, report


# SIZES
def test_booster_at_the_mirror_length_and_density(sized):
    design, report = sized
    mirror, booster = design.mos["nmirror"], design.mos["booster"]
    assert design.booster is True
    assert booster.l == mirror.l
    currents = report["currents"]
    assert currents["booster"] / booster.w == pytest.approx(currents["branch"] / mirror.w, rel=0.03)
    assert vars(design.mos["boostload"]) == {"w": 5.0, "l": 1.0, "nf": 1}


def test_predictions_drop_the_diode_side_cascode(sized):
    design, _ = sized
    assert "MCN1" not in design.predicted
    assert {"MB", "MBL", "MCN2", "MN1", "MN2"} <= set(design.predicted)
    assert design.predicted["MB"]["id"] == pytest.approx(design.predicted["MBL"]["id"])


# FIGURES
def test_boosted_output_resistance_against_a_hand_calculation(sized):
    """The NMOS side with the booster over the plain cascode, from gm and gds of the tables at the sizer's nodes:
    about the booster's gain gm/(gds + gds of the load)."""
    design, report = sized
    point = report["figures"]["points"][("tt", 27)]
    devices = Devices(Kit("ihp-sg13g2"), TABLES)
    mos = design.mos

    def value(kind, quantity, size, vds, vsb, current):
        return devices.at(kind, "tt", 27, quantity, size.l, vds, vsb, density=current / size.w) * size.w / devices.width

    vdd, vcm = 1.2, 0.6
    boost, branch = point["booster_ua"] * 1e-6, point["branch_ua"] * 1e-6
    y2, g2 = point["y2"], point["g2"]
    gain = value("nfet", "gm", mos["booster"], g2, 0.0, boost) / (
        value("nfet", "gds", mos["booster"], g2, 0.0, boost) + value("pfet", "gds", mos["boostload"], vdd - g2, 0.0, boost))
    gm, gmb, gds = (value("nfet", name, mos["ncascode"], vcm - y2, y2, branch) for name in ("gm", "gmbs", "gds"))
    gds_mirror = value("nfet", "gds", mos["nmirror"], y2, 0.0, branch)
    plain = 1 / gds + 1 / gds_mirror + (gm + gmb) / gds / gds_mirror
    boosted = 1 / gds + 1 / gds_mirror + ((1 + gain) * gm + gmb) / gds / gds_mirror
    assert point["booster_gain"] == pytest.approx(gain, rel=0.02)
    assert point["rout_n_plain"] == pytest.approx(plain, rel=0.02)
    assert point["rout_n"] == pytest.approx(boosted, rel=0.02)
    assert 0.7 * gain < point["rout_n"] / point["rout_n_plain"] < 1.3 * gain


def test_supply_includes_the_booster_branch(levels, monkeypatch, tmp_path, sized):
    design, report = sized
    monkeypatch.setattr(fcota, "bias_levels", levels)
    spec = copy.deepcopy(read_spec(LOOSE))
    spec["choices"]["booster"] = False
    plain = FoldedCascode(kit=design.kit, vdd=1.2, mos={role: size for role, size in design.mos.items()
                                                         if role not in ("booster", "boostload")})
    without = figures(plain, spec, tables=TABLES, folder=tmp_path, jobs=2)
    point = report["figures"]["points"][("tt", 27)]
    assert point["booster_ua"] > 1.0
    assert report["figures"]["supply_tt_ua"] - without["supply_tt_ua"] == pytest.approx(point["booster_ua"], rel=0.01)


def test_the_phase_margin_takes_the_booster_pole(sized):
    _, report = sized
    found = report["figures"]
    assert 0 < found["phase_margin_deg"] < 90
    assert found["booster_over_ugf"] > 0


# GAIN VARIATION
def test_gain_variation_just_past_and_just_inside_the_prediction(levels, monkeypatch, tmp_path):
    _, error = size(levels, monkeypatch, tmp_path, gain_var_db=0.1)
    message = str(error)
    assert isinstance(error, Unmet) and "\n" not in message
    predicted = float(re.match(r"DC gain variation at tt, -55 to 125 C \(dB\): ([0-9.]+) against <= 0.1", message)[1])
    assert "output resistance of the PMOS side, which sets the gain," in message and "would help" in message

    _, past = size(levels, monkeypatch, tmp_path, gain_var_db=predicted - 0.01)
    assert isinstance(past, Unmet) and str(past).startswith(f"DC gain variation at tt, -55 to 125 C (dB): {predicted:.2f}")

    design, inside = size(levels, monkeypatch, tmp_path, gain_var_db=predicted + 0.01)
    assert not isinstance(inside, Unmet), inside
    assert inside["figures"]["gain_var_db"] <= predicted + 0.01
    assert ("DC gain variation at tt, -55 to 125 C (dB)", inside["figures"]["gain_var_db"], "<=", predicted + 0.01) \
        in inside["checks"]


# SKY130 AND WRONG INPUTS
def test_the_sky130_specification_has_no_booster():
    spec = read_spec(SKY130)
    assert spec["choices"].get("booster", False) is False and "gain_var_db" not in spec["targets"]
    assert read_spec(SPEC)["choices"]["booster"] is True


@pytest.mark.parametrize("line, says", [
    ('booster = "yes"', "choices.booster = 'yes' is not true or false"),
    ("booster = 1", "choices.booster = 1 is not true or false"),
    ("gain_var_db = -1.0", "targets.gain_var_db = -1.0 is not a number of dB above 0"),
])
def test_garbled_booster_or_variation_fails(tmp_path, line, says):
    key = line.split(" =")[0]
    text = SPEC.read_text()
    old = next(item for item in text.splitlines() if item.startswith(f"{key} ="))
    spec = tmp_path / "spec.toml"
    spec.write_text(text.replace(old, line))
    out = tmp_path / "fcota.toml"
    done = subprocess.run([sys.executable, "-m", "empsize", "size", "fcota", "--kit", "ihp-sg13g2", "--spec", str(spec),
                           "--tables", str(TABLES), "--out", str(out), "--work", str(tmp_path / "work"),
                           "--no-predict", "--jobs", "2"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2 and says in done.stderr and not out.exists(), done.stderr
    with pytest.raises(SizeError, match=re.escape(says)):
        read_spec(spec)


def test_a_design_without_the_booster_roles_is_not_assessed(tmp_path):
    design = FoldedCascode(kit=Kit("ihp-sg13g2"), vdd=1.2, mos={"tail": Mos(16, 1, 4)})
    with pytest.raises(SizeError, match="fcota has no size for input"):
        figures(design, SPEC, tables=TABLES, folder=tmp_path, jobs=2)
