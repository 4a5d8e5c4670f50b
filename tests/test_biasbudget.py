import argparse
import math

import numpy as np
import pytest

from empsize import pelgrom
from empsize.biasbudget import (PAIRS, BudgetError, candidates, draw, expected_worst, injected, largest, main,
                                row_figure, sample_figures, scaled_sigmas, scales_of, sensitivities, shares,
                                smallest_scale, summary, total, with_replica)
from empsize.blocks.cgmbias import Mos

TEMPERATURES = np.arange(-55, 126, 5)
NAMES = [name for _, names in PAIRS for name in names]


def flat(level=100e-6, codes=8):
    return np.full((codes, TEMPERATURES.size), level)


def tilt(points_per_volt, codes=8):
    """gm change of a device per volt of VT, a straight line in temperature worth points_per_volt of spread."""
    line = (TEMPERATURES - TEMPERATURES.mean()) / np.ptp(TEMPERATURES) * 100e-6 * points_per_volt / 100
    return np.tile(line, (codes, 1))


# SHARES
def test_shares_by_hand():
    slopes = dict.fromkeys(NAMES, 0.0)
    slopes.update(M1=1.2, M2=-0.6, M3=-1.0, M4=1.0, XR=-0.7)
    sigmas = dict.fromkeys(NAMES, 1.0)
    sigmas.update(M1=1.1, M2=0.55, M3=0.9)
    found = shares(slopes, sigmas)
    assert found["core"] == pytest.approx(math.hypot(1.32, 0.33))
    assert found["mirror"] == pytest.approx(math.hypot(0.9, 1.0))
    assert found["replica"] == pytest.approx(0.7) and found["ncas"] == 0
    assert total(found) == pytest.approx(math.sqrt(1.32 ** 2 + 0.33 ** 2 + 0.81 + 1.0 + 0.49))


@pytest.mark.parametrize("core, mirror, expected", [(1.4, 1.3, "core"), (1.3, 1.4, "mirror")])
def test_largest_share_in_both_orders(core, mirror, expected):
    assert largest({"core": core, "mirror": mirror, "replica": 0.7}) == expected


def test_no_shares_fail():
    with pytest.raises(BudgetError):
        largest({})


def test_missing_sensitivity_fails():
    slopes = dict.fromkeys(NAMES, 1.0)
    del slopes["M4"]
    with pytest.raises(BudgetError, match="M4"):
        shares(slopes, dict.fromkeys(NAMES, 1.0))


def test_garbled_sensitivity_fails():
    slopes = dict.fromkeys(NAMES, 1.0)
    slopes["M2"] = float("nan")
    with pytest.raises(BudgetError, match="core"):
        shares(slopes, dict.fromkeys(NAMES, 1.0))


def test_scaled_sigmas_move_the_pair_and_its_replica():
    scaled = scaled_sigmas(dict.fromkeys(NAMES, 1.0), {"core": 2.0, "mirror": 1.0})
    assert scaled["M1"] == scaled["M2"] == scaled["XR"] == 0.5 and scaled["M3"] == scaled["MC1"] == 1.0
    scaled = scaled_sigmas(dict.fromkeys(NAMES, 1.0), {"core": 1.0, "mirror": 4.0})
    assert scaled["M3"] == scaled["M4"] == 0.25 and scaled["M1"] == scaled["XR"] == 1.0


def test_candidates_least_area_first():
    found = candidates({"core": 50.0, "mirror": 80.0}, {"core": (1.0, 2.0), "mirror": (1.0, 2.0)})
    assert found == [{"core": 1.0, "mirror": 1.0}, {"core": 2.0, "mirror": 1.0}, {"core": 1.0, "mirror": 2.0},
                     {"core": 2.0, "mirror": 2.0}]
    found = candidates({"core": 80.0, "mirror": 50.0}, {"core": (1.0, 2.0), "mirror": (1.0, 2.0)})
    assert found[1] == {"core": 1.0, "mirror": 2.0}


