import subprocess
import sys

import pytest

from empsize import Device, Kit, KitError, SizeError

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


def nfet(**sizes):
    values = dict(name="M1", kind="nfet", nets={"d": "a", "g": "a", "s": "VSS", "b": "VSS"}, w=1.0, l=0.5)
    values.update(sizes)
    return Device(**values)


def test_both_kits_load():
    assert Kit("sky130A").vdd == 1.8 and Kit("ihp-sg13g2").vdd == 1.2
    assert Kit("sky130A").model("res_high", 0.35) == "sky130_fd_pr__res_high_po_0p35"
    assert Kit("ihp-sg13g2").model("pfet") == "sg13_lv_pmos"


def test_unknown_kit_names_the_known_ones():
    with pytest.raises(KitError, match="unknown kit 'nokit'.*ihp-sg13g2, sky130A"):
        Kit("nokit")


def test_unknown_kit_on_the_command_line_writes_nothing(tmp_path):
    out = tmp_path / "out"
    done = subprocess.run([sys.executable, "-m", "empsize", "emit", "cgmbias", "--kit", "nokit", "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1 and "nokit" in done.stderr and "sky130A" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("kit, minimum", [("sky130A", 0.15), ("ihp-sg13g2", 0.13)])
def test_length_one_grid_step_under_minimum_fails(kit, minimum):
    kit = Kit(kit)
    nfet(l=minimum).check(kit)
    with pytest.raises(SizeError, match="under the minimum"):
        nfet(l=round(minimum - kit.grid, 3)).check(kit)


def test_width_per_finger_under_minimum_fails():
    kit = Kit("sky130A")
    nfet(w=1.68, nf=4).check(kit)
    with pytest.raises(SizeError, match="w per finger"):
        nfet(w=1.66, nf=4).check(kit)


@pytest.mark.parametrize("field, value", [("l", 0.502), ("w", 1.0025)])
def test_off_grid_size_fails(field, value):
    with pytest.raises(SizeError, match="off the"):
        nfet(**{field: value}).check(Kit("sky130A"))


def test_resistor_width_must_be_a_kit_width():
    kit = Kit("sky130A")
    resistor = dict(name="R1", kind="res_high", nets={"p": "a", "n": "b", "b": "VSS"}, l=2.0)
    Device(w=0.35, **resistor).check(kit)
    with pytest.raises(SizeError, match="not one of the widths"):
        Device(w=0.40, **resistor).check(kit)


def test_unknown_corner_and_device():
    kit = Kit("sky130A")
    assert kit.corner("ss_rlow_lv").vdd == 1.62
    with pytest.raises(KitError):
        kit.corner("sf_hot")
    with pytest.raises(KitError):
        kit.device("npn")


# OPERATING-POINT PROBES
def test_probe_of_each_kit():
    assert Kit("sky130A").probe("xdut.xm1", "nfet", "id") == "@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]"
    assert Kit("ihp-sg13g2").probe("xdut.xm1", "nfet", "id") == "@n.xdut.xm1.nsg13_lv_nmos[ids]"


def test_kit_without_a_probe_fails():
    kit = Kit("sky130A")
    kit.data = {**kit.data, "netlist": {key: value for key, value in kit.data["netlist"].items() if key != "probe"}}
    with pytest.raises(KitError, match="no \\[netlist\\] probe"):
        kit.probe("xm1", "nfet", "id")
