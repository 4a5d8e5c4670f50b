import math

import pytest

from empsize import Kit
from empsize.blocks import generate
from empsize.spice import run

import bias_string

KIT = Kit("sky130A")
CELL = generate("cgmbias", KIT)[0]
SHEET = {"res_high": 325.0, "res_xhigh": 2000.0}       # nominal ohm per square of the kit


def deck(corner, temperature, body, control):
    return bias_string.deck(KIT, CELL, corner, temperature, body, control)


def string_resistance(corner, temperature, folder):
    """Rb at code 7: the seven res_xhigh_po units and the fixed res_high_po part in series."""
    return bias_string.string_resistance(KIT, CELL, corner, temperature, folder, 7)


def test_resistor_units_against_sheet_resistance(tmp_path):
    for item in (CELL.device("RX0"), CELL.device("RH7")):
        body = f"V1 a 0 10m\nX1 a 0 0 {KIT.model(item.kind, item.w)} l={item.l}"
        figures = run(deck("tt", 27, body, ["op", "let ohms = 10m / abs(i(v1))", "print ohms"]), tmp_path / item.name, KIT)
        hand_figure = SHEET[item.kind] * item.l / item.w
        # the heads add some tens of ohms that the hand figure leaves out
        assert 0.75 < hand_figure / figures["ohms"] < 1.0, (item.name, hand_figure, figures["ohms"])


def test_switch_resistance_under_one_percent_of_rb(tmp_path):
    """Three closed switches at slow devices, 1.62 V, 125 C and low resistors, with their sources at RS."""
    switch = CELL.device("MSX0")
    body = "\n".join(["Vg g 0 1.62", "Vs s 0 0.08", "Vd d s 1m",
                      f"X1 d g s 0 sky130_fd_pr__nfet_01v8 W={switch.w} L={switch.l} nf={switch.nf}"])
    figures = run(deck("ss_rlow_lv", 125, body, ["op", "let ohms = 1m / abs(i(vd))", "print ohms"]), tmp_path / "switch", KIT)
    rb = string_resistance("ss_rlow_lv", 125, tmp_path / "string")
    assert 3 * figures["ohms"] < 0.01 * rb, (figures["ohms"], rb)


def test_replica_gm_against_equation_2_6(tmp_path):
    """gm = 2 (1 - 1/sqrt(K)) / Rb, thesis Section 2.2, at tt and 27 C and code 7."""
    core = CELL.device("M1")
    body = "\n".join([
        "Vdd VDD 0 1.8", "Vt TRIM 0 1.8",
        "Xdut VDD 0 TRIM TRIM TRIM NBIAS PBIAS NCAS PCAS cgmbias",
        "Ed d 0 NBIAS 0 1", "Eg g 0 NBIAS 0 1", "Vstep gs g 1m",
        f"XR d gs 0 0 sky130_fd_pr__nfet_01v8 W={core.w} L={core.l} nf={core.nf}",
        ".nodeset v(NBIAS)=0.7 v(PBIAS)=0.55 v(NCAS)=0.88 v(PCAS)=0.4"])
    control = ["op", "let up = -i(ed)", 'set up = "$&up"', "alter vstep dc = -1m", "op", "let down = -i(ed)",
               "let gm = ($up - down) / 2m", "print gm"]
    gm = run(deck("tt", 27, body, control), tmp_path / "gm", KIT)["gm"]
    rb = string_resistance("tt", 27, tmp_path / "string")
    predicted = 2 * (1 - 1 / math.sqrt(4)) / rb
    assert 0.8 < gm / predicted < 1.25, (gm, predicted)
