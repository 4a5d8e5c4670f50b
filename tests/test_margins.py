import math

import pytest

from empsize import Kit
from empsize.blocks.fcota import FoldedCascode
from empsize.margins import MarginError, extracted_devices, match, misses, net_of, schematic_devices, worst

NETLIST = """* fcota, extracted
.subckt fcota VDD VSS INP INN OUT TRIM0 TRIM1 TRIM2
X0 VDD pbias fn VDD sky130_fd_pr__pfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=2
X1 fn INP tail VSS sky130_fd_pr__nfet_01v8 w=9.955 l=0.5
X2 tail INP fn VSS sky130_fd_pr__nfet_01v8 w=9.955 l=0.5
X3 pbias pbias pbias VDD sky130_fd_pr__pfet_01v8 w=10 l=2
X4 net_1 xbias_rs VSS sky130_fd_pr__res_high_po_5p73 l=4.015
C0 fn VSS 1f
.ends
"""

NETLIST_RC = """* fcota, extracted with wire resistance
.subckt fcota VDD VSS INP INN OUT TRIM0 TRIM1 TRIM2
X0 VDD__label2xt48 pbias__label14xt30 fn__label10xt10 VDD__label2xt47 sky130_fd_pr__pfet_01v8 w=10 l=2
X1 fn__label10xt32 INP__label4xt7 tail__label16xt4 VSS__label3xt104 sky130_fd_pr__nfet_01v8 w=9.955 l=0.5
X2 tail__label16xt26 INP__label4xt12 fn__label10xt27 VSS__label3xt109 sky130_fd_pr__nfet_01v8 w=9.955 l=0.5
X3 pbias__label14xt7 pbias__label14xt5 pbias__label14xt6 VDD__label2xt69 sky130_fd_pr__pfet_01v8 w=10 l=2
X4 net_1 xbias_rs__a_884_3891t15 VSS__label3xt33 sky130_fd_pr__res_high_po_5p73 l=4.015
Rw0 VDD VDD__label2xt48 0.8
Rw1 VDD__label2xt48 VDD__label2xt47 1.1
Rw2 VDD VDD__label2xt69 2.4
Rw3 fn fn__label10xt10 3.2
Rw4 fn fn__label10xt32 1.7
Rw5 fn__label10xt32 fn__label10xt27 0.9
Rw6 INP INP__label4xt7 12.5
Rw7 INP__label4xt7 INP__label4xt12 6.3
Rw8 tail tail__label16xt4 1.4
Rw9 tail tail__label16xt26 1.6
Rw10 pbias pbias__label14xt30 40.2
Rw11 pbias pbias__label14xt5 8.8
Rw12 pbias__label14xt5 pbias__label14xt7 3.1
Rw13 pbias__label14xt5 pbias__label14xt6 3.3
Rw14 VSS VSS__label3xt104 0.6
Rw15 VSS__label3xt104 VSS__label3xt109 0.7
Rw16 VSS VSS__label3xt33 1.9
Rw17 xbias_rs xbias_rs__a_884_3891t15 22.0
Cw0 fn__label10xt32 VSS 0.4f
.ends fcota
"""


def test_devices_are_read_and_resistors_left_out():
    found = extracted_devices(NETLIST)
    assert [item[0] for item in found] == ["X0", "X1", "X2", "X3"]
    assert found[1] == ("X1", "sky130_fd_pr__nfet_01v8", "fn", "inp", "tail")


