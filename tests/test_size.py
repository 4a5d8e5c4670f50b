import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from empsize import Kit
from empsize.blocks.fcota import FoldedCascode
from empsize.sizing import Unmet, judge, read_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "fcota.toml"
TABLES = ROOT / "tests" / "cases" / "lut"
SMALL = ROOT / "tests" / "cases" / "size" / "fcota_small.toml"


def size_command(tmp_path, spec=SPEC, kit="sky130A", extra=()):
    out = tmp_path / "fcota.toml"
    done = subprocess.run([sys.executable, "-m", "empsize", "size", "fcota", "--kit", kit, "--spec", str(spec),
                           "--tables", str(TABLES), "--out", str(out), "--work", str(tmp_path / "work"), "--no-predict",
                           *extra], capture_output=True, text=True, cwd=ROOT)
    return done, out


def body(text):
    """A design point without its comment lines, which name the command and the tables."""
    return "\n".join(line for line in text.splitlines() if not line.startswith("#"))


def test_small_tables_reproduce_the_committed_design_point(tmp_path):
    done, out = size_command(tmp_path)
    assert done.returncode == 0, done.stderr
    assert body(out.read_text()) == body(SMALL.read_text())


def test_the_report_names_its_command_and_the_design_point_the_sizing_alone(tmp_path):
    report = tmp_path / "sizing.rst"
    done, out = size_command(tmp_path, extra=("--rst", str(report)))
    assert done.returncode == 0, done.stderr
    assert "--rst" not in out.read_text().splitlines()[0]
    assert report.read_text().splitlines()[0].endswith(f"--no-predict --rst {report}")
    assert "   * - MT\n     - tail" in report.read_text()
    assert "| MT | tail |" in done.stdout and "| BIAS.M1 | core |" in done.stdout


def test_api_takes_the_same_step(tmp_path):
    design = FoldedCascode(kit=Kit("sky130A"), vdd=1.8)
    report = design.size(read_spec(SPEC), tables=TABLES, folder=tmp_path)
    reference = tomllib.loads(SMALL.read_text())
    assert {role: vars(size) for role, size in design.mos.items()} == \
        {role: {"w": values["w"], "l": values["l"], "nf": values["nf"]} for role, values in reference["mos"].items()}
    assert set(design.predicted) >= {"MT", "M1", "MCN2", "BIAS.M1", "BIAS.MC4"}
    assert report["figures"]["fold_ratio"] >= 2.5


def test_folding_pole_against_a_hand_calculation(tmp_path):
    """gm + gmbs of the PMOS cascode over the folding node's capacitance (the cascode's css, the cdd of the source and
    of the input device), each read from the tables here, with the junctions of the diffusions that the schematic
    gives FP."""
    from empsize.gmid import load
    design = FoldedCascode(kit=Kit("sky130A"), vdd=1.8)
    report = design.size(read_spec(SPEC), tables=TABLES, folder=tmp_path)
    mos, figures = design.mos, report["figures"]
    pfet, nfet = (load("sky130A", device, "tt", TABLES) for device in ("pfet_01v8", "nfet_01v8"))
    branch = report["currents"]["branch"]
    cascode, source, pair = mos["pcascode"], mos["psource"], mos["input"]
    vdd, fold = 1.8, 1.4
    density = branch / cascode.w
    curves = pfet.curves(cascode.l, fold - 0.9, vdd - fold, 27.0)
    vgs = float(__import__("numpy").interp(density, curves["id_w"], pfet.axes["vgs"]))
    scale = lambda width: width / 5.0
    conductance = sum(pfet.at(name, cascode.l, fold - 0.9, vdd - fold, 27.0, vgs=vgs) for name in ("gm", "gmbs")) * \
        scale(cascode.w)
    capacitance = pfet.at("css", cascode.l, fold - 0.9, vdd - fold, 27.0, vgs=vgs) * scale(cascode.w)
    pbias = 1.8 - 1.13
    capacitance += pfet.at("cdd", source.l, vdd - fold, 0.0, 27.0, vgs=vdd - pbias) * scale(source.w)
    capacitance += nfet.at("cdd", pair.l, 1.1, 0.3, 27.0, gmid=20) * scale(pair.w)
    drains = lambda size: (size.nf + 1) // 2 * size.w / size.nf
    capacitance += 0.5e-15 * (drains(pair) + drains(source) + (cascode.nf + 2) // 2 * cascode.w / cascode.nf)
    pole = conductance / (2 * math.pi * capacitance) / 1e6
    assert figures["fold_pole_tt_mhz"] == pytest.approx(pole, rel=0.25)


@pytest.mark.parametrize("jobs", ["0", "-2"])
def test_jobs_below_one_fail(tmp_path, jobs):
    done, _ = size_command(tmp_path, extra=("--jobs", jobs))
    assert done.returncode == 2 and "at least one" in done.stderr


@pytest.mark.parametrize("change, says", [
    ({"dc_gain_db": 95.0}, "output resistance"),
    ({"current_ua": [45.0, 30.0]}, "supply current"),
    ({"compliance_v": 0.2}, "tail headroom"),
    ({"cascode_gmid": [30.0]}, "pcascode compliance"),
    ({"ugf_mhz": 60.0}, "supply current"),          # the current that would meet it is past the bound
    ({"input_max_w": 20.0}, "tail headroom"),
])
def test_unmet_specification_names_the_constraint(tmp_path, change, says):
    text = SPEC.read_text()
    for key, value in change.items():
        lines = [line for line in text.splitlines() if line.startswith(f"{key} =")]
        text = text.replace(lines[0], f"{key} = {value}")
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    done, out = size_command(tmp_path, spec)
    assert done.returncode == 2 and says in done.stderr, done.stderr
    assert len(done.stderr.strip().splitlines()) == 1 and not out.exists()


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("load_pf = 2.0", ""), "no load_pf"),
    (lambda text: text.replace("[choices]", "[options]"), "no choices."),
    (lambda text: text.replace("vdd = 1.8", "vdd = \"high\""), "vdd"),
    (lambda text: text.replace("lengths = [0.5, 1.0, 2.0]", "lengths = []"), "not a number"),
    (lambda text: text + "\n[[[", "not a TOML file"),
])
def test_garbled_or_incomplete_spec_fails(tmp_path, edit, says):
    spec = tmp_path / "spec.toml"
    spec.write_text(edit(SPEC.read_text()))
    done, out = size_command(tmp_path, spec)
    assert done.returncode == 2 and says in done.stderr, done.stderr
    assert len(done.stderr.strip().splitlines()) == 1 and not out.exists()


