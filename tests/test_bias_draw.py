import re

import pytest

from empsize import Kit
from empsize.blocks.cgmbias import ConstantGmBias
from empsize.netlist import subckt
from empsize.nodeset import bias_start, write
from empsize.spice import model_header, run
from empsize.spread import choose_code
from empsize.trim import bias_deck, spreads_from_sweeps

SAMPLE = 21                 # seed of the mismatch draw, as signoff gives sample 21 at the default seed


@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    kit = Kit("sky130A")
    design = ConstantGmBias.from_design(kit)
    folder = tmp_path_factory.mktemp("bias_draw")
    header = model_header(kit, "tt", mismatch=True) + f".option seed={SAMPLE}\n"
    return kit, design, folder, header, subckt(design.cell(), kit)


def four_output_start(folder, kit):
    levels = bias_start(1.8, kit)
    path = folder / "four_outputs.spice"
    path.write_text(".nodeset " + " ".join(f"v({name})={value:g}" for name, value in levels.items()) + "\n")
    return path


def sample_spreads(bias, name, start):
    kit, design, folder, header, netlist = bias
    run_folder = folder / name
    run(bias_deck(header, netlist, 1.8, start), run_folder, kit, name="run.sp")
    return spreads_from_sweeps(run_folder, 1.8)


def one_point_start(design, folder, point, monkeypatch):
    """The nodeset from one of the design's two operating points alone, not their midpoint."""
    from empsize import nodeset
    with monkeypatch.context() as patch:
        patch.setattr(nodeset, "POINTS", (point,))
        path = folder / f"start_{point[0]}_{point[1]}.spice"
        path.write_text(nodeset.generate(design, "tests/test_bias_draw.py"))
    return path


@pytest.fixture(scope="module")
def midpoint(bias):
    _, design, folder, _, _ = bias
    return sample_spreads(bias, "midpoint", write(design, folder, "tests/test_bias_draw.py"))


@pytest.mark.parametrize("point", [("tt", 27), ("ss", -55)])
def test_two_starts_of_one_sample_give_one_spread(bias, midpoint, point, monkeypatch):
    """One mismatch sample of the schematic, from the built midpoint nodeset and from one of its two points."""
    _, design, folder, _, _ = bias
    other = sample_spreads(bias, f"{point[0]}_{point[1]}", one_point_start(design, folder, point, monkeypatch))
    assert choose_code(other) == choose_code(midpoint)
    for code in midpoint:
        assert other[code] == pytest.approx(midpoint[code], rel=1e-3)


def test_the_four_outputs_alone_give_the_same_spread(bias, midpoint):
    """The start of the bias bench before the built nodeset: NBIAS, PBIAS, NCAS and PCAS alone."""
    kit, _, folder, _, _ = bias
    other = sample_spreads(bias, "outputs", four_output_start(folder, kit))
    for code in midpoint:
        assert other[code] == pytest.approx(midpoint[code], rel=1e-3)


def op_deck(header, netlist, replica):
    lines = ["cgmbias alone, with a replica after it, or with one ahead of it", header.strip(), netlist.strip(),
             "Vdd VDD 0 1.8", "Xdut VDD 0 VDD VDD VDD NBIAS PBIAS NCAS PCAS cgmbias",
             ".nodeset v(NBIAS)=0.7 v(PBIAS)=0.55 v(NCAS)=0.88 v(PCAS)=0.4", ".options reltol=1e-7 vntol=1e-10"]
    device = "XR drain NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1\nVd drain 0 1"
    if replica == "after":
        lines.append(device)
    elif replica == "ahead":
        lines.insert(3, device)
    return "\n".join(lines + [".control", "set num_threads=1", "op", "let nbias = v(NBIAS)", "let pbias = v(PBIAS)", "print nbias pbias", ".endc", ".end", ""])


def test_a_replica_ahead_of_the_cell_gives_the_cell_another_draw(bias):
    """Under one seed the replica ahead of the cell moves the cell's operating point by about 1.3 mV, and after it
    by about 20 uV (an instance after the cell still moves it a little, a plain resistor does not). The bench decks
    keep the cell first (test_benches.py)."""
    kit, _, folder, header, netlist = bias
    points = {}
    for replica in ("none", "after", "ahead"):
        figures = run(op_deck(header, netlist, replica), folder / f"op_{replica}", kit, name="op.sp",
                      expect=["nbias", "pbias"])
        points[replica] = figures["nbias"], figures["pbias"]
    after = max(abs(a - b) for a, b in zip(points["after"], points["none"]))
    ahead = max(abs(a - b) for a, b in zip(points["ahead"], points["none"]))
    assert ahead > 10 * after
