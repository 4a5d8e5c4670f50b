import functools
import tempfile
from pathlib import Path

import pytest

from empsize import Kit
from empsize.blocks import generate
from empsize.blocks.fcota import FoldedCascode
from empsize.nodeset import write
from empsize.netlist import subckt
from empsize.spice import assemble, model_header, run

from conftest import ROOT

KIT = Kit("sky130A")


@functools.cache
def start():
    """The nodeset that the build writes for the committed design."""
    folder = Path(tempfile.mkdtemp(prefix="benches_"))
    return write(FoldedCascode.from_design(KIT), folder, "tests/test_benches.py")


def assembled(deck, corner, temperature):
    cells = "\n".join(subckt(cell, KIT) for cell in generate("fcota", KIT))
    return assemble(ROOT / deck, model_header(KIT, corner), cells, KIT.corner(corner).vdd, temperature, start())


# The nodeset of the OTA benches lets every .op converge from it, so no run pays for gmin or source stepping.
# The slow corners at -55 C are the hardest; the schematic stands in for the extracted netlist.
@pytest.mark.parametrize("corner, temperature", [("tt", 27), ("ss", -55), ("ss_rlow", -55), ("ff", 125)])
def test_every_op_of_the_loop_bench_converges_from_the_nodeset(tmp_path, corner, temperature):
    figures = run(assembled("benches/loop.sp", corner, temperature), tmp_path, KIT, name="loop.sp",
                  expect=["dc_gain_db", "ugf_mhz", "pm_deg", "idd_ua"])
    log = (tmp_path / "run.log").read_text()
    assert log.count("Doing analysis") == 16
    assert "gmin stepping" not in log and "source stepping" not in log
    assert figures["dc_gain_db"] > 60


def test_the_code_reaches_the_trim_pins_without_a_reset(tmp_path):
    text = assembled("benches/loop.sp", "tt", 27)
    text = text.replace("  alter vt2 dc = $&trim2\n",
                        "  alter vt2 dc = $&trim2\n  echo code $code trims $&trim0 $&trim1 $&trim2\n")
    run(text, tmp_path, KIT, name="loop.sp")
    log = (tmp_path / "run.log").read_text()
    assert "code 5 trims 1.8 0 1.8" in log and "code 6 trims 0 1.8 1.8" in log
    assert "Reset re-loads circuit" not in log


# START-UP: AN END OUTSIDE THE SUPPLY IS RUN AGAIN
def startup_deck(first, second):
    """The start-up bench on the schematic of cgmbias at tt, with the test of each end of the slow ramp replaced."""
    from empsize.blocks.cgmbias import ConstantGmBias
    cells = subckt(ConstantGmBias.from_design(KIT).cell(), KIT)
    text = assemble(ROOT / "benches" / "startup.sp", model_header(KIT, "tt"), cells, 1.8, 27)
    test = "let outside = rs_end lt -0.05 or rs_end gt supply_end + 0.05 or rx_end lt -0.05 or rx_end gt supply_end + 0.05"
    assert text.count(test) == 2
    head, middle, tail = text.split(test)
    return head + (test if first else "let outside = 1") + middle + (test if second else "let outside = 1") + tail


def test_slow_ramp_that_ends_outside_the_supply_runs_again(tmp_path):
    figures = run(startup_deck(first=False, second=True), tmp_path, KIT, name="startup.sp", expect=["start_ratio"])
    assert "V and runs again with finer steps" in (tmp_path / "run.log").read_text()
    assert figures["start_ratio"] > 0.95


def test_slow_ramp_that_ends_outside_the_supply_twice_counts_as_not_started(tmp_path):
    figures = run(startup_deck(first=False, second=False), tmp_path, KIT, name="startup.sp", expect=["start_ratio"])
    assert "also with finer steps and counts as not started" in (tmp_path / "run.log").read_text()
    assert figures["start_ratio"] == 0


# DECK ORDER
def bench_decks():
    import tomllib
    decks = set()
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        data = tomllib.loads(config.read_text())
        for bench in data.get("bench", []):
            if bench.get("deck"):
                decks.add(bench["deck"].replace("$benches", "benches"))
    # tops that no configuration names yet, such as the step bench
    for folder in ("benches", "benches/long", "benches/ihp-sg13g2/long"):
        decks |= {path.relative_to(ROOT).as_posix() for path in (ROOT / folder).glob("*.sp")}
    return sorted(decks)


@pytest.mark.parametrize("deck", bench_decks())
def test_the_cell_is_the_first_instance_of_every_bench(deck):
    from empsize.spice import cell_first
    assert cell_first(ROOT / deck)[0].lower() == "xdut"


@pytest.mark.parametrize("lines, fails", [
    (["title", "* XR in a comment", "Xdut a b cell", "XR d g 0 0 nfet"], None),
    (["title", "xdut a b cell", "XR d g 0 0 nfet"], None),
    (["title", "XR d g 0 0 nfet", "Xdut a b cell"], "XR comes ahead of Xdut"),
    (["title", "Xdut2 a b cell", "Xdut a b cell"], "Xdut2 comes ahead"),
    (["title", "R1 a b 1k", "V1 a 0 1"], "no subcircuit instance"),
])
def test_cell_first_in_both_orders(tmp_path, lines, fails):
    from empsize.spice import SimulationError, cell_first
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    if fails is None:
        assert cell_first(deck)[0].lower() == "xdut"
    else:
        with pytest.raises(SimulationError, match=fails):
            cell_first(deck)


def test_cell_first_of_a_missing_deck_fails(tmp_path):
    from empsize.spice import SimulationError, cell_first
    with pytest.raises(SimulationError, match="no such bench deck"):
        cell_first(tmp_path / "none.sp")


def test_cell_first_reads_the_shared_body(tmp_path):
    from empsize.spice import SimulationError, cell_first
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nXR d g 0 0 nfet\n.include $ROOT/benches/common/bias.sp\n")
    with pytest.raises(SimulationError, match="XR comes ahead"):
        cell_first(deck)
