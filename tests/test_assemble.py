import pytest

from empsize import Cell, Device, Kit, Port, SizeError
from empsize.cell import Array, Row
from empsize.layout import primitives as prim
from empsize.layout.assemble import (RISER_PITCH, RISER_WIDTH, SERIES_BAR, TRACK_GAP, TRUNK_PITCH, _risers, _tracks, build,
                                     check_counts, check_fingers, stripes)

KIT = Kit("sky130A")


def fet(name, d, g, s, nf=2, kind="pfet"):
    return Device(name, kind, {"d": d, "g": g, "s": s, "b": "VDD" if kind == "pfet" else "VSS"}, 2.0 * nf, 1.0, nf)


MIRROR = Cell("mirror", [Port("VDD", "inout")], [fet("MA", "PB", "PB", "VDD"), fet("MB", "NB", "PB", "VDD")])


def test_mirror_shares_its_sources_and_ties_each_dummy_to_its_neighbour():
    kind, width, length, gates, diffusions = stripes(Array("m", "DABBAD", {"A": "MA", "B": "MB"}), MIRROR)
    assert (kind, width, length) == ("pfet", 2.0, 1.0)
    assert gates == ["PB", "PB", "PB", "PB", "PB", "PB"]
    assert diffusions == ["PB", "PB", "VDD", "NB", "VDD", "PB", "PB"]


def test_pattern_starting_from_either_terminal():
    # AABB starts on the source, ABBA can only start on the drain of A
    assert stripes(Array("m", "AABB", {"A": "MA", "B": "MB"}), MIRROR)[4] == ["VDD", "PB", "VDD", "NB", "VDD"]
    assert stripes(Array("m", "ABBA", {"A": "MA", "B": "MB"}), MIRROR)[4] == ["PB", "VDD", "NB", "VDD", "PB"]


def test_devices_without_a_shared_net_must_be_split():
    cell = Cell("pair", [Port("VDD", "inout")], [fet("MA", "X", "G", "VDD", 1), fet("MB", "Y", "G", "Z", 1)])
    with pytest.raises(SizeError, match="split it"):
        stripes(Array("p", "DABD", {"A": "MA", "B": "MB"}), cell)
    assert stripes(Array("p", "DAD", {"A": "MA"}), cell)[4] == ["VDD", "VDD", "X", "X"]


def rows_of(*patterns):
    arrays = [Array(f"m{index}", pattern, {"A": "MA", "B": "MB"}) for index, pattern in enumerate(patterns)]
    return Cell("mirror", MIRROR.ports, MIRROR.devices, rows=[Row(f"r{index}", "pfet", [array])
                                                              for index, array in enumerate(arrays)])


def test_finger_counts_and_unknown_letters_fail():
    check_counts(Array("m", "DAABB|D", {"A": "MA", "B": "MB"}), MIRROR)
    check_fingers(rows_of("DAABB|D"))
    with pytest.raises(SizeError, match="nf\\*m = 2 but 3"):
        check_fingers(rows_of("DAAABBD"))
    with pytest.raises(SizeError, match="name no device"):
        check_counts(Array("m", "DAACBBD", {"A": "MA", "B": "MB"}), MIRROR)


def test_a_device_may_span_two_rows():
    check_fingers(rows_of("DABD", "DBAD"))
    with pytest.raises(SizeError, match="nf\\*m = 2 but 1"):
        check_fingers(rows_of("DABD", "DBD"))
    with pytest.raises(SizeError, match="nf\\*m = 2 but 3"):
        check_fingers(rows_of("DABD", "DBAAD"))


def test_tracks_share_a_line_only_past_the_gap():
    just_past = {"a": (0.0, 1.0), "b": (1.0 + TRACK_GAP + 0.005, 3.0)}
    at_gap = {"a": (0.0, 1.0), "b": (1.0 + TRACK_GAP, 3.0)}
    assert _tracks(just_past) == ({"a": 0, "b": 0}, 1)
    assert _tracks(at_gap) == ({"a": 0, "b": 1}, 2)


def test_tracks_do_not_depend_on_the_order_given():
    forward = {"a": (0.0, 5.0), "b": (1.0, 2.0), "c": (6.0, 7.0)}
    backward = dict(reversed(list(forward.items())))
    assert _tracks(forward) == _tracks(backward) == ({"a": 0, "b": 1, "c": 0}, 2)


