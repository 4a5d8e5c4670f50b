import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from empsize import Kit, lut, lutcheck
from empsize.gmid import Table, load
from empsize.lut import LutError
from empsize.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests" / "cases" / "lut"
DEVICES = [("sky130A", "nfet_01v8"), ("sky130A", "pfet_01v8"), ("ihp-sg13g2", "sg13_lv_nmos"),
           ("ihp-sg13g2", "sg13_lv_pmos")]
POINTS = 24
SEED = 11


# SHORT SET ON THE SMALL TABLES
@pytest.fixture(scope="module")
def short_set(tmp_path_factory):
    folder = tmp_path_factory.mktemp("between")

    def one(key):
        kit, device = key
        return key, lutcheck.check(Kit(kit), device, "tt", POINTS, SEED, TABLES, folder)

    with ThreadPoolExecutor(3) as pool:
        return dict(pool.map(one, DEVICES))


@pytest.mark.parametrize("region", [name for name, _, _ in lutcheck.REGIONS])
@pytest.mark.parametrize("key", DEVICES, ids=[device for _, device in DEVICES])
def test_lookup_between_grid_points(short_set, key, region):
    rows, found, refused = short_set[key]
    assert refused == []
    assert any(row["region"] == region for row in rows), f"no point of the short set is in {region} inversion"
    for quantity in lutcheck.COMPARED:
        error, row = found[(quantity, region)]
        assert error <= lutcheck.LIMIT, f"{quantity} is {100 * error:.2f} % off at {row['point']}"


def test_points_are_inside_the_grid_and_repeat_with_the_seed():
    table = load("sky130A", "nfet_01v8", "tt", TABLES)
    points = lutcheck.draw(table, 50, SEED)
    assert points == lutcheck.draw(table, 50, SEED) and points != lutcheck.draw(table, 50, SEED + 1)
    for point in points:
        for axis, value in point.items():
            assert table.axes[axis][0] <= value <= table.axes[axis][-1]
    with pytest.raises(LutError, match="at least one point"):
        lutcheck.draw(table, 0, SEED)


# TEMPERATURES BETWEEN THE BUILT ONES
def test_a_coarse_table_is_drawn_at_its_own_temperatures():
    table = load("sky130A", "pfet_01v8", "tt", TABLES)
    temperatures = [point["temp"] for point in lutcheck.draw(table, 60, SEED)]
    assert set(temperatures) == {-55.0, 27.0, 125.0}


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_the_between_draw_lies_strictly_between_built_temperatures(device):
    table = load("sky130A", device, "tt", TABLES)
    nodes = table.axes["temp"]
    points = lutcheck.draw(table, 200, SEED, between=True)
    assert points == lutcheck.draw(table, 200, SEED, between=True)
    for point in points:
        interval = np.searchsorted(nodes, point["temp"])
        assert 0 < interval < len(nodes)
        assert nodes[interval - 1] < point["temp"] < nodes[interval]
        assert not table.holds(point["temp"])
    # L, VSB and VDS are those of the default mode, and the temperatures cover the range
    plain = lutcheck.draw(table, 200, SEED)
    assert [[point[axis] for axis in ("length", "vsb", "vds")] for point in points] == \
        [[point[axis] for axis in ("length", "vsb", "vds")] for point in plain]
    assert {round(point["temp"] / 10) for point in points} >= set(range(-5, 13))


def test_one_temperature_has_nothing_between():
    table = load("sky130A", "nfet_01v8", "tt", TABLES)
    axes = {**table.axes, "temp": table.axes["temp"][1:2]}
    single = Table(axes, {name: values[1:2] for name, values in table.data.items()}, table.meta)
    with pytest.raises(LutError, match="holds 27 degC alone, so no temperature lies between"):
        lutcheck.draw(single, 3, SEED, between=True)


# THE CHECK ITSELF
class Fixed:
    """A table whose lookup returns given values."""

    def __init__(self, values):
        self.values = values

    def at(self, quantity, *arguments, **bias):
        return self.values[quantity]


POINT = {"temp": 27.0, "length": 1.0, "vsb": 0.0, "vds": 0.9, "vgs": 0.7}
OP = {"id": 1e-5, "gm": 1e-4, "gds": 1e-6}          # gm/ID = 10 /V, moderate inversion


def errors(scale):
    rows = lutcheck.compare(Fixed({name: scale * value for name, value in OP.items()}), [POINT], [OP])
    return rows, lutcheck.worst(rows)


def test_just_past_the_limit_is_a_miss():
    _, found = errors(1.0199)
    assert lutcheck.misses(found) == []
    _, found = errors(1.0201)
    assert lutcheck.misses(found) == [("gds", "moderate"), ("gm", "moderate"), ("id", "moderate")]
    _, found = errors(0.9799)
    assert len(lutcheck.misses(found)) == 3


@pytest.mark.parametrize("order", [(1.03, 1.01), (1.01, 1.03)])
def test_worst_is_the_largest_in_either_order(order):
    rows = [row for scale in order for row in errors(scale)[0]]
    found = lutcheck.worst(rows)
    assert found[("id", "moderate")][0] == pytest.approx(0.03)
    assert found[("id", "moderate")][1]["table"]["id"] == pytest.approx(1.03e-5)


@pytest.mark.parametrize("gmid, region", [(25.0, "weak"), (20.0, "weak"), (19.99, "moderate"), (10.0, "moderate"),
                                          (9.99, "strong")])
def test_regions_by_gmid(gmid, region):
    assert lutcheck.region(gmid) == region


@pytest.mark.parametrize("gmid", [-1.0, math.nan])
def test_gmid_outside_every_region_fails(gmid):
    with pytest.raises(LutError, match="no region"):
        lutcheck.region(gmid)