def test_garbled_or_empty_netlist_fails():
    with pytest.raises(MarginError, match="cannot read"):
        extracted_devices("X9 fn INP sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(MarginError, match="no MOS device"):
        extracted_devices("* nothing\nR1 a b 1k\n")


def test_fingers_match_in_either_diffusion_order():
    wanted = [("M1", "sky130_fd_pr__nfet_01v8", "fn", "inp", "tail"),
              ("MP1", "sky130_fd_pr__pfet_01v8", "fn", "pbias", "vdd")]
    assert match(extracted_devices(NETLIST), wanted) == {"M1": ["X1", "X2"], "MP1": ["X0"]}


def test_a_device_without_fingers_or_twins_fails():
    wanted = [("M2", "sky130_fd_pr__nfet_01v8", "fp", "inn", "tail")]
    with pytest.raises(MarginError, match="no extracted device for M2"):
        match(extracted_devices(NETLIST), wanted)
    twins = [("MA", "sky130_fd_pr__nfet_01v8", "a", "g", "b"), ("MB", "sky130_fd_pr__nfet_01v8", "b", "g", "a")]
    with pytest.raises(MarginError, match="cannot tell them apart"):
        match(extracted_devices(NETLIST), twins)


@pytest.mark.parametrize("values", [[0.12, 0.03, 0.2], [0.2, 0.12, 0.03], [0.03, 0.2, 0.12]])
def test_the_least_finger_counts_in_any_order(values):
    assert worst({"MT": values}) == {"MT": 0.03}


def test_a_missing_or_unreadable_margin_fails():
    with pytest.raises(MarginError, match="no finite margin"):
        worst({"MT": []})
    with pytest.raises(MarginError, match="no finite margin"):
        worst({"MT": [0.1, math.nan]})


def test_a_margin_just_under_the_limit_is_listed():
    margins = {"MA": 0.0499, "MB": 0.05, "MC": 0.0501, "MD": -0.02}
    assert misses(margins) == [("MA", 0.0499), ("MD", -0.02)]


def test_every_checked_device_of_the_design_is_named():
    names = [name for name, *_ in schematic_devices(FoldedCascode.from_design(Kit("sky130A")))]
    assert {"MT", "MP1", "MCP2", "MN1", "BIAS.MC3", "BIAS.MC4"} <= set(names)
    assert len(names) == len(set(names)) == 19


def test_wire_pieces_are_read_as_their_nets_in_either_diffusion_order():
    found = extracted_devices(NETLIST_RC)
    assert [item[0] for item in found] == ["X0", "X1", "X2", "X3"]
    assert found[1] == ("X1", "sky130_fd_pr__nfet_01v8", "fn", "inp", "tail")
    assert found[2] == ("X2", "sky130_fd_pr__nfet_01v8", "tail", "inp", "fn")
    wanted = [("M1", "sky130_fd_pr__nfet_01v8", "fn", "inp", "tail")]
    assert match(found, wanted) == {"M1": ["X1", "X2"]}


@pytest.mark.parametrize("piece", ["VDD__label2xt48", "pbias__label14xt30", "fn__label10xt10", "VDD__label2xt47"],
                         ids=["drain", "gate", "source", "body"])
def test_a_piece_whose_prefix_is_no_net_fails(piece):
    stray = piece.replace("VDD__", "VDDA__").replace("pbias__", "pbia__").replace("fn__", "fnx__")
    line = NETLIST_RC.splitlines()[2]
    with pytest.raises(MarginError, match=f"line 3: wire piece {stray} names no net"):
        extracted_devices(NETLIST_RC.replace(line, line.replace(piece, stray)))


def test_a_net_with_a_double_underscore_keeps_its_pieces():
    assert net_of("a__b__label1xt0", {"a__b", "vss"}) == "a__b"
    with pytest.raises(MarginError, match="could be on a or a__b"):
        net_of("a__b__label1xt0", {"a", "a__b"})


def test_pieces_match_the_schematic_device_of_the_c_netlist():
    wanted = [("M1", "sky130_fd_pr__nfet_01v8", "fn", "inp", "tail"),
              ("MP1", "sky130_fd_pr__pfet_01v8", "fn", "pbias", "vdd"),
              ("BIAS.M3", "sky130_fd_pr__pfet_01v8", "pbias", "pbias", "pbias")]
    assert match(extracted_devices(NETLIST_RC), wanted) == match(extracted_devices(NETLIST), wanted)
    with pytest.raises(MarginError, match="no extracted device for M2"):
        match(extracted_devices(NETLIST_RC), [*wanted, ("M2", "sky130_fd_pr__nfet_01v8", "fp", "inn", "tail")])