def small_cell(devices, ports):
    return Cell("small", [Port(name, "inout") for name in ports], devices,
                rows=[Row("nmos", "nfet", [Array(item.name, "D" + "A" * item.nf + "D", {"A": item.name}) for item in devices])])


def test_a_net_with_one_terminal_fails():
    devices = [fet("M1", "OUT", "IN", "VSS", 1, "nfet"), fet("M2", "OUT", "FLOAT", "VSS", 1, "nfet")]
    with pytest.raises(SizeError, match="single terminal: FLOAT"):
        build(small_cell(devices, ["VSS", "IN", "OUT"]), KIT)


def test_a_port_that_reaches_no_device_fails():
    devices = [fet("M1", "OUT", "IN", "VSS", 1, "nfet")]
    with pytest.raises(SizeError, match="reach no device: SPARE"):
        build(small_cell(devices, ["VSS", "IN", "OUT", "SPARE"]), KIT)
    assert build(small_cell(devices, ["VSS", "IN", "OUT"]), KIT).outline[:2] == (0.0, 0.0)


def met3_shapes(drawing):
    number, datatype = prim.LAYERS["met3"]
    return [polygon.bounding_box() for polygon in drawing.top.polygons
            if polygon.layer == number and polygon.datatype == datatype]


def two_row_cell():
    """An inner net X from the drain of M1 in one row to the gate of M2 in the other."""
    devices = [fet("M1", "X", "IN", "VSS", 1, "nfet"), fet("M2", "OUT", "X", "VSS", 1, "nfet")]
    rows = [Row("lower", "nfet", [Array("M1", "DAD", {"A": "M1"})]), Row("upper", "nfet", [Array("M2", "DAD", {"A": "M2"})])]
    return Cell("two", [Port(name, "inout") for name in ("VSS", "IN", "OUT")], devices, rows=rows)


def test_an_inner_net_across_rows_rises_between_its_straps_and_gets_no_trunk():
    drawing = build(two_row_cell(), KIT)
    shapes = met3_shapes(drawing)
    last_trunk = max(box[1][0] for box in shapes)
    risers = [box for box in shapes if abs((box[1][0] - box[0][0]) - RISER_WIDTH) < 1e-6]
    assert len(risers) == 1
    assert risers[0][1][0] < last_trunk - 2 * TRUNK_PITCH
    assert [shape for layer, shape in drawing.obstructions if layer == "met3" and
            abs(shape[2] - shape[0] - RISER_WIDTH) < 1e-6]
    assert set(drawing.pins) == {"VSS", "IN", "OUT"}


def test_risers_that_want_one_place_keep_a_pitch_apart():
    class Strap:
        def __init__(self, net, x):
            self.net, self.x = net, x
    straps = [[Strap("A", 5.0), Strap("B", 5.0)], [Strap("A", 5.0), Strap("B", 5.0)]]
    for order in (["A", "B"], ["B", "A"]):
        where = {net: {0, 1} for net in order}
        risers = _risers(two_row_cell(), straps, where, {})
        assert abs(risers["A"] - risers["B"]) >= RISER_PITCH - 1e-9
        assert min(risers.values()) == 5.0


def test_resistors_in_series_are_joined_by_a_bar_and_their_joint_takes_no_track():
    units = [Device(f"R{index}", "res_high", {"p": node, "n": after, "b": "VSS"}, 1.41, 2.0)
             for index, (node, after) in enumerate([("A", "J"), ("J", "B")])]
    cell = Cell("string", [Port(name, "inout") for name in ("A", "B")], units,
                rows=[Row("res", "res", ["R0", "R1"])])
    drawing = build(cell, KIT, labels=True)
    texts = {label.text for label in drawing.top.labels}
    assert "J" not in texts and {"A", "B"} <= texts
    number, datatype = prim.LAYERS["met1"]
    bars = [polygon.bounding_box() for polygon in drawing.top.polygons if polygon.layer == number
            and polygon.datatype == datatype and abs(polygon.bounding_box()[1][1] - polygon.bounding_box()[0][1]
                                                     - SERIES_BAR) < 1e-6]
    assert len(bars) == 1