@pytest.mark.parametrize("broken", [{"id": 0.0}, {"gm": math.nan}, {"gds": -1e-6}])
def test_a_broken_operating_point_fails(broken):
    with pytest.raises(LutError, match="no positive"):
        lutcheck.compare(Fixed(OP), [POINT], [{**OP, **broken}])
    with pytest.raises(LutError, match="operating points"):
        lutcheck.compare(Fixed(OP), [POINT, POINT], [OP])


def test_a_report_with_an_empty_region_says_none():
    rows, found = errors(1.0)
    text = lutcheck.report(found, rows, "title")
    assert "| moderate | 10 to 20 | 1 | 0.00 % | 0.00 % | 0.00 % |" in text
    assert "| weak | > 20 | 0 | none | none | none |" in text


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(LutError, match="no table"):
        lutcheck.check(Kit("sky130A"), "nfet_01v8", "tt", 3, SEED, tmp_path, tmp_path / "work")
    garbled = tmp_path / "sky130A" / "nfet_01v8" / "tt.npz"
    garbled.parent.mkdir(parents=True)
    garbled.write_text("not a table\n")
    with pytest.raises(LutError, match="not a readable table"):
        lutcheck.check(Kit("sky130A"), "nfet_01v8", "tt", 3, SEED, tmp_path, tmp_path / "work")


def test_a_silent_simulation_fails(tmp_path, monkeypatch):
    real = lutcheck.deck
    monkeypatch.setattr(lutcheck, "deck", lambda job, points: real(job, points).replace("print ", "echo "))
    table = load("sky130A", "nfet_01v8", "tt", TABLES)
    with pytest.raises(SimulationError, match="printed no"):
        lutcheck.fresh(Kit("sky130A"), "nfet_01v8", "tt", lutcheck.draw(table, 2, SEED), tmp_path)


def command(*words):
    return subprocess.run([sys.executable, "-m", "empsize.lutcheck", *words], capture_output=True, text=True,
                          cwd=ROOT)


@pytest.mark.parametrize("words, says", [
    (["--kit", "nokit", "--dev", "nfet_01v8"], "unknown kit 'nokit'"),
    (["--kit", "sky130A", "--dev", "nfet_01v8", "--tables", "tests/cases/absent"], "no table"),
    (["--kit", "sky130A", "--dev", "nfet_01v8", "--tables", str(TABLES), "--points", "0"], "at least one point"),
    (["--kit", "nokit", "--dev", "nfet_01v8", "--between"], "unknown kit 'nokit'"),
    (["--kit", "sky130A", "--dev", "nfet_01v8", "--tables", "tests/cases/absent", "--between"], "no table"),
])
def test_command_that_cannot_run_fails(words, says):
    done = command(*words)
    assert done.returncode == 2 and says in done.stderr and done.stdout == ""


def test_command_writes_its_table(tmp_path):
    out = tmp_path / "worst.md"
    done = command("--kit", "sky130A", "--dev", "nfet_01v8", "--tables", str(TABLES), "--points", "3", "--seed",
                   str(SEED), "--work", str(tmp_path / "work"), "--out", str(out))
    text = out.read_text()
    assert text.splitlines()[0].startswith("Written by python3 -m empsize.lutcheck --kit sky130A")
    assert done.stdout.startswith(text)
    assert done.returncode == (1 if "miss:" in done.stdout else 0), done.stderr
    assert sum(int(line.split("|")[3]) for line in text.splitlines()[4:]) == 3


def test_between_on_a_coarse_table_shows_the_refusal(tmp_path):
    work = tmp_path / "work"
    done = command("--kit", "sky130A", "--dev", "pfet_01v8", "--tables", str(TABLES), "--points", "6", "--seed",
                   str(SEED), "--work", str(work), "--between")
    assert done.returncode == 0, done.stderr
    assert "refused: 6 of 6 points, the first with: pfet_01v8 tt table holds -55, 27, 125 degC, not " in done.stdout
    assert "build it with the default temperatures (empsize lut --kit sky130A --dev pfet_01v8)" in done.stdout
    assert "miss:" not in done.stdout
    # no point was simulated
    assert not any(work.rglob("*.sp"))


def test_between_on_a_garbled_table_fails(tmp_path):
    garbled = tmp_path / "sky130A" / "pfet_01v8" / "tt.npz"
    garbled.parent.mkdir(parents=True)
    garbled.write_bytes(b"PK not a table")
    done = command("--kit", "sky130A", "--dev", "pfet_01v8", "--tables", str(tmp_path), "--work",
                   str(tmp_path / "work"), "--between")
    assert done.returncode == 2 and "not a readable table" in done.stderr and done.stdout == ""


def test_between_on_the_default_temperatures_compares_every_point(tmp_path):
    """A table on the kit's default temperatures at one length of the short grid interpolates in temperature, so
    every drawn point is simulated and compared, none refused."""
    kit = Kit("sky130A")
    temperatures = kit.data["lut"]["temperatures"]
    jobs = lut.plan(kit, "nfet_01v8", ["tt"], temperatures, [1.0], True, tmp_path / "tables")
    lut.build(jobs, "tests/test_lutcheck.py", 1)
    table = load("sky130A", "nfet_01v8", "tt", tmp_path / "tables")
    assert table.between
    rows, found, refused = lutcheck.check(kit, "nfet_01v8", "tt", 8, SEED, tmp_path / "tables", tmp_path / "work",
                                          between=True)
    assert refused == [] and len(rows) == 8
    assert all(row["point"]["temp"] not in temperatures for row in rows)
    assert all(math.isfinite(error) for row in rows for error in row["errors"].values())
