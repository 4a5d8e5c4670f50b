import pytest

from empsize import Kit
from empsize.blocks import generate
from empsize.netlist import subckt
from empsize.spice import assemble, model_header, run

from conftest import ROOT

KIT = Kit("sky130A")


def assembled(deck, corner, temperature):
    cells = "\n".join(subckt(cell, KIT) for cell in generate("fcota", KIT))
    return assemble(ROOT / deck, model_header(KIT, corner), cells, KIT.corner(corner).vdd, temperature)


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
