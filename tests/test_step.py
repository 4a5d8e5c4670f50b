import math
import re

import pytest

from empsize import stepcheck
from empsize.spice import SimulationError, assemble, run

from conftest import ROOT

BODY = ROOT / "benches" / "common" / "step.sp"
FIGURES = ["settling_ns", "overshoot_pct"]
CODES = range(8)


# STAND-INS
def bias(levels=None):
    """The bias nets that the body checks, each held at a level of its own (mid-supply unless given)."""
    levels = {"nbias": 0.9, "ncas": 0.9, "pbias": 0.9, "pcas": 0.9, "rs": 0.9, **(levels or {})}
    nets = "\n".join(f"V{net} {net} VSS {levels[net]}" for net in ("nbias", "ncas", "pbias", "pcas"))
    return f"{nets}\nXbias VDD VSS standin_bias\n", f".subckt standin_bias VDD VSS\nVrs rs VSS {levels['rs']}\n.ends\n"


def single_pole(ugf_hz, gain=1e4, cload=2e-12, levels=None):
    """gm into a resistor and the load, with gm rising by an eighth of itself for every step of the trim code, so
    that code 0 is the slowest."""
    gm = 2 * math.pi * ugf_hz * cload
    nets, cell = bias(levels)
    code = "(v(TRIM0) + 2*v(TRIM1) + 4*v(TRIM2))/v(VDD)"
    return (f"{cell}.subckt fcota VDD VSS INP INN OUT TRIM0 TRIM1 TRIM2\n"
            f"Bgm 0 OUT I={gm:.6e}*(1 + {code}/8)*(v(INP) - v(INN))\n"
            f"Ro OUT 0 {gain / gm:.6e}\n{nets}.ends\n")


def two_pole(ugf_hz, second_hz, gain=1e5):
    """An integrator to ugf_hz and a second pole, buffered onto OUT so that the load plays no part."""
    gm, capacitance, resistance = 2 * math.pi * ugf_hz * 1e-12, 1e-12, 1e3
    nets, cell = bias()
    return (f"{cell}.subckt fcota VDD VSS INP INN OUT TRIM0 TRIM1 TRIM2\n"
            f"G1 0 first INP INN {gm:.6e}\nR1 first 0 {gain / gm:.6e}\nC1 first 0 {capacitance}\n"
            f"G2 0 second first 0 {1 / resistance}\nR2 second 0 {resistance}\n"
            f"C2 second 0 {1 / (2 * math.pi * second_hz * resistance):.6e}\n"
            f"Eout OUT 0 second 0 1\n{nets}.ends\n")


def deck(folder, cell):
    top = folder / "step_top.sp"
    top.write_text("fcota step bench on a stand-in\n.param vdd=1.8\n.param cload=2p\n.param incm=0.5\n"
                   f".include $ROOT/benches/common/step.sp\n.end\n")
    return assemble(top, "", cell, 1.8)


def stepped(folder, cell, expect=FIGURES):
    return run(deck(folder, cell), folder, None, name="step.sp", expect=expect)


def hand_settling(ugf_hz):
    return math.log(1e3) / (2 * math.pi * ugf_hz) * 1e9


# ONE POLE
def test_single_pole_settles_in_ln1000_time_constants_at_every_code(tmp_path):
    names = [f"{figure}_code{code}" for code in CODES for figure in FIGURES]
    figures = stepped(tmp_path, single_pole(10e6), expect=FIGURES + names)
    for code in CODES:
        assert figures[f"settling_ns_code{code}"] == pytest.approx(hand_settling(10e6 * (1 + code / 8)), rel=0.01)
        assert figures[f"overshoot_pct_code{code}"] < 0.01
    assert figures["settling_ns"] == pytest.approx(hand_settling(10e6), rel=0.01)
    assert figures["settling_ns"] == max(figures[f"settling_ns_code{code}"] for code in CODES)
    assert figures["overshoot_pct"] < 0.01
    assert "Reset re-loads circuit" not in (tmp_path / "run.log").read_text()


# TWO POLES
def test_two_poles_with_a_low_phase_margin_overshoot_as_a_second_order_system(tmp_path):
    """A second pole at half the integrator's unity-gain frequency: damping 0.5 sqrt(1/2) and a phase margin of
    38.7 deg at 0.625 of that frequency."""
    figures = stepped(tmp_path, two_pole(10e6, 5e6))
    damping = 0.5 * math.sqrt(0.5)
    overshoot = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert figures["overshoot_pct"] > 15
    assert figures["overshoot_pct"] == pytest.approx(overshoot, rel=0.01)

    crossing = math.sqrt((math.sqrt(17) - 1) / 2)      # of the loop gain, over the second pole
    margin = 90 - math.degrees(math.atan(crossing))
    settling, predicted = stepcheck.predict(5e6 * crossing, margin)
    assert predicted == pytest.approx(overshoot, rel=1e-3)
    assert figures["settling_ns"] == pytest.approx(settling * 1e9, rel=0.01)


