import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from empsize import Kit
from empsize import lut
from empsize.gmid import Table
from empsize.spice import run

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent
BOLTZMANN_Q = 8.617333262e-5        # k/q, V/K
STEP = 1e-3                         # finite-difference step of the second simulation
LENGTH = 1.0
TEMPERATURES = [-55, 27, 125]

# strong-inversion bias (VGS, VDS as magnitudes) and the instance line of the second simulation
DEVICES = {
    ("sky130A", "nfet_01v8"): (0.75, 0.9, "XM1 d g 0 b sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1"),
    ("sky130A", "pfet_01v8"): (1.2, 0.9, "XM1 d g 0 b sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1"),
    ("ihp-sg13g2", "sg13_lv_nmos"): (0.6, 0.6, "XM1 d g 0 b sg13_lv_nmos w=5u l=1u ng=1"),
    ("ihp-sg13g2", "sg13_lv_pmos"): (0.7, 0.6, "XM1 d g 0 b sg13_lv_pmos w=5u l=1u ng=1"),
}


def small_jobs(kit, device, folder, corners=("tt",)):
    return lut.plan(Kit(kit), device, list(corners), TEMPERATURES, [0.5, LENGTH], short=True, out=folder)


def second_simulation(job, instance, points, folder):
    """id, gm, gds and gmb from central differences of the drain source's current, and cgg from the gate's AC
    current, at each (VGS, VDS, temperature) point; one model load for all points."""
    sign = job.sign
    lines = ["second simulation of one device", f".lib {job.library()} {job.section()}",
             "Vd d 0 0", "Vg g 0 0 ac 1", "Vb b 0 0", instance, ".control", "set num_threads=1"]
    expect = []
    for index, (vgs, vds, temperature) in enumerate(points):
        base = 7 * index
        lines += [f"option temp={temperature}", f"alter vd dc={sign * vds}", "alter vb dc=0", f"alter vg dc={sign * vgs}",
                  "op",
                  f"alter vg dc={sign * (vgs + STEP)}", "op", f"alter vg dc={sign * (vgs - STEP)}", "op",
                  f"alter vg dc={sign * vgs}",
                  f"alter vd dc={sign * (vds + STEP)}", "op", f"alter vd dc={sign * (vds - STEP)}", "op",
                  f"alter vd dc={sign * vds}",
                  f"alter vb dc={sign * STEP}", "op", f"alter vb dc={-sign * STEP}", "op", "alter vb dc=0",
                  "ac lin 1 1meg 1meg"]
        current = lambda step: f"abs(op{base + step}.vd#branch)"
        figures = {f"drain_{index}": current(1), f"gm_{index}": f"({current(2)} - {current(3)}) / 2m",
                   f"gds_{index}": f"({current(4)} - {current(5)}) / 2m",
                   f"gmb_{index}": f"({current(6)} - {current(7)}) / 2m",
                   f"cgg_{index}": "abs(imag(i(vg))) / (2 * pi * 1e6)"}
        lines += [f"let {name} = {value}" for name, value in figures.items()]
        lines.append("print " + " ".join(figures))
        expect += list(figures)
    lines += [".endc", ".end", ""]
    figures = run("\n".join(lines), folder, job.kit, name="op.sp", expect=expect)
    return [{name: figures[f"{name}_{index}"] for name in ("drain", "gm", "gds", "gmb", "cgg")}
            for index in range(len(points))]


@pytest.fixture(scope="module", params=list(DEVICES), ids=lambda key: key[1])
def table(request, tmp_path_factory):
    kit, device = request.param
    folder = tmp_path_factory.mktemp(device)
    jobs = small_jobs(kit, device, folder)
    built = Table.load(lut.build(jobs, "test")[0])
    return request.param, built, jobs[0], folder


# SECOND SIMULATION
def test_table_against_operating_points(table):
    key, built, job, folder = table
    vgs, vds, instance = DEVICES[key]
    assert vgs in built.axes["vgs"] and vds in built.axes["vds"]
    points = [(vgs, vds, temperature) for temperature in TEMPERATURES]
    for (_, _, temperature), second in zip(points, second_simulation(job, instance, points, folder / "strong")):
        curves = built.curves(LENGTH, vds, 0.0, temperature)
        index = int(np.flatnonzero(np.isclose(built.axes["vgs"], vgs))[0])
        assert curves["id"][index] == pytest.approx(second["drain"], rel=0.01)
        assert curves["gm"][index] == pytest.approx(second["gm"], rel=0.01)
        assert curves["gds"][index] == pytest.approx(second["gds"], rel=0.01)
        assert curves["ft"][index] == pytest.approx(second["gm"] / (2 * math.pi * second["cgg"]), rel=0.02)


