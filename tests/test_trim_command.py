import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import empsize.kits
from empsize import cli

ROOT = Path(__file__).resolve().parent.parent
LAUNCHER = ROOT / ".venv" / "bin" / "empsize"


def typed(arguments, cwd):
    """A command as typed after the README's set-up, with the environment's bin on PATH."""
    assert LAUNCHER.is_file(), "no empsize command: make venv writes it"
    environment = dict(os.environ, PATH=f"{LAUNCHER.parent}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run(["empsize", *arguments], cwd=cwd, capture_output=True, text=True, env=environment)


# THE COMMAND AS TYPED
def test_trim_writes_the_table_and_reproduces_the_committed_string(tmp_path):
    done = typed(["trim", "cgmbias", "--kit", "sky130A", "--bits", "3"], tmp_path)
    assert done.returncode == 0, done.stderr
    table = tmp_path / "build" / "trim" / "sky130A" / "cgmbias.txt"
    record = json.loads((table.parent / "cgmbias.json").read_text())
    assert table.read_text() in done.stdout
    assert "(12 of 12)" in done.stderr
    assert [row["code"] for row in record["codes"]] == list(range(8))
    assert record["reproduced"] is True
    assert "reproduces the committed string within one unit" in done.stdout
    assert "The committed string keeps every rule." in done.stdout
    assert "sits at an end of the range" in done.stdout
    for figures in record["corners"].values():
        assert figures["optimum"]["card"] < figures["optimum"]["simulated"]
        assert max(figures["spreads"][tcs][figures["code"]] for tcs in ("simulated", "card")) <= 10
    assert "tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} = -0.00247/K" in done.stdout


def test_emit_as_typed_and_as_a_module_write_the_same_bytes(tmp_path):
    (tmp_path / "typed").mkdir()
    (tmp_path / "module").mkdir()
    done = typed(["emit", "cgmbias", "--kit", "sky130A", "--out", "views"], tmp_path / "typed")
    assert done.returncode == 0, done.stderr
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, "-m", "empsize", "emit", "cgmbias", "--kit", "sky130A", "--out", "views"],
                   cwd=tmp_path / "module", check=True, capture_output=True, env=environment)
    names = sorted(path.name for path in (tmp_path / "typed" / "views").iterdir())
    assert names == ["cgmbias.gds", "cgmbias.lef", "cgmbias.spice", "cgmbias_nodeset.spice"]
    for name in names:
        assert (tmp_path / "typed" / "views" / name).read_bytes() == (tmp_path / "module" / "views" / name).read_bytes()


# FAILURES: ONE LINE, STATUS 2, NOTHING WRITTEN
def fails(capsys, tmp_path, *arguments):
    out = tmp_path / "out"
    status = cli.main(["trim", "cgmbias", *arguments, "--out", str(out), "--work", str(tmp_path / "work")])
    captured = capsys.readouterr()
    assert status == 2
    assert captured.out == "" and len(captured.err.strip().splitlines()) == 1
    assert not out.exists() and not (tmp_path / "work").exists()
    return captured.err


def kit_copy(tmp_path, monkeypatch, old, new):
    folder = tmp_path / "kits"
    folder.mkdir()
    for path in empsize.kits.FOLDER.glob("*.toml"):
        shutil.copy(path, folder)
    text = (folder / "sky130A.toml").read_text()
    assert old in text
    (folder / "sky130A.toml").write_text(text.replace(old, new))
    monkeypatch.setattr(empsize.kits, "FOLDER", folder)


def test_unknown_kit(capsys, tmp_path):
    assert "unknown kit 'nokit'" in fails(capsys, tmp_path, "--kit", "nokit")


@pytest.mark.parametrize("bits", ["0", "9"])
def test_bits_out_of_range(capsys, tmp_path, bits):
    assert f"--bits must be 1 to 8, not {bits}" in fails(capsys, tmp_path, "--kit", "sky130A", "--bits", bits)


def test_kit_without_a_second_material(capsys, tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, 'materials = ["res_high", "res_xhigh"]', 'materials = ["res_high"]')
    assert "no second resistor material" in fails(capsys, tmp_path, "--kit", "sky130A")


def test_kit_with_the_same_material_twice(capsys, tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, 'materials = ["res_high", "res_xhigh"]', 'materials = ["res_high", "res_high"]')
    assert "no second resistor material" in fails(capsys, tmp_path, "--kit", "sky130A")


def test_missing_model_file(capsys, tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, "continuous/models_resistors.spice", "continuous/none.spice")
    assert "none.spice of res_high is missing" in fails(capsys, tmp_path, "--kit", "sky130A")