# CHECKS OF THE BODY
@pytest.mark.parametrize("settling_us, fails", [(1.9, False), (2.1, True)])
def test_settling_past_half_the_window_fails(tmp_path, settling_us, fails):
    cell = single_pole(math.log(1e3) / (2 * math.pi * settling_us * 1e-6))
    if fails:
        with pytest.raises(SimulationError, match="over half the window"):
            stepped(tmp_path, cell)
    else:
        assert stepped(tmp_path, cell)["settling_ns"] == pytest.approx(settling_us * 1e3, rel=0.01)


@pytest.mark.parametrize("gain, fails", [(15, True), (25, False)])
def test_output_that_misses_the_step_by_over_five_percent_fails(tmp_path, gain, fails):
    """The buffer moves by gain/(1 + gain) of the step: 0.9375 and 0.9615."""
    cell = single_pole(10e6, gain=gain)
    if fails:
        with pytest.raises(SimulationError, match="the output moved by"):
            stepped(tmp_path, cell)
    else:
        assert stepped(tmp_path, cell)["settling_ns"] > 0


def test_output_that_stays_put_fails(tmp_path):
    cell = single_pole(10e6).replace("Bgm 0 OUT I=", "Bgm 0 OUT I=0*")
    with pytest.raises(SimulationError, match="the output moved by 0"):
        stepped(tmp_path, cell)


@pytest.mark.parametrize("net", ["nbias", "pcas", "rs"])
@pytest.mark.parametrize("level, fails", [(-0.001, True), (0.001, False), (1.799, False), (1.801, True)])
def test_bias_net_outside_the_supply_fails(tmp_path, net, level, fails):
    cell = single_pole(10e6, levels={net: level})
    if fails:
        with pytest.raises(SimulationError, match="bias inside the supply"):
            stepped(tmp_path, cell)
    else:
        assert stepped(tmp_path, cell)["settling_ns"] > 0


@pytest.mark.parametrize("line", ['echo "settling_ns = 1.2x3"', "", 'echo "settling_ns = "'])
def test_garbled_or_missing_worst_figure_fails(tmp_path, line):
    text = deck(tmp_path, single_pole(10e6))
    assert text.count("print settling_ns overshoot_pct") == 1
    text = text.replace("print settling_ns overshoot_pct", f"{line}\nprint overshoot_pct")
    with pytest.raises(SimulationError, match="printed no settling_ns"):
        run(text, tmp_path, None, name="step.sp", expect=FIGURES)


def test_body_sets_tolerances_for_a_band_of_10_uv():
    options = re.findall(r"^option reltol=(\S+) vntol=(\S+)$", BODY.read_text(), re.M)
    assert len(options) == 1
    reltol, vntol = (float(value) for value in options[0])
    assert reltol <= 1e-6 and vntol <= 1e-9


# TWO-POLE MODEL OF STEPCHECK
def test_model_at_90_degrees_is_a_single_pole():
    assert stepcheck.predict(10e6, 90) == (pytest.approx(hand_settling(10e6) * 1e-9, rel=1e-12), 0.0)
    settling, overshoot = stepcheck.predict(10e6, 90 - 1e-6)
    assert settling == pytest.approx(hand_settling(10e6) * 1e-9, rel=1e-4) and overshoot == 0


@pytest.mark.parametrize("margin", [30, 45, 60])
def test_model_overshoot_is_that_of_its_damping(margin):
    ratio = math.tan(math.radians(90 - margin))
    natural = math.sqrt(1 + ratio ** 2) / ratio
    damping = (1 / ratio) / (2 * math.sqrt(natural))
    _, overshoot = stepcheck.predict(10e6, margin)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)), rel=1e-3)


@pytest.mark.parametrize("ugf, margin, says", [
    (10e6, 0, "outside the two-pole model's range"),
    (10e6, 90.001, "outside the two-pole model's range"),
    (10e6, -5, "outside the two-pole model's range"),
    (0, 60, "not positive"),
    (-1e6, 60, "not positive"),
    (math.nan, 60, "no finite"),
    (10e6, math.inf, "no finite"),
    (10e6, 0.01, "rings too long"),
])
def test_model_refuses_what_it_cannot_model(ugf, margin, says):
    with pytest.raises(stepcheck.CheckError, match=says):
        stepcheck.predict(ugf, margin)


def test_stepcheck_of_a_missing_bench_fails():
    from empsize import Kit
    with pytest.raises(stepcheck.CheckError, match="sky130A has no nobench bench"):
        stepcheck.deck(Kit("sky130A"), "nobench")


def test_stepcheck_of_an_unknown_kit_fails(tmp_path, capsys):
    assert stepcheck.main(["--kit", "nokit", "--work", str(tmp_path)]) == 2
    assert capsys.readouterr().err.startswith("stepcheck: ")


def test_stepcheck_with_no_job_fails(tmp_path, capsys):
    assert stepcheck.main(["--kit", "sky130A", "--jobs", "0", "--work", str(tmp_path)]) == 2
    assert "--jobs 0: at least one" in capsys.readouterr().err


def test_loop_bench_has_the_code_line_that_stepcheck_narrows():
    from empsize.spice import inline
    text = "\n".join(inline((ROOT / "benches" / "loop.sp").read_text().splitlines()))
    assert text.count(stepcheck.CODE_LOOP) == 1
