import math
import subprocess
import sys

import numpy as np
import pytest

from empsize import Kit, KitError
from empsize.blocks.fcota import FoldedCascode
from empsize.matching import Share
from empsize.offset import (OffsetError, budget, injected, largest, mirror_for, sample_folders, signoff_offset,
                            total)
from empsize.pelgrom import (TOLERANCE, Fit, PelgromError, bias_points, extract_length, fit, pair_shifts, pair_sigma,
                             read_raw, read_table)

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent
AREAS = [2.0, 4.0, 8.0, 16.0]


# FIT
def test_fit_gives_back_the_coefficient():
    found = fit(AREAS, [5.0 / math.sqrt(area) for area in AREAS])
    assert found.coefficient == pytest.approx(5.0) and found.departure < 1e-9 and found.floor == 0


def test_fit_with_floor_gives_back_both_terms():
    found = fit(AREAS, [math.sqrt(0.7 ** 2 / area + 0.5 ** 2) for area in AREAS], floor=True)
    assert found.coefficient == pytest.approx(0.7) and found.floor == pytest.approx(0.5)


@pytest.mark.parametrize("departure, fails", [(TOLERANCE - 0.001, False), (TOLERANCE + 0.001, True)])
def test_size_check_at_the_tolerance(departure, fails):
    found = Fit(5.0, departure)
    if fails:
        with pytest.raises(PelgromError, match="departs"):
            found.check("nfet")
    else:
        assert found.check("nfet") is found


def test_one_size_off_the_law_is_caught():
    sigmas = [5.0 / math.sqrt(area) for area in AREAS]
    sigmas[0] *= 1.6
    with pytest.raises(PelgromError, match="departs"):
        fit(AREAS, sigmas).check("nfet")


@pytest.mark.parametrize("sigmas", [[1.0, float("nan"), 1.0, 1.0], [1.0, 0.0, 1.0, 1.0], [1.0]])
def test_fit_refuses_bad_sigmas(sigmas):
    with pytest.raises(PelgromError):
        fit(AREAS[:len(sigmas)], sigmas)


def test_pair_shifts_give_back_vt_and_beta():
    vt, beta, low, high = np.array([2e-3, -1e-3]), np.array([0.004, 0.0]), 10.0, 5.0
    ratio = np.column_stack([beta - low * vt, beta - high * vt])
    first, second = 1e-5 * (1 + ratio / 2), 1e-5 * (1 - ratio / 2)
    found_vt, found_beta = pair_shifts(first, second)
    assert np.allclose(found_vt, vt) and np.allclose(found_beta, beta)


def test_pair_shifts_refuse_a_dead_device():
    with pytest.raises(PelgromError, match="no current"):
        pair_shifts(np.array([[1e-5, 2e-5]]), np.array([[0.0, 2e-5]]))


# RAWFILE
RAW = """Title: * pelgrom nominal sweep
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tv(t)\tvoltage
\t1\ti(vm0)\tcurrent
Values:
 0\t0.0
\t-1e-9
 1\t0.5
\t-2e-6
"""


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(RAW)
    raw = read_raw(path)
    assert list(raw["v(t)"]) == [0.0, 0.5] and raw["i(vm0)"][1] == -2e-6


@pytest.mark.parametrize("text", [RAW.replace("\t-2e-6\n", ""), RAW.replace("-2e-6", "-2e-6x"),
                                  RAW.replace("Values:", "Numbers:"), ""])
def test_garbled_raw_file_fails(tmp_path, text):
    path = tmp_path / "a.raw"
    path.write_text(text)
    with pytest.raises(PelgromError):
        read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(PelgromError, match="no such rawfile"):
        read_raw(tmp_path / "none.raw")


def test_bias_point_never_reached_fails():
    vgs = np.linspace(0, 1.8, 181)
    with pytest.raises(PelgromError, match="never falls through"):
        bias_points({"v(t)": vgs, "i(vm0)": 1e-9 * np.exp(20 * vgs)}, 1)


def test_bias_point_on_the_falling_side():
    vgs = np.linspace(0, 1.8, 361)
    current = np.where(vgs < 0.5, 1e-6 * np.exp(20 * (vgs - 0.5)), 1e-6 * (1 + 10 * (vgs - 0.5)) ** 2)
    (low, high), = bias_points({"v(t)": vgs, "i(vm0)": current}, 1)
    # 20/(1 + 10 x) = g above 0.5 V
    assert low == pytest.approx(0.5 + (20 / 10 - 1) / 10, abs=2e-3)
    assert high == pytest.approx(0.5 + (20 / 5 - 1) / 10, abs=2e-3)


# MODELS AND TABLES
def test_missing_model_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="missing"):
        extract_length(Kit("sky130A"), "nfet", 0.5, 10, 1, tmp_path / "work")


def test_missing_table_fails(tmp_path):
    with pytest.raises(PelgromError, match="no Pelgrom table"):
        read_table("sky130A", tmp_path / "pelgrom_sky130A.toml")


FIT = '[[fit]]\ndevice = "nfet_01v8"\nl = 0.5\n'


