import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from empsize import Cell, Device, Kit, Port
from empsize.cell import Array, Row
from empsize.layout.assemble import build
from empsize.layout.check import CheckError, centroid, fingers, main

ROOT = Path(__file__).resolve().parent.parent
KIT = Kit("sky130A")
PORTS = ("VSS", "INP", "INN", "FN", "FP", "TAIL")
A, B = ("INP", ("FN", "TAIL")), ("INN", ("FP", "TAIL"))
PAIR, SWAPPED = [(A, B)], [(B, A)]
DBU = 1000                # database units per um in the assembler's GDS


def fet(name, drain, gate, source, nf=4):
    return Device(name, "nfet", {"d": drain, "g": gate, "s": source, "b": "VSS"}, 1.0 * nf, 0.5, nf)


def pair_gds(tmp_path, upper, lower, ports=PORTS, name="pair"):
    """An NMOS input pair, MA on INP and MB on INN, drawn as two rows: lower at the bottom, upper above it."""
    devices = [fet("MA", "FN", "INP", "TAIL"), fet("MB", "FP", "INN", "TAIL")]
    letters = {"A": "MA", "B": "MB"}
    rows = [Row("lower", "nfet", [Array("lower", lower, letters)]),
            Row("upper", "nfet", [Array("upper", upper, letters)])]
    path = tmp_path / f"{name}.gds"
    build(Cell("pair", [Port(port, "inout") for port in ports], devices, rows=rows), KIT).write_gds(path)
    return path


def verdict(path, pairs):
    try:
        return "pass", centroid(path, "pair", pairs)
    except CheckError as error:
        return "fail", str(error)


def devices(path):
    return Counter((finger.gate, finger.diffusions) for finger in fingers(path, "pair"))


