"""The sizer's loop over the input pair makes progress: a pass that falls short of the unity-gain target comes back
with at least the next tail copy, and the loop stops with one line where no more current can help or a pass changed
nothing. All on the small tables of tests/cases/lut."""
import copy
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import levels_once

from empsize import Kit
from empsize.blocks import fcota
from empsize.blocks.fcota import FoldedCascode, tail_copies
from empsize.sizing import Unmet, read_spec

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests" / "cases" / "lut"
COMMITTED = ROOT / "specs" / "fcota.toml"
# 3.4 pF: the first pass gives 8 copies of M1 and 13.88 MHz against 14 MHz; the ninth copy gives 15.39 MHz at
# 102.2 uA. Before the loop took the next copy, it sized 8 copies four times and stopped with
# "unity-gain frequency, worst (MHz): 13.88 against >= 14".
HEAVY = ROOT / "tests" / "cases" / "size" / "fcota_3p4pf_14mhz.toml"


def size_command(tmp_path, spec):
    out = tmp_path / "fcota.toml"
    done = subprocess.run([sys.executable, "-m", "empsize", "size", "fcota", "--kit", "sky130A", "--spec", str(spec),
                           "--tables", str(TABLES), "--out", str(out), "--work", str(tmp_path / "work"), "--no-predict",
                           "--jobs", "2"], capture_output=True, text=True, cwd=ROOT)
    return done, out


@pytest.fixture(scope="module")
def levels():
    """The bias levels of cgmbias, from ngspice once for the module; every sizing below starts from them."""
    return levels_once()


def size(levels, monkeypatch, tmp_path, ugf_mhz=None, current_top=None):
    """Sizes the heavy case through the API; returns the design, the report (or the Unmet) and the progress lines."""
    monkeypatch.setattr(fcota, "bias_levels", levels)
    spec = copy.deepcopy(read_spec(HEAVY))
    if ugf_mhz is not None:
        spec["targets"]["ugf_mhz"] = ugf_mhz
    if current_top is not None:
        spec["targets"]["current_ua"][1] = current_top
    lines = []
    design = FoldedCascode(kit=Kit("sky130A"), vdd=1.8)
    try:
        report = design.size(spec, tables=TABLES, folder=tmp_path, progress=lines.append, jobs=2)
    except Unmet as error:
        report = error
    return design, report, [line for line in lines if line.startswith("input pair:")]


def test_the_heavy_case_is_the_committed_specification_with_another_load():
    heavy, committed = tomllib.loads(HEAVY.read_text()), tomllib.loads(COMMITTED.read_text())
    assert heavy.pop("load_pf") == 3.4 and committed.pop("load_pf") == 2.0
    assert heavy == committed


def test_a_target_just_above_one_tail_multiple_takes_the_next(tmp_path):
    done, out = size_command(tmp_path, HEAVY)
    assert done.returncode == 0, done.stderr
    passes = [line for line in done.stdout.splitlines() if line.startswith("input pair:")]
    assert passes == ["input pair: gm/ID 22 at L 1 um, tail 8 x M1, sources 8 x M3",
                      "input pair: gm/ID 22 at L 1 um, tail 9 x M1, sources 9 x M3"]
    assert "with at least 9 x M1 at gm/ID 22, L 1 um" in done.stdout
    design = tomllib.loads(out.read_text())
    assert design["mos"]["tail"] == {"w": 90, "l": 1, "nf": 9}
    ugf = next(line for line in done.stdout.splitlines() if line.startswith("| unity-gain frequency, worst (MHz)"))
    assert float(ugf.split("|")[2]) >= 14.0


@pytest.mark.parametrize("ugf_mhz, copies, passes", [(13.87, 8, 1), (13.9, 9, 2)])
def test_target_just_under_and_just_over_what_eight_copies_give(levels, monkeypatch, tmp_path, ugf_mhz, copies,
                                                                passes):
    """Eight copies give 13.883 MHz: a target under it is met in one pass, a target over it by the ninth copy."""
    design, report, lines = size(levels, monkeypatch, tmp_path, ugf_mhz=ugf_mhz)
    assert not isinstance(report, Unmet), report
    assert design.mos["tail"].nf == copies and len(lines) == passes
    assert report["figures"]["ugf_mhz"] >= ugf_mhz


def test_a_pass_that_changes_nothing_stops_after_one_repeat(levels, monkeypatch, tmp_path):
    """A tail rounding that cannot pass eight copies leaves the second pass as the first: the loop stops there with
    the reason, not after four passes."""
    monkeypatch.setattr(fcota, "tail_copies", lambda current, ib: min(tail_copies(current, ib), 8))
    _, error, lines = size(levels, monkeypatch, tmp_path)
    assert isinstance(error, Unmet) and len(lines) == 2
    message = str(error)
    assert message.startswith("unity-gain frequency, worst (MHz): 13.88 against >= 14 with tail 8 x M1")
    assert "pass 2 sized the same design as pass 1" in message and "would help" in message
    assert "\n" not in message


@pytest.mark.parametrize("current_top, says, passes", [
    (102.5, None, 2),                                       # the ninth copy draws 102.2 uA
    (102.0, "supply current at tt, 27 C (uA): 102.2 against <= 102 with tail 9 x M1, sized again since the "
            "unity-gain frequency, worst (MHz): 13.88 against >= 14", 2),
    (92.0, "unity-gain frequency, worst (MHz): 13.88 against >= 14 with tail 8 x M1 and input gm/ID 22 at L 1 um, "
           "and the supply current at tt, 27 C is already 92.45 uA against <= 92", 1),
])
def test_the_current_bound_stops_the_loop_with_its_reason(levels, monkeypatch, tmp_path, current_top, says, passes):
    design, report, lines = size(levels, monkeypatch, tmp_path, current_top=current_top)
    assert len(lines) == passes
    if says is None:
        assert not isinstance(report, Unmet), report
        assert design.mos["tail"].nf == 9 and report["figures"]["supply_tt_ua"] <= current_top
    else:
        assert isinstance(report, Unmet) and str(report).startswith(says), report
        assert "targets.current_ua" in str(report)


def test_the_command_stops_on_the_current_bound_with_one_line(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text(HEAVY.read_text().replace("current_ua = [45.0, 105.0]", "current_ua = [45.0, 92.0]"))
    assert spec.read_text() != HEAVY.read_text()
    done, out = size_command(tmp_path, spec)
    assert done.returncode == 2 and "supply current at tt, 27 C is already" in done.stderr, done.stderr
    assert len(done.stderr.strip().splitlines()) == 1 and not out.exists()
    assert done.stdout.count("input pair:") == 1


@pytest.mark.parametrize("need, copies", [(0.0, 1), (1.2, 2), (5.0, 5), (5.04, 5), (5.06, 6), (5.96, 6)])
def test_tail_copies_round_down_only_within_five_percent_of_a_copy(need, copies):
    ib = 4.67e-6
    assert tail_copies(need * ib / 2, ib) == copies