# SENSITIVITY
def test_spread_slope_by_hand():
    nominal = flat() + tilt(1.0) * 2.0            # 2 % of spread, rising with temperature
    change = tilt(5.0) * 1e-3                     # 5 %/V of gate, 1 mV step
    found = sensitivities(nominal, {"M1": nominal + change}, {"M1": nominal - change})
    slope, spread = found["M1"]
    # a VT raised by 1 mV acts as the gate lowered by 1 mV, so the spread falls by 5e-3 points
    assert spread == pytest.approx(-5e-3, rel=1e-3)
    assert np.allclose(slope, -tilt(5.0))


def test_garbled_sensitivity_run_fails():
    nominal = flat()
    garbled = nominal.copy()
    garbled[3, 4] = float("nan")
    with pytest.raises(BudgetError, match="not finite"):
        sensitivities(nominal, {"M1": garbled}, {"M1": nominal})


# ROW FIGURE
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_row_figure_takes_the_least_code_in_both_orders(order):
    curves = [flat(codes=1)[0] + tilt(2.0, 1)[0], flat(codes=1)[0] + tilt(3.0, 1)[0]]
    curves = [curves[index] for index in order]
    value, code = row_figure(curves)
    assert value == pytest.approx(2.0, rel=1e-3) and code == order.index(0)


@pytest.mark.parametrize("worst_first", [True, False])
def test_expected_worst_takes_the_largest_sample(worst_first):
    sets = np.array([[7.0, 2.0, 1.0], [6.0, 3.0, 1.0], [5.0, 4.0, 1.0]])
    if not worst_first:
        sets = sets[:, ::-1]
    assert expected_worst(sets) == 6.0


# LINEAR MODEL
def test_draw_gives_the_sigma_of_the_slope():
    nominal = flat() + tilt(1.0) * 20.0           # 20 %, far from zero, so the spread does not fold
    slopes = dict.fromkeys(NAMES, np.zeros((8, TEMPERATURES.size)))
    slopes["M1"] = tilt(1000.0)                   # 1 %/mV
    sigmas = dict.fromkeys(NAMES, 1.0)
    figures = draw(nominal, slopes, sigmas, sets=200)
    assert figures.mean() == pytest.approx(20.0, abs=0.05)
    assert figures.std() == pytest.approx(1.0, rel=0.05)


def test_draw_without_mismatch_gives_the_nominal():
    nominal = flat() + tilt(1.0) * 2.0
    slopes = dict.fromkeys(NAMES, tilt(1000.0))
    figures = draw(nominal, slopes, dict.fromkeys(NAMES, 0.0), sets=3)
    assert np.allclose(figures, 2.0, rtol=1e-3)


def test_draw_that_turns_the_core_off_fails():
    slopes = dict.fromkeys(NAMES, flat() * 1e5)
    with pytest.raises(BudgetError, match="off"):
        draw(flat(), slopes, dict.fromkeys(NAMES, 1.0), sets=5)


def test_scale_just_past_the_limit():
    nominal = flat() + tilt(1.0) * 20.0
    slopes = dict.fromkeys(NAMES, np.zeros((8, TEMPERATURES.size)))
    slopes["M1"] = tilt(1000.0)
    sigmas = dict.fromkeys(NAMES, 1.0)
    choices = [{"core": factor} for factor in (1.0, 2.0, 4.0)]
    worst = [expected_worst(draw(nominal, slopes, scaled_sigmas(sigmas, scales))) for scales in choices]
    assert worst[0] > worst[1] > worst[2]
    found, tried = smallest_scale(lambda scales: nominal, slopes, sigmas, choices, limit=worst[1] + 1e-6)
    assert found == {"core": 2.0} and tried[-1][2] == pytest.approx(worst[1]) and len(tried) == 2
    found, tried = smallest_scale(lambda scales: nominal, slopes, sigmas, choices, limit=worst[1] - 1e-6)
    assert found == {"core": 4.0}


