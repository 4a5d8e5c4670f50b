import pytest

from empsize import Kit
from empsize.spice import model_header, run
from empsize.trim import TrimError, restore_card_tc

KIT = Kit("sky130A")
HEADER = model_header(KIT, "tt") + ".temp 27\n"
NETLIST = """.subckt cell a b c
X1 a m VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.76
X2 m b VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.76
X3 b c VSS sky130_fd_pr__res_high_po_5p73 l=4.015
.ends cell
"""


def test_every_xhigh_unit_is_replaced_and_nothing_else(tmp_path):
    text, count = restore_card_tc(KIT, HEADER, NETLIST, tmp_path)
    assert count == 2
    assert "RX1 a m " in text and "RX2 m b " in text and "cardtc_res_xhigh" in text
    assert "tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}" in text and "tnom=25" in text
    assert "X3 b c VSS sky130_fd_pr__res_high_po_5p73 l=4.015" in text
    assert len(list(tmp_path.glob("unit*"))) == 1


def test_netlist_without_xhigh_fails(tmp_path):
    with pytest.raises(TrimError, match="no unit whose body drops"):
        restore_card_tc(KIT, HEADER, NETLIST.replace("xhigh", "high"), tmp_path)


def test_unexpected_parameters_fail(tmp_path):
    with pytest.raises(TrimError, match="unexpected parameters"):
        restore_card_tc(KIT, HEADER, NETLIST.replace("l=0.76\nX2", "l=0.76 mult=2\nX2"), tmp_path)


def test_restored_tc_against_a_hand_calculation_from_the_card(tmp_path):
    text, _ = restore_card_tc(KIT, HEADER, NETLIST, tmp_path / "units")
    deck = "\n".join(["card tc", HEADER, text, "Xc a n1 0 cell", "V1 a 0 10m", ".control", "set num_threads=1",
                      "dc temp 27 125 98", "let ohms = 10m / abs(i(v1))", "let ratio = ohms[1] / ohms[0]", "print ratio",
                      ".endc", ".end", ""])
    ratio = run(deck, tmp_path / "sweep", KIT)["ratio"]
    # two card-TC units of about 300 ohm (card tnom 25 C) and one res_high_po unit of about 300 ohm at +0.42e-3/K
    tc1, tc2 = -1.47e-3 - 5e-7 * 2000, 2.7e-6
    card = (1 + tc1 * 100 + tc2 * 100 ** 2) / (1 + tc1 * 2 + tc2 * 2 ** 2)
    delta = 98
    assert ratio == pytest.approx((2 * card + 1 + 0.42e-3 * delta) / 3, rel=0.01)


def test_command_outside_signoff_fails(tmp_path):
    import os
    import subprocess
    import sys
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "empsize.trim", "cardtc", "--kit", "sky130A"], capture_output=True, text=True,
                          cwd=__import__("pathlib").Path(__file__).resolve().parent.parent, env=environment)
    assert done.returncode == 1 and "not run by signoff" in done.stderr and "gm_spread_pct" not in done.stdout
