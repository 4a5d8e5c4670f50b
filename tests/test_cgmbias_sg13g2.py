import dataclasses
import math
import re

import pytest

from empsize import Kit
from empsize.blocks import generate
from empsize.blocks.cgmbias import DESIGNS
from empsize.cell import SizeError
from empsize.kits import KitError
from empsize.netlist import params, sizes, subckt
from empsize.nodeset import NodesetError, bias_start
from empsize.spice import run
from empsize.study import headroom_misses
from empsize.trim import TrimError, rb_verdict

import bias_string

KIT = Kit("ihp-sg13g2")
CELL = generate("cgmbias", KIT)[0]
MOS = re.compile(r"^XM\w+ (\S+ ){4}sg13_lv_[np]mos w=[\d.]+u l=[\d.]+u ng=\d+$")
RESISTOR = re.compile(r"^XR\w+ (\S+ ){3}(rppd|rhigh) w=[\d.]+e-6 l=[\d.]+e-6 b=\d+$")


def deck(corner, temperature, body, control):
    return bias_string.deck(KIT, CELL, corner, temperature, body, control)


def string_resistance(corner, temperature, folder, code):
    return bias_string.string_resistance(KIT, CELL, corner, temperature, folder, code)


# NETLIST
def test_every_instance_takes_the_pcell_parameters():
    lines = [line for line in subckt(CELL, KIT).splitlines() if line.startswith("X")]
    assert len(lines) == len(CELL.devices)
    for line in lines:
        pattern = RESISTOR if line.startswith("XR") else MOS
        assert pattern.match(line), line
    assert "XM2 PBIAS NBIAS RS VSS sg13_lv_nmos w=16u l=1u ng=4" in lines


def test_bends_reach_the_resistor_line():
    item = dataclasses.replace(CELL.device("RH0"), bends=2)
    assert params(item, KIT).endswith(" b=2")
    with pytest.raises(SizeError, match="bends = -1"):
        dataclasses.replace(item, bends=-1).check(KIT)


def test_a_garbled_netlist_form_fails():
    kit = Kit("ihp-sg13g2")
    kit.data = {**kit.data, "netlist": {**kit.data["netlist"], "mos": "w={width}u"}}
    with pytest.raises(KitError, match="netlist form 'w=\\{width\\}u'"):
        params(CELL.device("M1"), kit)
    with pytest.raises(KitError):
        sizes(kit, "nfet", 1.0, 1.0)


def test_sky130_keeps_its_bench_sizes():
    sky = Kit("sky130A")
    assert sizes(sky, "nfet", 10.0, 1.0, 2) == "W=10.0 L=1.0 nf=2"
    assert sizes(sky, "res_high", 5.73, 4.015) == "l=4.015"
    assert sky.probe("xdut.xm1", "nfet", "id") == "@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]"
    assert KIT.probe("xdut.xm1", "nfet", "vdsat") == "@n.xdut.xm1.nsg13_lv_nmos[vdss]"


# START AND LIMITS
def test_bias_start_from_the_kit():
    assert bias_start(1.08, KIT) == pytest.approx({"NBIAS": 0.55, "PBIAS": 0.53, "NCAS": 0.75, "PCAS": 0.33})
    assert bias_start(1.62) == pytest.approx({"NBIAS": 0.7, "PBIAS": 0.37, "NCAS": 0.88, "PCAS": 0.22})
    kit = Kit("ihp-sg13g2")
    for garbled in ({"NBIAS": 0.55, "PBIAS": 0.55, "NCAS": 0.75}, {**kit.data["bias_start"], "PCAS": "high"},
                    {**kit.data["bias_start"], "PCAS": 1.08}):
        kit.data = {**kit.data, "bias_start": garbled}
        with pytest.raises(NodesetError, match="bias_start"):
            bias_start(1.08, kit)


