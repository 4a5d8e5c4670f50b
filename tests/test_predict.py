import pytest

from empsize import Kit
from empsize.blocks.fcota import FoldedCascode
from empsize.predict import PredictError, compare, operating_point, read_op, report

KIT = Kit("sky130A")


def measured(**values):
    return {name: {"id": value, "gm": value * 20} for name, value in values.items()}


@pytest.mark.parametrize("sign", [1, -1])
def test_a_miss_just_past_the_limit_is_listed_in_both_signs(sign):
    actual = measured(MA=10e-6, MB=10e-6)
    predicted = {"MA": {"id": 10e-6 * (1 + sign * 0.199), "gm": 200e-6},
                 "MB": {"id": 10e-6 * (1 + sign * 0.201), "gm": 200e-6}}
    misses = compare(predicted, actual)
    assert [(name, quantity) for name, quantity, *_ in misses] == [("MB", "id")]
    assert misses[0][4] == pytest.approx(sign * 0.201)


def test_gm_is_held_as_well_as_id():
    misses = compare({"MA": {"id": 10e-6, "gm": 150e-6}}, measured(MA=10e-6))
    assert [(name, quantity) for name, quantity, *_ in misses] == [("MA", "gm")]


def test_a_device_with_no_operating_point_fails():
    with pytest.raises(PredictError, match="no operating-point value for MB"):
        compare({"MA": {"id": 1e-6, "gm": 2e-5}, "MB": {"id": 1e-6, "gm": 2e-5}}, measured(MA=1e-6))
    with pytest.raises(PredictError, match="not positive"):
        compare({"MA": {"id": 1e-6, "gm": 2e-5}}, measured(MA=0.0))


@pytest.mark.parametrize("text, says", [
    ("MT id 1.2e-05\nMT gm\n", "cannot read"),
    ("MT id 1.2e-05\nMT vth 0.5\n", "cannot read"),
    ("MT id nan\n", "cannot read"),
    ("MT id 1e999\n", "not a finite"),
])
def test_a_garbled_operating_point_file_fails(tmp_path, text, says):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(PredictError, match=says):
        read_op(path)
    with pytest.raises(PredictError, match="no operating-point file"):
        read_op(tmp_path / "absent.txt")


def test_a_renamed_device_fails():
    design = FoldedCascode.from_design(KIT)
    design.predicted = dict(design.predicted)
    design.predicted["MTAIL"] = design.predicted.pop("MT")
    with pytest.raises(PredictError, match="MTAIL"):
        operating_point(design, "unused")


def test_design_point_against_its_operating_point(tmp_path, capsys):
    design = FoldedCascode.from_design(KIT)
    misses = report(design, tmp_path)
    values = read_op(tmp_path / "predict" / "op.txt")
    assert set(values) == set(design.predicted)
    assert "prediction check at tt, 27 C" in capsys.readouterr().out
    # the OTA devices are wide and sit in the tables' grid, so none of them may miss
    assert not [miss for miss in misses if not miss[0].startswith("BIAS.")]


# SG13G2, BOOSTED
def test_sg13g2_probes_name_the_boosted_devices():
    from empsize.predict import kinds_of, vector
    design = FoldedCascode.from_design(Kit("ihp-sg13g2"))
    design.predicted = {name: {"id": 1e-6, "gm": 2e-5} for name in ("MB", "MBL", "MCN2", "BIAS.M1")}
    kinds = kinds_of(design)
    assert (kinds["MB"], kinds["MBL"]) == ("nfet", "pfet")
    assert vector(design.kit, "MB", "nfet", "gm") == "@n.xdut.xmb.nsg13_lv_nmos[gm]"
    assert vector(design.kit, "BIAS.M1", "nfet", "id") == "@n.xdut.xbias.xm1.nsg13_lv_nmos[ids]"
    design.predicted["MCN1"] = {"id": 1e-6, "gm": 2e-5}
    with pytest.raises(PredictError, match="the schematic does not have: MCN1"):
        kinds_of(design)


def test_sg13g2_design_point_holds_no_predictions():
    with pytest.raises(PredictError, match="holds no predictions"):
        report(FoldedCascode.from_design(Kit("ihp-sg13g2")), "unused")