def test_no_scale_reaches_the_limit():
    nominal = flat() + tilt(1.0) * 20.0
    slopes = dict.fromkeys(NAMES, np.zeros((8, TEMPERATURES.size)))
    choices = [{"core": 1.0}, {"core": 2.0}]
    found, tried = smallest_scale(lambda scales: nominal, slopes, dict.fromkeys(NAMES, 1.0), choices, limit=5.0)
    assert found is None and [scales for scales, _, _ in tried] == choices
    assert all(figure == pytest.approx(20.0, rel=1e-3) for _, figure, _ in tried)


# DECK
DECK = """* bias
.subckt cgmbias VDD VSS NBIAS PBIAS
XM1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XM2 PBIAS NBIAS RS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4
.ends cgmbias
Xdut VDD VSS NBIAS PBIAS cgmbias
XR drain gstep VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
.end
"""


def test_injection_sits_in_series_with_the_gate():
    text = injected(DECK, "M2", -1e-3)
    assert "XM2 PBIAS INJ_M2 RS VSS" in text and "VINJ_M2 INJ_M2 NBIAS -1.000000e-03" in text
    assert text.index("VINJ_M2") < text.index(".ends")
    text = injected(DECK, "XR", 1e-3)
    assert "XR drain INJ_XR VSS VSS" in text and "VINJ_XR INJ_XR gstep 1.000000e-03" in text


def test_replica_is_drawn_as_the_core():
    text = with_replica(DECK, Mos(w=18, l=1.8, nf=1))
    assert "XR drain gstep VSS VSS sky130_fd_pr__nfet_01v8 W=18 L=1.8 nf=1" in text


@pytest.mark.parametrize("deck", [DECK.replace("XR drain", "* XR drain"), DECK + DECK.splitlines()[6] + "\n"])
def test_deck_without_one_replica_fails(deck):
    with pytest.raises(BudgetError, match="replica"):
        with_replica(deck, Mos(w=10, l=1, nf=1))


def test_injection_of_an_unknown_device_fails():
    with pytest.raises(BudgetError, match="M9"):
        injected(DECK, "M9", 1e-3)


# SIGNOFF SAMPLES
def test_sample_figures_take_the_least_code(tmp_path):
    for number, values in ((1, [3.0, 2.0]), (2, [1.5, 4.0])):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        spreads = dict(enumerate(values + [5.0] * 6))
        (folder / "spreads.txt").write_text("".join(f"{code} {value}\n" for code, value in spreads.items()))
    assert list(sample_figures(tmp_path)) == [2.0, 1.5]


def test_garbled_spread_file_fails(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "spreads.txt").write_text("0 2.0\n1 two\n")
    with pytest.raises(BudgetError, match="cannot read"):
        sample_figures(tmp_path)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(BudgetError, match="no tt_sample"):
        sample_figures(tmp_path)


def test_summary_of_one_value_fails():
    with pytest.raises(BudgetError):
        summary([2.0])
    assert summary([1.0, 3.0]) == {"mean": 2.0, "sigma": pytest.approx(math.sqrt(2)), "worst": 3.0, "count": 2}


# COMMAND
@pytest.mark.parametrize("text, scales", [("2x4", {"core": 2.0, "mirror": 4.0}),
                                          ("1x10", {"core": 1.0, "mirror": 10.0}),
                                          ("1.5x3", {"core": 1.5, "mirror": 3.0})])
def test_scales_are_read(text, scales):
    assert scales_of(text) == scales


@pytest.mark.parametrize("text", ["0.99x2", "2x10.5", "2*4", "2x", "x4", "twoxfour"])
def test_garbled_or_outside_scales_fail(text):
    with pytest.raises(argparse.ArgumentTypeError):
        scales_of(text)


def test_missing_pelgrom_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pelgrom, "FOLDER", tmp_path)
    assert main(["--kit", "sky130A", "--work", str(tmp_path / "work")]) == 1
    assert "no Pelgrom table" in capsys.readouterr().err
