import math

import numpy as np
import pytest

from empsize import Kit
from empsize.constgm import (ConstGmError, body_term, extract, fit_body, gm_eq26, gm_eq211, ib_eq25, ib_eq210,
                             read_table)
from empsize.spice import model_header, run

KIT = Kit("sky130A")
CORE = dict(w1=10.0, l1=1.0, w2=40.0, l2=1.0)     # M1 and M2 of cgmbias, K = 4


# THESIS EQUATIONS
def test_equation_2_6_with_k_of_4_is_one_over_rb():
    # sqrt(L1/W1) - sqrt(L2/W2) = sqrt(0.1) - sqrt(0.1)/2 = sqrt(0.1)/2
    # gm = 2/10k * sqrt(10) * sqrt(0.1)/2 = 1/10k = 100 uS
    assert gm_eq26(10e3, 10.0, 1.0, **CORE) == pytest.approx(100e-6, rel=1e-9)


def test_body_term_and_equation_2_11():
    # B = 0.5 / (2 sqrt(0.8)) = sqrt(5)/8 = 0.279508497187
    # gm = 100 uS / (1 + sqrt(5)/8) = 800/(8 + sqrt(5)) uS = 78.1550104746 uS
    # the form printed in the thesis, 0.5 / (2 sqrt(2) 0.4), would give 0.442
    assert body_term(0.5, 0.8) == pytest.approx(0.279508497187, rel=1e-9)
    assert gm_eq211(10e3, 0.5, 0.8, 10.0, 1.0, **CORE) == pytest.approx(78.1550104746e-6, rel=1e-9)


def test_equations_2_5_and_2_10():
    # Ib = 2 / (200u * 10k^2) * (sqrt(0.1)/2)^2 = 1e-4 * 0.025 = 2.5 uA
    # with the body term, Ib = 2.5 uA / (1 + sqrt(5)/8)^2 = 160/(8 + sqrt(5))^2 uA = 1.52705141557 uA
    assert ib_eq25(10e3, 200e-6, **CORE) == pytest.approx(2.5e-6, rel=1e-9)
    assert ib_eq210(10e3, 200e-6, 0.5, 0.8, **CORE) == pytest.approx(1.52705141557e-6, rel=1e-9)


BAD_INPUTS = [
    (gm_eq26, dict(rb=0.0, w=10, l=1, **CORE)),
    (gm_eq26, dict(rb=-10e3, w=10, l=1, **CORE)),
    (gm_eq26, dict(rb=float("nan"), w=10, l=1, **CORE)),
    (gm_eq26, dict(rb=10e3, w=10, l=1, w1=10, l1=1, w2=10, l2=1)),       # K = 1
    (gm_eq26, dict(rb=10e3, w=10, l=1, w1=10, l1=1, w2=40, l2=8)),       # K = 0.5
    (gm_eq26, dict(rb=10e3, w=float("nan"), l=1, **CORE)),
    (gm_eq211, dict(rb=10e3, gamma=0.5, phi2f=0.0, w=10, l=1, **CORE)),
    (gm_eq211, dict(rb=10e3, gamma=0.5, phi2f=-0.8, w=10, l=1, **CORE)),
    (gm_eq211, dict(rb=10e3, gamma=float("nan"), phi2f=0.8, w=10, l=1, **CORE)),
    (gm_eq211, dict(rb=-1.0, gamma=0.5, phi2f=0.8, w=10, l=1, **CORE)),
    (ib_eq25, dict(rb=0.0, un_cox=200e-6, **CORE)),
    (ib_eq25, dict(rb=10e3, un_cox=float("nan"), **CORE)),
    (ib_eq25, dict(rb=10e3, un_cox=200e-6, w1=40, l1=1, w2=10, l2=1)),  # M1 and M2 swapped
    (ib_eq210, dict(rb=10e3, un_cox=200e-6, gamma=0.5, phi2f=0.0, **CORE)),
    (ib_eq210, dict(rb=10e3, un_cox=200e-6, gamma=0.5, phi2f=float("nan"), **CORE)),
    (ib_eq210, dict(rb=-10e3, un_cox=200e-6, gamma=0.5, phi2f=0.8, **CORE)),
    (body_term, dict(gamma=0.5, phi2f=0.0)),
    (body_term, dict(gamma=0.5, phi2f=-0.8)),
    (body_term, dict(gamma=float("nan"), phi2f=0.8)),
]


@pytest.mark.parametrize("function, arguments", BAD_INPUTS)
def test_bad_inputs_are_refused(function, arguments):
    with pytest.raises(ConstGmError):
        function(**arguments)