# RB OVER THE CODES
ROW = "empsize:trim:cgmbias  ihp-sg13g2: out of reach: the corners move rhigh further than rppd\n"


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rb_miss_listed_in_pending_is_printed(tmp_path):
    lines = rb_verdict(KIT, [("committed, ss", 3.23), ("committed, ff", 4.21)], pending(tmp_path, ROW))
    assert lines[0].startswith("MISS") and "4.21 % (committed, ff)" in lines[0] and "out of reach" in lines[0]
    lines = rb_verdict(KIT, [("committed, ff", 4.21), ("committed, ss", 3.23)], pending(tmp_path, ROW))
    assert "4.21 % (committed, ff)" in lines[0]


def test_rb_miss_without_a_row_fails(tmp_path):
    with pytest.raises(TrimError, match=r"has no empsize:trim:cgmbias \(ihp-sg13g2\)"):
        rb_verdict(KIT, [("committed, ff", 1.01)], pending(tmp_path, "other:row  reason\n"))
    with pytest.raises(TrimError, match=r"has no empsize:trim:cgmbias \(ihp-sg13g2\)"):
        rb_verdict(KIT, [("committed, ff", 1.01)], pending(tmp_path, ROW.replace("ihp-sg13g2", "sky130A")))


def test_rb_row_with_nothing_under_it_fails(tmp_path):
    with pytest.raises(TrimError, match=r"remove empsize:trim:cgmbias \(ihp-sg13g2\)"):
        rb_verdict(KIT, [], pending(tmp_path, ROW))
    assert "holds 1 %" in rb_verdict(KIT, [], pending(tmp_path, ""))[0]


def test_rb_row_without_reason_or_pending_file_fails(tmp_path):
    with pytest.raises(TrimError, match="gives no reason"):
        rb_verdict(KIT, [("committed, ff", 4.21)], pending(tmp_path, "empsize:trim:cgmbias\n"))
    with pytest.raises(TrimError, match="is missing"):
        rb_verdict(KIT, [("committed, ff", 4.21)], tmp_path / "none")
    with pytest.raises(TrimError, match="no reason for ihp-sg13g2"):
        rb_verdict(KIT, [("committed, ff", 4.21)], pending(tmp_path, "empsize:trim:cgmbias  ihp-sg13g2: \n"))


def test_headroom_limit_is_50_mv():
    point = ("ss_rlow_lv", 125)
    results = [(point, ({"MC3": (0.2501, 0.2), "MC1": (0.2499, 0.2)}, {}))]
    assert [(name, corner) for _, name, corner, _ in headroom_misses(results)] == [("MC1", "ss_rlow_lv")]


# SIMULATION
def test_units_of_the_two_materials_match_at_27_c(tmp_path):
    figures = {}
    for name in ("RX0", "RH0"):
        item = CELL.device(name)
        body = f"V1 a 0 10m\nX1 a 0 0 {KIT.model(item.kind)} {params(item, KIT)}"
        figures[name] = run(deck("tt", 27, body, ["op", "let ohms = 10m / abs(i(v1))", "print ohms"]), tmp_path / name,
                            KIT)["ohms"]
    assert abs(figures["RX0"] / figures["RH0"] - 1) < 0.002, figures


def test_switch_resistance_under_one_percent_of_rb(tmp_path):
    """Three closed switches at slow devices, 1.08 V, 125 C and low resistors, with their sources above RS, against
    the least Rb of that corner (code 7, most rhigh)."""
    switch = CELL.device("MSX0")
    body = "\n".join(["Vg g 0 1.08", "Vs s 0 0.12", "Vd d s 1m",
                      f"X1 d g s 0 sg13_lv_nmos {params(switch, KIT)}"])
    ohms = run(deck("ss_rlow_lv", 125, body, ["op", "let ohms = 1m / abs(i(vd))", "print ohms"]), tmp_path / "switch",
               KIT)["ohms"]
    rb = string_resistance("ss_rlow_lv", 125, tmp_path / "string", 7)
    assert 3 * ohms < 0.01 * rb, (ohms, rb)


