import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from empsize import Kit
from empsize import sizecheck
from empsize.sizecheck import CheckError, compare, error, loop_deck, worst_points

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests" / "cases" / "lut"
SPECS = {"committed": ROOT / "specs" / "fcota.toml",
         "5pf_8mhz": ROOT / "tests" / "cases" / "size" / "fcota_5pf_8mhz.toml",
         "1pf_25mhz": ROOT / "tests" / "cases" / "size" / "fcota_1pf_25mhz.toml"}
FIGURES = [name for name, *_ in sizecheck.FIGURES]


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    work = tmp_path_factory.mktemp("sizecheck")
    kit = Kit("sky130A")
    return work, {name: sizecheck.check(kit, spec, TABLES, work, 3, progress=lambda text: None)[1]
                  for name, spec in SPECS.items()}


# THE SIZER AGAINST THE LOOP BENCH
@pytest.mark.parametrize("where", ["tt", "worst"])
@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("spec", list(SPECS))
def test_sizer_figure_within_five_percent_of_the_loop_bench(checked, spec, figure, where):
    """On the small tables of the tests, at tt and 27 C and at the figure's worst point."""
    rows = [row for row in checked[1][spec] if row[0] == figure]
    chosen = rows[0] if where == "tt" else rows[-1]
    assert abs(chosen[5]) <= sizecheck.LIMIT, chosen


def test_folding_pole_against_the_operating_point(checked):
    """The folding pole that the deck measures against (gm + gmbs + gds) / (2 pi C) of FP from the devices' own
    operating point: the source side of the PMOS cascode, the drains of the PMOS source and the input device."""
    fold = checked[0] / "fcota" / "bench" / "tt_27" / "fold"
    deck = (fold / "fold.sp").read_text()
    nfet, pfet = "msky130_fd_pr__nfet_01v8", "msky130_fd_pr__pfet_01v8"
    devices = {"mcp2": pfet, "mp2": pfet, "m2": nfet}
    quantities = ("gm", "gmbs", "gds", "css", "cdd", "cgso", "cgdo", "capbs", "capbd")
    prints = [f"print @m.xdut.x{name}.{model}[{quantity}]" for name, model in devices.items() for quantity in quantities]
    probe = fold / "probe.sp"
    probe.write_text(deck.replace("ac dec", "op\n" + "\n".join(prints) + "\nac dec", 1))
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=fold, capture_output=True, text=True)
    values = {(name, quantity): float(value) for name, quantity, value in
              re.findall(r"^@m\.xdut\.x(\w+)\.\w+\[(\w+)\]\s*=\s*(\S+)", done.stdout, re.M)}
    assert len(values) == len(devices) * len(quantities), done.stdout[-2000:]
    measured = float(re.search(r"^fold_pole_mhz\s*=\s*(\S+)", done.stdout, re.M)[1])
    conductance = sum(values[("mcp2", quantity)] for quantity in ("gm", "gmbs", "gds")) + \
        values[("mp2", "gds")] + values[("m2", "gds")]
    capacitance = values[("mcp2", "css")] + values[("mcp2", "cgso")] + values[("mcp2", "capbs")] + \
        sum(values[(name, "cdd")] + values[(name, "cgdo")] + values[(name, "capbd")] for name in ("mp2", "m2"))
    hand = conductance / (2 * math.pi * capacitance) / 1e6
    assert measured == pytest.approx(hand, rel=0.05)


def test_schematic_carries_the_junctions_that_the_sizer_counts(checked):
    """The fold deck's netlist gives every MOS device drain and source areas, so the loop bench sees them."""
    deck = (checked[0] / "fcota" / "bench" / "tt_27" / "fold" / "fold.sp").read_text()
    devices = [line for line in deck.splitlines() if re.match(r"X\w+ .* sky130_fd_pr__[np]fet_01v8 ", line)]
    assert devices and all(re.search(r" ad=\S+ pd=\S+ as=\S+ ps=\S+", line) for line in devices)