def opened(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("pair")


# PLACEMENTS

def test_abba_over_baab_passes(tmp_path):
    [result] = centroid(pair_gds(tmp_path, "DABBAD", "DBAABD"), "pair", PAIR)
    assert result.fingers == (4, 4)
    assert result.offset == (0, 0)


def test_aabb_over_bbaa_is_a_cross_quad_and_passes(tmp_path):
    # A sits upper left and lower right, B upper right and lower left, so both centroids fall on the middle
    [result] = centroid(pair_gds(tmp_path, "DAABBD", "DBBAAD"), "pair", PAIR)
    assert result.offset == (0, 0)


def test_aabb_over_aabb_fails_apart_in_x(tmp_path):
    path = pair_gds(tmp_path, "DAABBD", "DAABBD")
    with pytest.raises(CheckError, match=r"INP:FN,TAIL \(4 fingers\).*apart"):
        centroid(path, "pair", PAIR)
    first, second = (Counter() for _ in range(2))
    for finger in fingers(path, "pair"):
        (first if finger.gate == "INP" else second)[finger.x] += 1
    assert max(first) < min(second)


# EDITED AFTER THE BUILD

def _rewire(source, target):
    """Exchanges the first real finger of each row of ABBA over BAAB between A and B, on the built GDS.

    The fingers keep their poly and diffusion; only the via1 atop a strap moves from one met2 track to another.
    In each row the outer diffusion, the left dummy's gate and the diffusion between the dummy and the first
    finger move to the net of the fourth diffusion, the other device's drain, and the first finger's gate moves
    to the net of the third gate, the other device's gate. The upper row becomes BBBA and the lower AAAB. The
    dummy is still tied to one net and each device still has four fingers between its drain and TAIL, so the
    netlist after joining parallel fingers is the same two devices; only A now has three fingers in the lower
    row and B three in the upper."""
    layout, top = opened(source)
    top.flatten(-1, True)
    region = lambda pair: db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()
    diffusion, poly = region((65, 20)), region((66, 20))
    gates, sides = diffusion & poly, diffusion - poly
    via_layer, met1, met2 = layout.layer(68, 44), layout.layer(68, 20), layout.layer(69, 20)
    vias = [shape.bbox() for shape in top.shapes(via_layer).each()]

    # plan every move before the first edit
    plan = []
    for row in diffusion.each():
        box = row.bbox()
        inside = lambda region: sorted((item.bbox() for item in region.each() if box.contains(item.bbox().center())),
                                       key=lambda item: item.left)
        row_gates, row_sides = inside(gates), inside(sides)

        def via_over(span):
            above = [via for via in vias if via.center().y > box.top and span.left <= via.center().x <= span.right]
            return min(above, key=lambda via: via.center().y).center()

        for moved, onto in [(row_sides[0], row_sides[3]), (row_sides[1], row_sides[3]),
                            (row_gates[0], row_sides[3]), (row_gates[1], row_gates[2])]:
            plan.append((via_over(moved), via_over(onto)))

    for old, track in plan:
        for shape in list(top.shapes(via_layer).each()):
            if shape.bbox().center() == old:
                top.shapes(via_layer).erase(shape)
        x, low, high = old.x, min(old.y, track.y), max(old.y, track.y)
        top.shapes(via_layer).insert(db.Box(x - 75, track.y - 75, x + 75, track.y + 75))
        top.shapes(met1).insert(db.Box(x - 130, low - 160, x + 130, high + 160))
        top.shapes(met2).insert(db.Box(min(x, track.x) - 160, track.y - 130, max(x, track.x) + 160, track.y + 130))
    layout.write(str(target))
    return target


def test_fingers_exchanged_on_the_built_gds_keep_the_netlist_and_fail(tmp_path):
    built = pair_gds(tmp_path, "DABBAD", "DBAABD")
    edited = _rewire(built, tmp_path / "edited.gds")
    assert devices(edited) == devices(built) == Counter({A: 4, B: 4})
    rows = {}
    for finger in fingers(edited, "pair"):
        rows.setdefault(finger.y, Counter())[finger.gate] += 1
    assert sorted(rows.items()) == [(min(rows), Counter(INP=3, INN=1)), (max(rows), Counter(INP=1, INN=3))]
    with pytest.raises(CheckError, match="apart"):
        centroid(edited, "pair", PAIR)


# ONE GRID STEP

def split_gds(tmp_path, moved=(), dx=0, dy=0, name="split"):
    """A in three blocks of its own (one finger each at the ends of the upper row, two in the middle of the
    lower), so that moving whole blocks moves A's gates and nothing of B."""
    path = pair_gds(tmp_path, "DA|BB|AD", "DB|AA|BD", name=name)
    layout, top = opened(path)
    for instance in list(top.each_inst()):
        if instance.cell.name.split("_")[-1] in moved:
            instance.transform(db.Trans(dx, dy))
    layout.write(str(path))
    return path


def test_no_offset_passes(tmp_path):
    [result] = centroid(split_gds(tmp_path), "pair", PAIR)
    assert result.offset == (0, 0)


@pytest.mark.parametrize("dx, dy", [(5, 0), (0, 5)])
def test_one_grid_step_in_either_axis_fails(tmp_path, dx, dy):
    path = split_gds(tmp_path, ("upper0", "upper2", "lower1"), dx, dy)
    assert devices(path) == devices(split_gds(tmp_path, name="unmoved"))
    with pytest.raises(CheckError, match=f"dx {dx / DBU:.4f} dy {dy / DBU:.4f} apart"):
        centroid(path, "pair", PAIR)


def test_three_quarters_of_a_grid_step_passes(tmp_path):
    # three of A's four fingers move one step, the centroid 0.00375 um
    [result] = centroid(split_gds(tmp_path, ("upper0", "lower1"), 5, 0), "pair", PAIR)
    assert [float(value) for value in result.offset] == [0.00375, 0.0]


# BOTH ORDERS

@pytest.mark.parametrize("upper, lower, expected", [("DABBAD", "DBAABD", "pass"), ("DAABBD", "DAABBD", "fail")])
def test_both_orders_give_one_verdict(tmp_path, upper, lower, expected):
    path = pair_gds(tmp_path, upper, lower)
    forward, backward = verdict(path, PAIR), verdict(path, SWAPPED)
    assert forward[0] == backward[0] == expected
    if expected == "pass":
        assert forward[1][0].centroids == tuple(reversed(backward[1][0].centroids))


def test_both_orders_on_the_edited_gds_fail(tmp_path):
    edited = _rewire(pair_gds(tmp_path, "DABBAD", "DBAABD"), tmp_path / "edited.gds")
    assert verdict(edited, PAIR)[0] == verdict(edited, SWAPPED)[0] == "fail"


# MISSING AND GARBLED INPUT

def test_missing_and_unreadable_gds_fail(tmp_path):
    with pytest.raises(CheckError, match="no such layout"):
        centroid(tmp_path / "none.gds", "pair", PAIR)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    with pytest.raises(CheckError, match="unreadable"):
        centroid(garbled, "pair", PAIR)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(CheckError, match="no cell fcota"):
        centroid(pair_gds(tmp_path, "DABBAD", "DBAABD"), "fcota", PAIR)


def test_a_net_with_no_label_fails(tmp_path):
    path = pair_gds(tmp_path, "DABBAD", "DBAABD", ports=("VSS", "INP", "INN", "FN", "FP"))
    with pytest.raises(CheckError, match="no label gives the net TAIL"):
        centroid(path, "pair", PAIR)


def test_an_empty_group_fails(tmp_path):
    path = pair_gds(tmp_path, "DABBAD", "DBAABD")
    with pytest.raises(CheckError, match="no device in group INP:FP,TAIL"):
        centroid(path, "pair", [(A, ("INP", ("FP", "TAIL")))])
    with pytest.raises(CheckError, match="no device in group INN:FN,FN"):
        centroid(path, "pair", [(A, ("INN", {"FN"}))])


def test_a_pair_listed_twice_or_against_itself_fails(tmp_path):
    path = pair_gds(tmp_path, "DABBAD", "DBAABD")
    with pytest.raises(CheckError, match="listed twice"):
        centroid(path, "pair", PAIR + PAIR)
    with pytest.raises(CheckError, match="listed twice"):
        centroid(path, "pair", PAIR + SWAPPED)
    with pytest.raises(CheckError, match="with itself"):
        centroid(path, "pair", [(A, ("INP", ("TAIL", "FN")))])
    with pytest.raises(CheckError, match="no pair"):
        centroid(path, "pair", [])


def test_garbled_groups_fail(tmp_path):
    path = pair_gds(tmp_path, "DABBAD", "DBAABD")
    for group in [("INP", ("FN", "TAIL", "VSS")), ("INP",), ("", ("FN", "TAIL")), ("INP", ()), ("INP", "TAIL"),
                  ("INP", ("FN",)), ("INP", ("FN", " TAIL"))]:
        with pytest.raises(CheckError, match="is not"):
            centroid(path, "pair", [(A, group)])


def _edit(source, target, *shapes):
    layout, top = opened(source)
    for pair, item in shapes:
        top.shapes(layout.layer(*pair)).insert(item)
    layout.write(str(target))
    return target


def _label_position(path, text):
    layout, top = opened(path)
    for shape in top.shapes(layout.layer(70, 5)).each():
        if shape.text_string == text:
            return shape.text_pos
    raise AssertionError(f"no label {text}")


def test_joined_or_split_labels_fail(tmp_path):
    path = pair_gds(tmp_path, "DABBAD", "DBAABD")
    fn, fp = _label_position(path, "FN"), _label_position(path, "FP")
    bridge = db.Box(fn.x, fn.y - 100, fp.x, fp.y + 100)
    with pytest.raises(CheckError, match="the net FN is joined to FP"):
        centroid(_edit(path, tmp_path / "joined.gds", ((70, 20), bridge)), "pair", PAIR)
    island = db.Box(-3000, -3000, -2000, -2000)
    split = _edit(path, tmp_path / "split.gds", ((70, 20), island), ((70, 5), db.Text("FN", -2500, -2500)))
    with pytest.raises(CheckError, match="the label FN is on 2 separate nets"):
        centroid(split, "pair", PAIR)


def test_a_gate_off_the_end_of_its_diffusion_fails(tmp_path):
    # poly over the end of a lone diffusion leaves one source or drain beside the gate
    path = _edit(pair_gds(tmp_path, "DABBAD", "DBAABD"), tmp_path / "open.gds",
                 ((65, 20), db.Box(-4000, 0, -3000, 1000)), ((66, 20), db.Box(-3500, -200, -2800, 1200)))
    with pytest.raises(CheckError, match=r"does not lie between two diffusions \(1 beside it\)"):
        centroid(path, "pair", PAIR)


# COMMAND

def test_command_reports_pass_and_fail(tmp_path, capsys):
    good = pair_gds(tmp_path, "DABBAD", "DBAABD", name="good")
    bad = pair_gds(tmp_path, "DAABBD", "DAABBD", name="bad")
    assert main(["centroid", str(good), "--cell", "pair", "--pair", "INP:FN,TAIL/INN:FP,TAIL"]) == 0
    assert capsys.readouterr().out.startswith("centroid: PASS pair: INP:FN,TAIL (4 fingers)")
    assert main(["centroid", str(bad), "--cell", "pair", "--pair", "INN:TAIL,FP/INP:FN,TAIL"]) == 1
    assert capsys.readouterr().out.startswith("centroid: FAIL pair: INN:TAIL,FP (4 fingers)")
    for text in ("INP:FN,TAIL", "INP:FN,TAIL/INN:FP", "INP:FN,TAIL/INN:FP,TAIL/INN:FP,TAIL", "INP/INN"):
        assert main(["centroid", str(good), "--cell", "pair", "--pair", text]) == 1
        assert f"centroid: FAIL pair '{text}' is not GATE:NET,NET/GATE:NET,NET" in capsys.readouterr().out


def test_command_defaults_to_the_top_cell_and_the_pairs_of_fcota(tmp_path, capsys):
    path = pair_gds(tmp_path, "DABBAD", "DBAABD")
    assert main(["centroid", str(path)]) == 1
    assert "centroid: FAIL pair: no label gives the net PBIAS" in capsys.readouterr().out
    assert main(["centroid", str(path), "--cell", "fcota"]) == 1
    assert "no cell fcota (top cells: pair)" in capsys.readouterr().out


def test_bias_mirror_of_a_built_cgmbias_passes(tmp_path):
    out = tmp_path / "cgmbias"
    subprocess.run([sys.executable, "-m", "empsize", "emit", "cgmbias", "--kit", "sky130A", "--out", str(out)],
                   cwd=ROOT, check=True, capture_output=True)
    done = subprocess.run([sys.executable, "-m", "empsize.layout.check", "centroid", str(out / "cgmbias.gds"),
                           "--cell", "cgmbias", "--pair", "PBIAS:PBIAS,VDD/PBIAS:NBIAS,VDD"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.startswith("centroid: PASS cgmbias: PBIAS:PBIAS,VDD (2 fingers)")


def test_built_fcota_keeps_every_pair_on_one_centroid(tmp_path):
    """The OTA as emitted from its design point: input pair, PMOS sources and NMOS mirror."""
    from empsize.layout.check import guard
    root = Path(__file__).resolve().parent.parent
    subprocess.run([sys.executable, "-m", "empsize", "emit", "fcota", "--kit", "sky130A", "--out", str(tmp_path)],
                   cwd=root, check=True, capture_output=True)
    measured = centroid(tmp_path / "fcota.gds")
    assert len(measured) == 3
    assert guard(tmp_path / "fcota.gds", "fcota") == 2      # the rows of the OTA, and the bias