def test_weak_inversion_against_slope_factor(table):
    """The gm/ID plateau against 1/(n UT), with n = 1 + gmb/gm from the second simulation. Agreement is within
    about 10 %, which still tells a factor of 2 or a swapped temperature (UT moves by 1.8 times over the range)."""
    key, built, job, folder = table
    _, vds, instance = DEVICES[key]
    points, peaks = [], []
    for temperature in TEMPERATURES:
        curves = built.curves(LENGTH, vds, 0.0, temperature)
        weak = np.flatnonzero(curves["gmid"] >= 0.95 * curves["gmid"].max())[-1]
        points.append((built.axes["vgs"][weak], vds, temperature))
        peaks.append(curves["gmid"].max())
    for (_, _, temperature), peak, second in zip(points, peaks, second_simulation(job, instance, points, folder / "weak")):
        slope = 1 + second["gmb"] / second["gm"]
        thermal = BOLTZMANN_Q * (temperature + 273.15)
        assert 1.05 < slope < 1.6
        assert peak == pytest.approx(1 / (slope * thermal), rel=0.15)


# ONE MODEL LOAD PER CORNER
def test_one_model_load_and_one_process_per_corner(tmp_path, monkeypatch):
    started = []
    real = subprocess.Popen

    def counting(arguments, **options):
        started.append((arguments, options.get("cwd")))
        return real(arguments, **options)

    monkeypatch.setattr(lut.subprocess, "Popen", counting)
    jobs = small_jobs("sky130A", "nfet_01v8", tmp_path, corners=("tt", "ss"))
    written = lut.build(jobs, "test")
    assert [path.name for path in written] == ["tt.npz", "ss.npz"]
    simulations = [folder for arguments, folder in started if arguments[:2] == ["ngspice", "-b"]]
    assert len(simulations) == 2
    assert all(arguments == ["ngspice", "-v"] for arguments, folder in started if folder not in simulations)
    for folder in simulations:
        deck = (folder / "lut.sp").read_text().lower()
        assert sum(line.startswith(".lib") for line in deck.splitlines()) == 1
        assert ".include" not in deck
        assert deck.count("reset") == 1 and "foreach length" in deck
    tt, ss = (Table.load(path) for path in written)
    assert tt.meta["corner"] == "tt" and ss.meta["corner"] == "ss"
    assert ss.at("id", LENGTH, 0.9, vgs=0.75) < tt.at("id", LENGTH, 0.9, vgs=0.75)


def test_metadata_names_its_source(table):
    key, built, job, _ = table
    meta = built.meta
    assert (meta["kit"], meta["device"], meta["corner"]) == (*key, "tt")
    assert meta["temperatures"] == TEMPERATURES and meta["grid"]["lengths"] == [0.5, LENGTH]
    assert len(meta["model_sha256"]) == 64 and meta["model_files"] >= 2 and meta["ngspice"]
    assert meta["library"] == str(job.library()) and meta["command"] == "test"


def test_spiceinit_of_the_kit_beside_the_deck(table):
    key, _, job, _ = table
    init = (job.folder / ".spiceinit").read_text()
    assert ("osdi" in init) == (key[0] == "ihp-sg13g2")