# THE CHECK ITSELF
def test_gain_is_compared_as_a_ratio_just_past_the_limit():
    assert error("gain_db", 60.0, 60.0) == 0
    for ratio, miss in ((1.0501, True), (1.0499, False), (0.9499, True), (0.9501, False)):
        assert (abs(error("gain_db", 60.0 + 20 * math.log10(ratio), 60.0)) > sizecheck.LIMIT) is miss


@pytest.mark.parametrize("predicted, simulated, miss", [(10.51, 10.0, True), (10.49, 10.0, False),
                                                       (9.49, 10.0, True), (9.51, 10.0, False)])
def test_ratio_just_past_the_limit(predicted, simulated, miss):
    assert (abs(error("ugf_mhz", predicted, simulated)) > sizecheck.LIMIT) is miss


@pytest.mark.parametrize("predicted, simulated", [(math.nan, 1.0), (1.0, math.inf), (1.0, 0.0), (1.0, -2.0)])
def test_garbled_value_fails(predicted, simulated):
    with pytest.raises(CheckError):
        error("ugf_mhz", predicted, simulated)


def figures(ugf, gain, fold, supply):
    return {"ugf_mhz": ugf, "gain_db": gain, "fold_pole_mhz": fold, "supply_ua": supply}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_both_orders(order):
    each = dict(list({("tt", 27): figures(15, 70, 200, 60), ("ss", -55): figures(12, 72, 150, 50),
                      ("ff", 125): figures(18, 66, 250, 90)}.items())[::order])
    chosen = worst_points(each)
    assert chosen[("ss", -55)] == ["worst unity-gain frequency", "worst folding pole"]
    assert chosen[("ff", 125)] == ["worst DC gain", "worst supply current"]
    assert chosen[("tt", 27)] == ["tt"]


def test_missing_simulated_figure_fails():
    each = {("tt", 27): figures(15, 70, 200, 60), ("ss", -55): figures(12, 72, 150, 50)}
    simulated = {("tt", 27): figures(15, 70, 200, 60)}
    with pytest.raises(CheckError, match="ss, -55"):
        compare(each, simulated)
    simulated[("ss", -55)] = {"ugf_mhz": 12}
    with pytest.raises(CheckError, match="no simulated"):
        compare(each, simulated)


def test_loop_bench_without_its_code_line_fails(monkeypatch, tmp_path):
    assert "foreach code 7\n" in loop_deck(7, 2.0) and ".param cload=5p\n" in loop_deck(7, 5.0)
    bench = tmp_path / "loop.sp"
    from empsize.spice import inline
    text = "\n".join(inline((ROOT / "benches" / "loop.sp").read_text().splitlines()))
    assert "foreach code 0 1 2 3 4 5 6 7" in text
    bench.write_text(text.replace("foreach code 0 1 2 3 4 5 6 7", "foreach code 0 1"))
    monkeypatch.setattr(sizecheck, "LOOP", bench)
    with pytest.raises(CheckError):
        loop_deck(7, 2.0)


@pytest.mark.parametrize("kit, spec, jobs, says", [("sky130A", SPECS["committed"], "0", "--jobs 0"),
                                                 ("nokit", SPECS["committed"], "3", "nokit"),
                                                 ("sky130A", Path("/nonexistent/fcota.toml"), "3", "no specification")])
def test_bad_input_fails(tmp_path, kit, spec, jobs, says):
    done = subprocess.run([sys.executable, "-m", "empsize.sizecheck", "--kit", kit, "--spec", str(spec), "--tables",
                           str(TABLES), "--work", str(tmp_path), "--jobs", jobs], capture_output=True, text=True,
                          cwd=ROOT)
    assert done.returncode == 2 and says in done.stderr


def test_missing_tables_fail(tmp_path):
    done = subprocess.run([sys.executable, "-m", "empsize.sizecheck", "--kit", "sky130A", "--spec",
                           str(SPECS["committed"]), "--tables", str(tmp_path / "none"), "--work", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2 and "lut" in done.stderr