def test_replica_gm_against_equation_2_6(tmp_path):
    """gm = 2 (1 - 1/sqrt(K)) / Rb at tt, 27 C and code 4, the code that the trim chooses there."""
    core = CELL.device("M1")
    start = " ".join(f"v({name})={value:g}" for name, value in bias_start(1.2, KIT).items())
    body = "\n".join([
        "Vdd VDD 0 1.2", "Vt2 TRIM2 0 1.2",
        "Xdut VDD 0 0 0 TRIM2 NBIAS PBIAS NCAS PCAS cgmbias",
        "Ed d 0 NBIAS 0 1", "Eg g 0 NBIAS 0 1", "Vstep gs g 1m",
        f"XR d gs 0 0 sg13_lv_nmos {params(core, KIT)}", f".nodeset {start}"])
    control = ["op", "let up = -i(ed)", 'set up = "$&up"', "alter vstep dc = -1m", "op", "let down = -i(ed)",
               "let gm = ($up - down) / 2m", "print gm"]
    gm = run(deck("tt", 27, body, control), tmp_path / "gm", KIT)["gm"]
    rb = string_resistance("tt", 27, tmp_path / "string", 4)
    assert 0.8 < gm * rb / (2 * (1 - 1 / math.sqrt(4))) < 1.25, (gm, rb)


def test_design_point_names_its_commands():
    first, second = (DESIGNS / KIT.name / "cgmbias.toml").read_text().splitlines()[:2]
    assert "empsize trim cgmbias --kit ihp-sg13g2 --bits 3" in first
    assert second.startswith("# ") and "python3 -m empsize.study" in second and "--kit ihp-sg13g2" in second


def test_emit_writes_the_netlist_alone_on_sg13g2(tmp_path, capsys):
    from empsize import cli
    assert cli.main(["emit", "cgmbias", "--kit", "ihp-sg13g2", "--out", str(tmp_path / "full")]) == 2
    assert "no layout on ihp-sg13g2" in capsys.readouterr().err and not (tmp_path / "full").exists()
    assert cli.main(["emit", "cgmbias", "--kit", "ihp-sg13g2", "--out", str(tmp_path / "netlist"),
                     "--netlist-only"]) == 0
    assert sorted(path.name for path in (tmp_path / "netlist").iterdir()) == ["cgmbias.spice",
                                                                              "cgmbias_nodeset.spice"]
    lines = (tmp_path / "netlist" / "cgmbias.spice").read_text().splitlines()
    assert lines[0] == f"* generated by python3 -m empsize emit cgmbias --kit ihp-sg13g2 --out {tmp_path / 'netlist'} " \
                       "--netlist-only"


def test_study_takes_one_ngspice_process_or_more(capsys):
    from empsize import study
    assert study.main(["headroom", "--kit", "ihp-sg13g2", "--jobs", "0"]) == 2
    assert "at least one ngspice process" in capsys.readouterr().err


def test_string_of_a_code_holds_the_fixed_units_of_both_materials():
    for code in (0, 4, 7):
        chosen = bias_string.string_units(CELL, code)
        kinds = [item.role for item in chosen]
        assert kinds.count("res_xhigh fixed") == 3 and kinds.count("res_high fixed") == 4
        assert len(chosen) == 7 + 3 + 4
        assert sum(role.startswith("res_xhigh") for role in kinds) == 3 + code


# RESISTOR CORNERS
def test_rhigh_moves_further_than_rppd_over_the_corners(tmp_path):
    from empsize.study import resistor_corners
    moves = resistor_corners(KIT, tmp_path, widths=(2.0,))[2.0]
    first, second = moves["ss"]
    assert 0.05 < first < 0.15 and 0.15 < second < 0.35 and second > first
    assert moves["ff"] == pytest.approx((-first, -second), rel=0.05)


def test_resistor_corners_without_a_second_material_fail(tmp_path):
    from empsize.study import resistor_corners
    kit = Kit("ihp-sg13g2")
    kit.data = {**kit.data, "trim": {}}
    with pytest.raises(TrimError, match="no second resistor material"):
        resistor_corners(kit, tmp_path, widths=(2.0,))