# BAD INPUT
def command(tmp_path, *words, environment=None):
    return subprocess.run([sys.executable, "-m", "empsize", "lut", *words, "--out", str(tmp_path / "lut")],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


@pytest.mark.parametrize("words, says", [
    (["--kit", "nokit", "--dev", "nfet_01v8"], "unknown kit 'nokit'"),
    (["--kit", "sky130A", "--dev", "nfet_05v0"], "no table device 'nfet_05v0'"),
    (["--kit", "sky130A", "--dev", "nfet_01v8", "--temps", "-55,twenty,125"], "cannot read the temperature list"),
    (["--kit", "sky130A", "--dev", "nfet_01v8", "--temps", ""], "temperature list is empty"),
    (["--kit", "sky130A", "--dev", "nfet_01v8", "--lengths", ","], "length list is empty"),
    (["--kit", "sky130A", "--dev", "nfet_01v8", "--lengths", "0.145,1"], "under the minimum"),
    (["--kit", "ihp-sg13g2", "--dev", "sg13_lv_nmos", "--corners", "tt,slow"], "no table corner slow"),
])
def test_bad_input_fails_on_one_line_and_writes_nothing(tmp_path, words, says):
    done = command(tmp_path, *words)
    assert done.returncode == 2 and done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1 and says in done.stderr
    assert not (tmp_path / "lut").exists()


@pytest.mark.parametrize("root", ["missing", None])
def test_missing_pdk_fails_cleanly(tmp_path, root):
    environment = dict(os.environ)
    environment.pop("PDK_ROOT", None)
    if root:
        environment["PDK_ROOT"] = str(tmp_path / root)
    done = command(tmp_path, "--kit", "sky130A", "--dev", "nfet_01v8", environment=environment)
    assert done.returncode == 2 and len(done.stderr.strip().splitlines()) == 1
    assert ("is missing" if root else "PDK_ROOT is not set") in done.stderr
    assert not (tmp_path / "lut").exists()


def test_failed_corner_leaves_no_table(tmp_path, monkeypatch):
    jobs = small_jobs("sky130A", "nfet_01v8", tmp_path, corners=("tt", "ss"))
    real = lut.read_raw

    def broken(job):
        if job.corner == "ss":
            raise lut.LutError("ss: deliberately broken in this test")
        return real(job)

    monkeypatch.setattr(lut, "read_raw", broken)
    with pytest.raises(lut.LutError, match="deliberately broken"):
        lut.build(jobs, "test")
    assert not list((tmp_path / "sky130A" / "nfet_01v8").glob("*.npz*"))
    assert not list((tmp_path / "sky130A" / "nfet_01v8").glob(".*"))


def test_sweeps_out_of_order_are_refused(tmp_path):
    job = small_jobs("sky130A", "nfet_01v8", tmp_path)[0]
    lut.run_job(job)
    swapped = lut.Job(job.kit, job.device, job.corner,
                      lut.Grid(job.grid.temperatures, job.grid.lengths, job.grid.vsb, job.grid.vds[1:] + (2.0,),
                               job.grid.vgs), job.folder)
    with pytest.raises(lut.LutError, match="out of order"):
        lut.read_raw(swapped)
    (job.folder / lut.RAW).write_bytes(b"Title: garbled\nthis is not a raw file\n")
    with pytest.raises(lut.LutError):
        lut.read_raw(job)


@pytest.mark.parametrize("values, says", [
    ([], "empty"), ({"start": 1.0, "stop": 0.0, "step": 0.1}, "empty"), ({"start": 0.0, "stop": 1.0}, "needs"),
    (["a"], "not a list of numbers"), ([float("nan")], "not finite"),
])
def test_axis_refuses_bad_grids(values, says):
    with pytest.raises(lut.LutError, match=says):
        lut.axis(values, "test")


def test_axis_sorts_both_orders():
    assert lut.axis([1.0, 0.5, 0.15], "L") == lut.axis([0.15, 0.5, 1.0], "L") == (0.15, 0.5, 1.0)
    assert lut.axis({"start": 0.0, "stop": 0.1, "step": 0.025}, "VGS") == (0.0, 0.025, 0.05, 0.075, 0.1)


# COMMITTED TABLE
def test_committed_small_tables_name_their_command():
    folder = ROOT / "tests" / "cases" / "lut"
    commands = (folder / "commands.txt").read_text().split("\n", 1)[1]
    tables = sorted(folder.glob("*/*/*.npz"))
    assert len(tables) >= 6
    for path in tables:
        table = Table.load(path)
        assert table.meta["command"] in commands
        assert (table.meta["kit"], table.meta["device"], table.meta["corner"]) == (path.parts[-3], path.parts[-2], path.stem)
        assert table.meta["temperatures"] == TEMPERATURES


def test_one_process_per_bias_point_puts_every_point_back_in_place(tmp_path):
    job = small_jobs("sky130A", "nfet_01v8", tmp_path)[0]
    grid = lut.Grid((27.0,), (0.5, 1.0), (0.0,), (0.2, 0.9), (0.0, 0.9, 1.8))
    job = lut.Job(job.kit, job.device, job.corner, grid, job.folder)
    parts = lut.split_points(job)
    assert len(parts) == 12 and len({part.folder for part in parts}) == 12
    assert all(part.grid.count() == 1 and len(part.grid.vgs) == 1 for part in parts)
    values = [{name: np.full((1, 1, 1, 1, 1), 100 * part.grid.lengths[0] + 10 * part.grid.vds[0] + part.grid.vgs[0])
               for name in lut.QUANTITIES} for part in parts]
    merged = lut.merge_points(job, values)
    expected = 100 * np.array(grid.lengths)[:, None, None] + 10 * np.array(grid.vds)[None, :, None] + \
        np.array(grid.vgs)[None, None, :]
    assert merged["gm"].shape == (1, 2, 1, 2, 3)
    assert np.allclose(merged["gm"][0, :, 0], expected)
