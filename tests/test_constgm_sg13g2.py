import math

import pytest

from empsize import Kit
from empsize.constgm import ConstGmError, deck, extract, sweeps
from empsize.spice import model_header, run

KIT = Kit("ihp-sg13g2")
WIDTH, LENGTH = 4.0, 1.0        # M1 of cgmbias on SG13G2, um


def fresh_kit(**constgm):
    """The SG13G2 kit with its [constgm] entries replaced; None removes an entry."""
    kit = Kit("ihp-sg13g2")
    for key, value in constgm.items():
        if value is None:
            kit.data["constgm"].pop(key)
        else:
            kit.data["constgm"][key] = value
    return kit


# DECK
def test_deck_uses_the_pcell_sizes_and_the_psp_names():
    text = deck(KIT, "tt", [27], WIDTH, LENGTH, sweeps(KIT))
    assert "XM1 d g s b sg13_lv_nmos w=4u l=1u ng=1" in text
    assert "@n.xm1.nsg13_lv_nmos[ids]" in text and "[id]" not in text
    assert "dc vg 0 1.2 0.01" in text and "dc vb 0 -0.6 -0.05" in text


# KIT ENTRY
def test_sky130_bias_is_refused_on_sg13g2():
    kit = Kit("ihp-sg13g2")
    kit.data["constgm"] = dict(Kit("sky130A").data["constgm"])
    with pytest.raises(ConstGmError, match="above its highest supply"):
        sweeps(kit)


def test_missing_section_fails_before_ngspice(tmp_path):
    kit = Kit("ihp-sg13g2")
    del kit.data["constgm"]
    with pytest.raises(ConstGmError, match="no \\[constgm\\] section"):
        extract(kit, "tt", [27], tmp_path, width=WIDTH, length=LENGTH)
    assert not (tmp_path / "constgm.sp").exists()


@pytest.mark.parametrize("entries", [
    dict(vt_vds=None),
    dict(body_vgs="0.6x"),
    dict(body_vgs=float("nan")),
    dict(square_vds=-1.2),
    dict(body_vsb={"stop": 0.6, "step": 0.07}),                         # not whole steps
    dict(body_vsb={"start": 0.1, "stop": 0.6, "step": 0.05}),           # the body sweep starts at 0
    dict(body_vsb={"stop": 0.1, "step": 0.05}),                         # too few points
    dict(square_vgs={"start": 0.0, "stop": 1.2}),
    dict(square_vgs={"start": 0.0, "stop": 1.5, "step": 0.01}),         # above 1.32 V
    dict(square_vds=1.2, sweep_vds=0.6),                                # unknown entry
])
def test_garbled_entries_are_refused(entries):
    with pytest.raises(ConstGmError):
        sweeps(fresh_kit(**entries))


# EXTRACTION AT TT, 27 C
@pytest.fixture(scope="module")
def record(tmp_path_factory):
    return extract(KIT, "tt", [27], tmp_path_factory.mktemp("constgm_sg13g2"), width=WIDTH, length=LENGTH)[27]


def test_parameters_are_plausible(record):
    assert 0.15 < record.vt0 < 0.40
    assert 200e-6 < record.un_cox < 600e-6
    assert 0.1 < record.gamma < 0.4
    assert 0.6 < record.phi2f < 1.3
    assert record.residual_mv < 0.1


def test_a_second_simulation_agrees(record, tmp_path):
    """ID at VGS = VT0 + 0.35 V against the square law, and vth at VSB = 0.33 V (between the points of the sweep)
    against the body-effect form, from an instance and probe written out here rather than by the kit."""
    overdrive, vsb = 0.35, 0.33
    lines = ["constgm check on sg13g2", model_header(KIT, "tt"), "Vd d 0 1.2", f"Vg g 0 {record.vt0 + overdrive:.6f}",
             "Vs s 0 0", "Vb b 0 0", "XM1 d g s b sg13_lv_nmos w=4u l=1u ng=1", ".temp 27", ".control",
             "set num_threads=1", "op", "let current = -i(vd)", "print current", "alter vd dc=0.6", "alter vg dc=0.6",
             f"alter vb dc={-vsb}", "op", "let shifted = @n.xm1.nsg13_lv_nmos[vth]", "print shifted", ".endc", ".end", ""]
    figures = run("\n".join(lines), tmp_path, KIT, expect=["current", "shifted"])
    assert 0.5 * record.un_cox * WIDTH / LENGTH * overdrive ** 2 == pytest.approx(figures["current"], rel=0.1)
    shift = record.gamma * (math.sqrt(record.phi2f + vsb) - math.sqrt(record.phi2f))
    assert record.vt0 + shift == pytest.approx(figures["shifted"], abs=1e-3)