def test_wrong_kit_fails_cleanly(tmp_path):
    done, out = size_command(tmp_path, kit="nokit")
    assert done.returncode == 2 and "unknown kit 'nokit'" in done.stderr and not out.exists()


def loop_bench(design, folder, corner="tt", temperature=27):
    """The loop bench on a design, assembled with its cells and models as signoff would."""
    from empsize.netlist import subckt
    from empsize.spice import assemble, model_header, run
    from empsize.nodeset import write
    kit = design.kit
    Path(folder).mkdir(parents=True, exist_ok=True)
    start = write(design, folder, "tests/test_size.py")
    text = assemble(ROOT / "benches" / "loop.sp", model_header(kit, corner),
                    "\n".join(subckt(cell, kit) for cell in design.cells()), kit.corner(corner).vdd, temperature,
                    start)
    return run(text, folder, kit, name="loop.sp", expect=["dc_gain_db", "ugf_mhz", "pm_deg", "idd_ua"])


def test_predicted_gain_and_unity_gain_frequency_against_the_loop_bench(tmp_path):
    """The sizer's figures at tt, 27 C against the Tian-probe loop bench, close enough to tell a factor of 2."""
    design = FoldedCascode(kit=Kit("sky130A"), vdd=1.8)
    report = design.size(read_spec(SPEC), tables=TABLES, folder=tmp_path / "size")
    bench = loop_bench(design, tmp_path / "loop")
    figures = report["figures"]
    assert figures["ugf_tt_mhz"] == pytest.approx(bench["ugf_mhz"], rel=0.3)
    assert figures["gain_tt_db"] == pytest.approx(bench["dc_gain_db"], abs=6.0)


@pytest.mark.parametrize("value, sense, bound, meets", [
    (2.5, ">=", 2.5, True), (2.4999, ">=", 2.5, False), (105.0, "<=", 105.0, True), (105.001, "<=", 105.0, False),
    (float("nan"), ">=", 1.0, False),
])
def test_constraint_just_past_its_bound(value, sense, bound, meets):
    checks = [("first", 10.0, ">=", 1.0), ("second", value, sense, bound)]
    if meets:
        judge(checks)
    else:
        with pytest.raises(Unmet, match="second"):
            judge(checks)
    # the first constraint that misses is named, whichever comes first
    with pytest.raises(Unmet, match="first"):
        judge([("first", 0.0, ">=", 1.0), ("second", 1e9, "<=", 1.0)])
    with pytest.raises(Unmet, match="second"):
        judge([("second", 1e9, "<=", 1.0), ("first", 0.0, ">=", 1.0)])


def test_lookup_by_current_density_stays_inside_the_curve():
    from empsize.gmid import GridError, load
    from empsize.sizing import at_density
    table = load("sky130A", "nfet_01v8", "tt", TABLES)
    curve = table.curves(1.0, 0.9, 0.0, 27.0)["id_w"]
    low, high = float(curve[0]), float(curve[-1])
    for density in (low, high, (low * high) ** 0.5):
        vgs = at_density(table, "vgs", 1.0, 0.9, 0.0, 27.0, density)
        assert at_density(table, "id_w", 1.0, 0.9, 0.0, 27.0, density) == pytest.approx(density, rel=0.05)
        assert table.axes["vgs"][0] <= vgs <= table.axes["vgs"][-1]
    for density in (low * 0.99, high * 1.01, float("nan")):
        with pytest.raises(GridError, match="ID/W"):
            at_density(table, "vgs", 1.0, 0.9, 0.0, 27.0, density)