# BODY-EFFECT FIT
def test_body_fit_recovers_gamma_and_phi2f():
    vsb = np.round(np.arange(11) * 0.1, 1)
    vt = 0.55 + 0.45 * (np.sqrt(0.7 + vsb) - math.sqrt(0.7))
    vt += np.random.default_rng(7).normal(0, 0.1e-3, vsb.size) * (vsb > 0)
    gamma, phi2f, residual = fit_body(vsb, vt)
    assert gamma == pytest.approx(0.45, rel=0.01)
    assert phi2f == pytest.approx(0.7, rel=0.01)
    assert residual < 0.2


@pytest.mark.parametrize("vsb, vt", [
    ([0.0, 0.1, 0.2], [0.55, 0.57, 0.59]),                                   # too short
    ([0.0, 0.1, 0.2, 0.3, 0.4], [0.55, 0.57, float("nan"), 0.61, 0.62]),
    ([0.0, 0.1, 0.2, 0.3, 0.4], [0.55, 0.57, 0.59, 0.61]),                   # lengths differ
    ([0.1, 0.2, 0.3, 0.4, 0.5], [0.55, 0.57, 0.59, 0.61, 0.62]),             # no VSB = 0
    ([0.0, 0.2, 0.1, 0.3, 0.4], [0.55, 0.57, 0.59, 0.61, 0.62]),             # out of order
    ([0.0, 0.1, 0.2, 0.3, 0.4], [0.55, 0.54, 0.53, 0.52, 0.51]),             # VT falls
    ([0.0, 0.1, 0.2, 0.3, 0.4], [0.55, 0.57, 0.59, 0.61, 0.63]),             # a straight line
    ([0.0, 0.1, 0.2, 0.3, 0.4], ["0.55", "0.57", "x", "0.61", "0.63"]),
])
def test_body_fit_refuses_bad_data(vsb, vt):
    with pytest.raises(ConstGmError):
        fit_body(vsb, vt)


def test_garbled_wrdata_is_refused(tmp_path):
    names = ["v(b)", "vth"]
    good = " v-sweep v(b) vth\n 0 0 0.60\n -0.1 -0.1 0.62\n"
    (tmp_path / "good").write_text(good)
    assert read_table(tmp_path / "good", names, [0.0, -0.1])["vth"][1] == pytest.approx(0.62)
    cases = {"nan": good.replace("0.62", "nan"), "short": good.rsplit("\n", 2)[0] + "\n",
             "header": good.replace("vth", "id"), "order": good.replace("-0.1 -0.1", "-0.1 -0.2"),
             "word": good.replace("0.62", "0.6x2")}
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(ConstGmError):
            read_table(tmp_path / name, names, [0.0, -0.1])
    with pytest.raises(ConstGmError):
        read_table(tmp_path / "missing", names, [0.0, -0.1])


# NGSPICE EXTRACTION
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return extract(KIT, "tt", [-55, 125], tmp_path_factory.mktemp("constgm"), width=10.0, length=1.0)


def test_extraction_follows_temperature(extracted):
    cold, hot = extracted[-55], extracted[125]
    assert cold.vt0 > hot.vt0
    assert cold.un_cox > hot.un_cox
    for record in (cold, hot):
        assert 0.1 < record.gamma < 1.5
        assert 0.5 < record.phi2f < 1.2
        assert record.residual_mv < 1.0


def test_square_law_predicts_a_second_simulation(extracted, tmp_path):
    """ID at VGS = VT0 + 0.35 V, VSB = 0 and VDS = 1.2 V against the square law with muCox and VT0."""
    overdrive = 0.35
    control = ["set num_threads=1"]
    for name, record in (("cold", extracted[-55]), ("hot", extracted[125])):
        control += [f"option temp={record.temperature:g}", f"alter vg dc={record.vt0 + overdrive:.6f}", "op",
                    f"let {name} = -i(vd)", f"print {name}"]
    deck = "\n".join(["square-law check", model_header(KIT, "tt"), "Vd d 0 1.2", "Vg g 0 0.9", "Vs s 0 0",
                      "Vb b 0 0", "XM1 d g s b sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1", ".control", *control,
                      ".endc", ".end", ""])
    figures = run(deck, tmp_path, KIT, expect=["cold", "hot"])
    for name, record in (("cold", extracted[-55]), ("hot", extracted[125])):
        predicted = 0.5 * record.un_cox * 10.0 * overdrive ** 2
        assert predicted == pytest.approx(figures[name], rel=0.05), name


def test_extraction_refuses_bad_temperatures(tmp_path):
    for temperatures in ([], [27, 27], [float("nan")], [-300]):
        with pytest.raises(ConstGmError):
            extract(KIT, "tt", temperatures, tmp_path, width=10.0, length=1.0)
