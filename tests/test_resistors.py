from pathlib import Path

import numpy as np
import pytest

from empsize import Kit
from empsize.resistors import (TEMPERATURES, ResistorError, Unit, dropped_cards, fit_tc, kept_resistance,
                               read_table, sweep)

CASES = Path(__file__).parent / "cases" / "trim"
MODELS = CASES / "models.spice"
KIT = Kit("sky130A")
XHIGH = Unit("second", "res_xhigh", 5.73, 0.76)


# CARD PARSER
def test_expression_body_gives_its_card():
    card, = dropped_cards(MODELS, "exprres")
    assert (card.element, card.model, card.tc1, card.tc2, card.tnom) == ("rbody", "bodycard", "-1e-3-1e-7*sw_rs",
                                                                        "2e-6", 25.0)


def test_plain_resistor_drops_nothing():
    assert dropped_cards(MODELS, "plainres") == []


@pytest.mark.parametrize("name, message", [("nocard", "no such card"), ("notc", "no tc1 or tc2"),
                                           ("noends", "has no .ends"), ("absent", "defines no subcircuit")])
def test_broken_subcircuits_fail(name, message):
    with pytest.raises(ResistorError, match=message):
        dropped_cards(MODELS, name)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(ResistorError, match="is missing"):
        dropped_cards(tmp_path / "none.spice", "exprres")


def test_kit_cards_are_read_from_the_model_file():
    entry = KIT.device("res_xhigh")
    card, = dropped_cards(KIT.path(entry["model_file"]), entry["subckt"])
    assert card.tc1.replace(" ", "") == "-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs"
    assert float(card.tc2) == 2.7e-6 and card.tnom == 25
    entry = KIT.device("res_high")
    assert dropped_cards(KIT.path(entry["model_file"]), entry["subckt"]) == []


# TC FROM A SWEEP
@pytest.mark.parametrize("tc1, tc2", [(-2e-3, 3e-6), (1.5e-3, -2e-6)])
def test_tc_of_a_plain_resistor_in_the_same_sweep(tmp_path, tc1, tc2):
    _, reference = sweep(KIT, "tt", [XHIGH], tmp_path, plain=(300, tc1, tc2))
    _, fitted1, fitted2 = fit_tc(TEMPERATURES, reference)
    assert np.sign(fitted1) == np.sign(tc1) and fitted1 == pytest.approx(tc1, rel=0.02)
    assert np.sign(fitted2) == np.sign(tc2) and fitted2 == pytest.approx(tc2, rel=0.02)


def test_card_curve_against_a_hand_calculation(tmp_path):
    (unit,), _ = sweep(KIT, "tt", [XHIGH], tmp_path)
    assert unit.kept == pytest.approx(2 * 26.567, rel=1e-3)     # the two heads, listed by ngspice
    # heads follow reshead (tc1 -4.3e-4, tc2 -1.3e-5), the body resbody (tc1 -1.47e-3 - 5e-7 x 2000, tc2 2.7e-6),
    # both at tnom 25 C
    def card(tc1, tc2, temperature):
        return (1 + tc1 * (temperature - 25) + tc2 * (temperature - 25) ** 2) / (1 + tc1 * 2 + tc2 * 4)
    body = unit.room - unit.kept
    for index, temperature in ((0, -55), (-1, 125)):
        expected = (unit.kept * card(-4.3e-4, -1.3e-5, temperature) + body * card(-2.47e-3, 2.7e-6, temperature))
        assert unit.card()[index] == pytest.approx(expected / unit.room, rel=2e-3)
    # the simulated unit keeps only the heads' TC
    assert unit.simulated()[-1] == pytest.approx((unit.kept * card(-4.3e-4, -1.3e-5, 125) + body) / unit.room, rel=2e-3)


# GARBLED INPUTS
def test_fit_needs_three_positive_points():
    with pytest.raises(ResistorError, match="three points"):
        fit_tc([0, 27], [1.0, 1.0])
    with pytest.raises(ResistorError, match="positive finite"):
        fit_tc([0, 27, 50], [1.0, -1.0, 1.0])
    with pytest.raises(ResistorError, match="positive finite"):
        fit_tc([0, 27, 50], [1.0, np.nan, 1.0])


def test_log_without_the_resistor_listing_fails():
    with pytest.raises(ResistorError, match="show r"):
        kept_resistance("Doing analysis at TEMP = 27\n", 0)


@pytest.mark.parametrize("damage", ["word", "row", "temperature", "empty"])
def test_garbled_sweep_file_fails(tmp_path, damage):
    rows = ["temp-sweep a"] + [f"{temperature} 300.0" for temperature in TEMPERATURES]
    if damage == "word":
        rows[5] = "-35 ohms"
    elif damage == "row":
        rows.pop(7)
    elif damage == "temperature":
        rows[3] = "-44 300.0"
    else:
        rows = []
    path = tmp_path / "units.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ResistorError):
        read_table(path, 1)


def test_mean_tc_against_the_hand_calculation():
    from empsize.resistors import mean_tc
    temperatures = np.array(TEMPERATURES, float)
    assert mean_tc(1 + 1e-3 * (temperatures - 27), temperatures) == pytest.approx(1e-3)
    assert mean_tc(1 - 2e-3 * (temperatures - 27), temperatures) == pytest.approx(-2e-3)


def test_drawn_length_against_a_second_sweep(tmp_path):
    from empsize.trim import unit_length
    units = [XHIGH, Unit("second long", "res_xhigh", 5.73, 1.52), Unit("first", "res_high", 5.73, 4.015),
             Unit("first long", "res_high", 5.73, 8.03)]
    sweeps, _ = sweep(KIT, "tt", units, tmp_path / "slope")
    lengths = [unit_length(sweeps, "second", 268.0, KIT.grid), unit_length(sweeps, "first", 268.0, KIT.grid)]
    assert lengths[0] < 0.76 and lengths[1] < 4.015
    again, _ = sweep(KIT, "tt", [Unit("second", "res_xhigh", 5.73, lengths[0]),
                                 Unit("first", "res_high", 5.73, lengths[1])], tmp_path / "drawn")
    # one grid step of 5 nm is 0.8 % of the short res_xhigh_po body
    assert again[0].room == pytest.approx(268.0, rel=0.01) and again[1].room == pytest.approx(268.0, rel=0.005)


def test_card_curve_with_more_kept_than_the_unit_fails():
    from empsize.resistors import Card, Sweep
    card = Card("rbody", "resbody", "-2e-3", "0", 25.0)
    ohms = np.full(len(TEMPERATURES), 300.0)
    with pytest.raises(ResistorError, match="exceed the unit"):
        Sweep(XHIGH, "tt", TEMPERATURES, ohms, 300.5, [(card, -2e-3, 0.0)]).card()
    assert Sweep(XHIGH, "tt", TEMPERATURES, ohms, 299.5, [(card, -2e-3, 0.0)]).card()[0] > 1