@pytest.mark.parametrize("text", ['kit = "sky130A"\n' + FIT + "a_vt = -1\na_beta = 0\nc_beta = 0\n",
                                  'kit = "sky130A"\n' + FIT,
                                  'kit = "ihp-sg13g2"\n' + FIT + "a_vt = 5\na_beta = 0\nc_beta = 0\n",
                                  'kit = "sky130A"\n[[fit]\n'])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.toml"
    path.write_text(text)
    with pytest.raises(PelgromError):
        read_table("sky130A", path)


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_committed_table_says_its_command(kit):
    first = (ROOT / f"empsize/kits/pelgrom/{kit}.toml").read_text().splitlines()[0]
    assert first.startswith(f"# generated by python3 -m empsize.pelgrom --kit {kit}")
    assert read_table(kit)


def test_nearest_length_is_taken():
    fits = [{"device": "n", "l": 0.5, "a_vt": 6.0, "a_beta": 0.0, "c_beta": 0.0},
            {"device": "n", "l": 2.0, "a_vt": 4.0, "a_beta": 0.0, "c_beta": 0.5}]
    assert pair_sigma(fits, "n", 4.0, 0.6)[0] == pytest.approx(6.0 / math.sqrt(2.4))
    assert pair_sigma(fits, "n", 4.0, 1.5) == pytest.approx((4.0 / math.sqrt(6.0), 0.5))
    with pytest.raises(PelgromError, match="no p"):
        pair_sigma(fits, "p", 4.0, 1.0)


# BUDGET
@pytest.mark.parametrize("order", [1, -1])
def test_largest_share_in_both_orders(order):
    shares = [Share("input", ("M1", "M2"), 0.6), Share("nmirror", ("MN1", "MN2"), 2.4)][::order]
    assert largest(shares).role == "nmirror"


def test_no_shares_fail():
    with pytest.raises(OffsetError):
        largest([])


def test_budget_against_a_hand_calculation():
    design = FoldedCascode.from_design(Kit("sky130A"))
    fits = read_table("sky130A")
    shares = {share.role: share for share in budget(design, fits)}
    a_vt = next(entry["a_vt"] for entry in fits if entry["device"] == "nfet_01v8" and entry["l"] == 0.5)
    mirror = 157.0 / 238.3 * a_vt / math.sqrt(4.44 * 0.5)
    assert shares["nmirror"].sigma_mv == pytest.approx(mirror, rel=0.02)
    assert not shares["ncascode"].counted and shares["ncascode"].sigma_mv == 0
    assert total(shares.values()) == pytest.approx(math.sqrt(sum(share.sigma_mv ** 2 for share in shares.values())))


def test_budget_without_a_prediction_fails():
    design = FoldedCascode.from_design(Kit("sky130A"))
    del design.predicted["MN2"]
    with pytest.raises(OffsetError, match="MN2"):
        budget(design, read_table("sky130A"))


def test_mirror_suggestion_meets_its_target_and_leaves_the_design():
    design = FoldedCascode.from_design(Kit("sky130A"))
    fits = read_table("sky130A")
    before = design.mos["nmirror"]
    mirror, shares = mirror_for(design, fits, 1.8)
    assert total(shares) <= 1.8 and design.mos["nmirror"] is before
    assert mirror.w / mirror.l == pytest.approx(before.w / before.l, rel=0.02) and mirror.w > before.w


def test_unreachable_target_fails():
    design = FoldedCascode.from_design(Kit("sky130A"))
    with pytest.raises(OffsetError, match="no mirror"):
        mirror_for(design, read_table("sky130A"), 0.1)


NETLIST = """.subckt fcota VDD VSS INP INN OUT TRIM0 TRIM1 TRIM2
XMN1 Y1 X VSS VSS sky130_fd_pr__nfet_01v8 W=4.44 L=0.5 nf=2
.ends fcota
"""


def test_gate_injection():
    text = injected(NETLIST, "MN1", 1e-3)
    assert "XMN1 Y1 INJ_MN1 VSS VSS" in text and "VINJ_MN1 INJ_MN1 X 1.000000e-03" in text
    with pytest.raises(OffsetError, match="no device MN2"):
        injected(NETLIST, "MN2", 1e-3)


def test_signoff_run_without_samples_fails(tmp_path):
    with pytest.raises(OffsetError, match="no tt_sample"):
        sample_folders(tmp_path)


@pytest.mark.parametrize("log", ["", "vos_mv = 1.5\nvos_mv = 2.5\n", "vos_mv = 1.5x\n"])
def test_signoff_log_without_one_offset_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(OffsetError, match="values of vos_mv"):
        signoff_offset(tmp_path)


def test_command_with_unknown_kit_fails():
    done = subprocess.run([sys.executable, "-m", "empsize.pelgrom", "--kit", "nokit"], capture_output=True,
                          text=True, cwd=ROOT)
    assert done.returncode == 1 and "nokit" in done.stderr


def test_gate_injection_inside_a_cell_or_outside_every_cell():
    from empsize.matching import inject_gate
    deck = "XR a g s b rep\n.subckt cell a b\nXR a g2 s b dev\nXM1 d g s b dev\n.ends\n"
    inside = inject_gate(deck, "XR", "R", 1e-3, cell="cell")
    assert "XR a INJ_R s b dev\nVINJ_R INJ_R g2 1.000000e-03" in inside and inside.startswith("XR a g s b rep")
    outside = inject_gate(deck, "XR", "R", -1e-3)
    assert outside.startswith("XR a INJ_R s b rep\nVINJ_R INJ_R g -1.000000e-03") and "XR a g2 s b dev" in outside
    assert inject_gate(deck, "XM1", "M1", 1e-3) is None and inject_gate(deck, "XM9", "M9", 1e-3, cell="cell") is None
    assert inject_gate(deck, "XM1", "M1", 1e-3, cell="other") is None