# THE PREDICTION AGAINST A SECOND SIMULATION
def test_prediction_against_the_core_with_the_kit_resistors(tmp_path):
    from empsize.blocks.cgmbias import BITS, ConstantGmBias
    from empsize.study import study_corner
    from empsize.trim import materials
    kit = empsize.kits.Kit("sky130A")
    result = study_corner(kit, ConstantGmBias.from_design(kit), materials(kit), "ff_rhigh", tmp_path, BITS)
    assert result["code"] == result["predicted"].code
    for code, value in result["spreads"].items():
        assert result["predicted"].spreads["simulated"][code] == pytest.approx(value, abs=0.3)

    # equations 2.6, 2.11, 2.5 and 2.10 at 25 C written out from the same parameters: M1 10/1, M2 40/1, so
    # sqrt(L1/W1) - sqrt(L2/W2) = sqrt(0.1) - sqrt(0.025) and 2 sqrt(W/L) times it is 1
    from empsize.study import equations
    bias = ConstantGmBias.from_design(kit)
    row = next(row for row in equations(bias, result["cores"][result["code"]], result["parameters"],
                                        result["temperatures"]) if row["temperature"] == 25)
    body = 1 + row["gamma"] / (2 * row["phi2f"] ** 0.5)
    term = 0.1 ** 0.5 - 0.025 ** 0.5
    assert row["gm26"] == pytest.approx(1 / row["rb"], rel=1e-9)
    assert row["gm211"] == pytest.approx(1 / (row["rb"] * body), rel=1e-9)
    assert row["ib25"] == pytest.approx(2 / (row["un_cox"] * row["rb"] ** 2) * term ** 2, rel=1e-9)
    assert row["ib210"] == pytest.approx(row["ib25"] / body ** 2, rel=1e-9)
    assert 0.2 < body - 1 < 0.35 and row["gm26"] < 1.1 * row["gm"]


def test_core_without_current_fails(tmp_path):
    from empsize.blocks.cgmbias import ConstantGmBias
    from empsize.trim import TrimError, run_core
    kit = empsize.kits.Kit("sky130A")
    with pytest.raises(TrimError, match="core 1 is off"):
        run_core(kit, ConstantGmBias.from_design(kit), "tt", ["RB0 rs0 rb0 10k", "RB1 rs1 rb1 1g"], tmp_path)


# RB OVER THE CODES
@pytest.mark.parametrize("values, holds", [([100.0, 100.99], True), ([100.0, 101.01], False)])
def test_rb_just_past_the_limit_in_both_orders(values, holds):
    from empsize.trim import rb_misses
    for order in (values, values[::-1]):
        misses = []
        moved = rb_misses("committed, tt", order, misses)
        assert moved == pytest.approx(0.99 if holds else 1.01)
        assert misses == ([] if holds else [("committed, tt", pytest.approx(1.01))])


@pytest.mark.parametrize("values", [[], [100.0, 0.0], [100.0, float("nan")]])
def test_garbled_rb_of_the_codes_fails(values):
    from empsize.trim import TrimError, rb_misses
    with pytest.raises(TrimError, match="not a list of positive"):
        rb_misses("committed, tt", values, [])


# CORE CHECK
def core_figures(**changes):
    import numpy as np
    figures = {"gm": np.full(3, 1e-4), "ib": np.full(3, 5e-6), "ir": np.full(3, 5e-6), "rs": np.full(3, 0.05),
               "nbias": np.full(3, 0.6), "pbias": np.full(3, 0.7)}
    for name, (index, value) in changes.items():
        figures[name][index] = value
    return figures


@pytest.mark.parametrize("changes, holds", [
    ({"ib": (1, 1.01e-7)}, True), ({"ib": (1, 0.99e-7)}, False), ({"ir": (2, 0.99e-7)}, False),
    ({"gm": (0, 0.0)}, False),
    ({"pbias": (2, 1.8 + 0.049)}, True), ({"pbias": (2, 1.8 + 0.051)}, False),
    ({"rs": (0, -0.049)}, True), ({"rs": (0, -0.051)}, False), ({"nbias": (1, -0.051)}, False)])
def test_core_just_inside_and_past_each_limit(changes, holds):
    from empsize.trim import TrimError, check_core
    if holds:
        check_core(core_figures(**changes), 1.8, "tt: core 0")
    else:
        with pytest.raises(TrimError, match="tt: core 0"):
            check_core(core_figures(**changes), 1.8, "tt: core 0")


def test_kit_without_the_model_file_entry(capsys, tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, 'subckt = "sky130_fd_pr__res_xhigh_po"\n', "")
    assert "res_xhigh names no model_file and subckt" in fails(capsys, tmp_path, "--kit", "sky130A")


@pytest.mark.parametrize("change, message", [("fixed second", "must be whole units of it"),
                                              ("no fixed", "must be res_high"),
                                              ("one material", "are res_xhigh and res_xhigh")])
def test_string_that_the_trim_cannot_place(change, message):
    import dataclasses
    from empsize.blocks.cgmbias import ConstantGmBias
    from empsize.trim import TrimError, string_units
    kit = empsize.kits.Kit("sky130A")
    bias = ConstantGmBias.from_design(kit)
    if change == "fixed second":
        bias = dataclasses.replace(bias, xhigh=dataclasses.replace(bias.xhigh, fixed=1, fixed_width=1.41, fixed_l=8))
    elif change == "no fixed":
        bias = dataclasses.replace(bias, high=dataclasses.replace(bias.high, fixed=0))
    else:
        bias = dataclasses.replace(bias, high=dataclasses.replace(bias.high, kind="res_xhigh"))
    with pytest.raises(TrimError, match=message):
        string_units(bias, ["res_high", "res_xhigh"])
