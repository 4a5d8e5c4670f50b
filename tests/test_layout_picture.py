import struct

import klayout.db as db
import pytest
from PIL import Image

from empsize.layout.picture import PictureError, floorplan, main, parse_layers, picture

MET1, MET2 = (68, 20), (69, 20)


def write(tmp_path, blocks, name="top", placed=(), file="cell.gds"):
    """A GDS whose top cell holds one instance of a one-box cell for each (cell name, box in um, layer), and
    optionally a placed cell with blocks of its own: (name, blocks, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def fill(parent, items):
        for cell_name, (x0, y0, x1, y1), layer in items:
            child = layout.create_cell(cell_name)
            child.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, x1 - x0, y1 - y0))
            parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x0, y0))))

    fill(top, blocks)
    for cell_name, items, x, y in placed:
        child = layout.create_cell(cell_name)
        fill(child, items)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    path = tmp_path / file
    layout.write(str(path))
    return path


def size(png):
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def failure(capsys, *argv):
    assert main([str(item) for item in argv]) == 1
    error = capsys.readouterr().err
    assert error.startswith("picture: ") and error.count("\n") == 1
    return error


@pytest.fixture
def small(tmp_path):
    return write(tmp_path, [("top_1_wire", (0, 0, 4, 2), MET1), ("top_2_via", (1, 0.5, 2, 1.5), MET2)])


# PICTURE

def test_picture_is_a_png_of_the_asked_width(tmp_path, small):
    png = tmp_path / "small.png"
    assert picture(small, png, width=64) == (64, 32)
    assert size(png) == (64, 32)
    assert len(Image.open(png).convert("RGB").getcolors(64 * 32)) > 1


def test_picture_without_the_kit_colours(tmp_path, small):
    png = tmp_path / "small.png"
    picture(small, png, width=40, properties=tmp_path / "absent.lyp")
    assert size(png) == (40, 20)
    assert len(Image.open(png).convert("RGB").getcolors(40 * 20)) > 1


def test_command_writes_the_picture(tmp_path, small):
    png = tmp_path / "out" / "small.png"
    assert main([str(small), str(png), "--width", "100", "--layers", "met2"]) == 0
    assert size(png) == (100, 50)


@pytest.mark.parametrize("width", [15, 8001])
def test_width_just_outside_the_range_fails(tmp_path, small, width):
    with pytest.raises(PictureError, match="outside"):
        picture(small, tmp_path / "small.png", width=width)
    assert not (tmp_path / "small.png").exists()


def test_least_width_passes(tmp_path, small):
    assert picture(small, tmp_path / "small.png", width=16) == (16, 8)


def test_picture_too_high_fails(tmp_path):
    tall = write(tmp_path, [("top_1_post", (0, 0, 1, 600), MET1)])
    with pytest.raises(PictureError, match="high"):
        picture(tall, tmp_path / "tall.png", width=16)


def test_missing_gds_fails(tmp_path, capsys):
    assert "no such layout" in failure(capsys, tmp_path / "absent.gds", tmp_path / "absent.png")


def test_garbled_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert "unreadable GDS" in failure(capsys, garbled, tmp_path / "garbled.png")
    assert not (tmp_path / "garbled.png").exists()


def test_missing_cell_fails(tmp_path, small, capsys):
    assert "no cell other" in failure(capsys, small, tmp_path / "small.png", "--cell", "other")
    assert "no cell other" in failure(capsys, small, "--floorplan", "--cell", "other")


def test_two_top_cells_need_a_name(tmp_path, capsys):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*MET1)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert "2 top cells" in failure(capsys, path, tmp_path / "two.png")
    assert main([str(path), str(tmp_path / "two.png"), "--cell", "second"]) == 0


def test_empty_picture_fails(tmp_path, small, capsys):
    assert "empty" in failure(capsys, small, tmp_path / "small.png", "--layers", "met3")
    assert not (tmp_path / "small.png").exists()


def test_cell_without_shapes_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("bare")
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(PictureError, match="no shapes"):
        picture(path, tmp_path / "bare.png")


def test_layers_by_name_or_number():
    assert parse_layers("met1, 69/20") == [MET1, MET2]


@pytest.mark.parametrize("text", ["metal9", "68/", "", "met1,,met2"])
def test_garbled_layers_fail(text):
    with pytest.raises(PictureError, match="layer"):
        parse_layers(text)


# FLOORPLAN

LEFT = ("top_1_left", (0, 0, 10, 10), MET1)
RIGHT = ("top_2_right", (30, 0, 40, 20), MET1)


@pytest.mark.parametrize("blocks", [[LEFT, RIGHT], [RIGHT, LEFT]])
def test_two_boxes(tmp_path, blocks):
    plan = floorplan(write(tmp_path, blocks))
    assert plan.box == (0, 0, 40, 20)
    assert plan.area == pytest.approx(800)
    assert plan.covered == pytest.approx(300)
    assert plan.empty == pytest.approx(0.625)
    assert [(outline.name, outline.box) for outline in plan.outlines] == [("top_1_left", (0, 0, 10, 10)),
                                                                          ("top_2_right", (30, 0, 40, 20))]


@pytest.mark.parametrize("order", [1, -1])
def test_overlapping_boxes_count_once(tmp_path, order):
    blocks = [("top_1_ring", (0, 0, 20, 20), MET1), ("top_2_row", (5, 5, 15, 10), MET1),
              ("top_3_bias", (10, 10, 30, 15), MET1)][::order]
    plan = floorplan(write(tmp_path, blocks))
    assert plan.box == (0, 0, 30, 20)
    assert plan.covered == pytest.approx(400 + 50)
    assert plan.empty == pytest.approx(1 - 450 / 600)
    assert sorted(outline.name for outline in plan.outlines) == ["top_1_ring", "top_3_bias"]


def test_identical_outlines_are_listed_once(tmp_path):
    plan = floorplan(write(tmp_path, [("top_1_a", (0, 0, 5, 5), MET1), ("top_2_b", (0, 0, 5, 5), MET1)]))
    assert len(plan.outlines) == 1
    assert plan.empty == pytest.approx(0)


STRIP = ("top_1_tap_p_0a1b2c", (0, 0, 50, 1), MET1)
ROW = [("top_2_nmirror0", (5, 1, 15, 6), MET1), ("top_3_tail0", (15, 1, 25, 8), MET1),
       ("top_4_pair0", (30, 1, 34, 4), MET1)]


@pytest.mark.parametrize("order", [1, -1])
def test_row_on_its_strip(tmp_path, order):
    [row] = floorplan(write(tmp_path, ([STRIP] + ROW)[::order])).rows
    assert row.blocks == ["nmirror0", "tail0", "pair0"]
    assert (row.cell, row.y, row.length, row.devices) == ("top", 1, 50, 24)
    assert row.filled == pytest.approx(0.48)


@pytest.mark.parametrize("order", [1, -1])
def test_row_takes_the_strip_below_it_not_the_widest(tmp_path, order):
    wide = ("top_5_tap_n_0a1b2c", (-5, 20, 55, 21), MET1)
    [row] = floorplan(write(tmp_path, ([STRIP, wide] + ROW)[::order])).rows
    assert row.length == 50


@pytest.mark.parametrize("order", [1, -1])
def test_row_without_a_strip_takes_the_widest(tmp_path, order):
    strips = [("top_1_tap_p_0a1b2c", (0, 20, 40, 21), MET1), ("top_2_tap_n_3d4e5f", (-5, 30, 55, 31), MET1)]
    resistors = [("top_3_res_high_5p73_ab12cd", (0, 0, 6, 9), MET1), ("top_4_res_high_5p73_ef34ab", (6, 0, 12, 9),
                                                                       MET1)]
    [row] = floorplan(write(tmp_path, (strips + resistors)[::order])).rows
    assert row.blocks == ["res_high_5p73", "res_high_5p73"]
    assert (row.length, row.devices) == (60, 12)


def test_rings_are_no_row(tmp_path):
    ring = ("top_5_ring_p_0a1b2c", (-2, -2, 52, 10), MET1)
    plan = floorplan(write(tmp_path, [STRIP, ring] + ROW))
    assert len(plan.rows) == 1
    assert [outline.name for outline in plan.outlines] == ["top_5_ring_p_0a1b2c"]


def test_rows_of_a_placed_cell_in_top_coordinates(tmp_path):
    inner = [("bias_1_tap_p_0a1b2c", (0, 0, 20, 1), MET1), ("bias_2_core0", (2, 1, 8, 5), MET1)]
    plan = floorplan(write(tmp_path, [STRIP] + ROW, placed=[("top_6_bias", inner, 100, 50)]))
    assert [(row.cell, row.y, row.length, row.devices) for row in plan.rows] == [
        ("top", 1, 50, 24), ("top/bias", 51, 20, 6)]
    assert plan.box == (0, 0, 120, 55)


def test_floorplan_command(tmp_path, capsys):
    assert main([str(write(tmp_path, [LEFT, RIGHT])), "--floorplan"]) == 0
    printed = capsys.readouterr().out
    assert "top: 40.000 x 20.000 um, 800.0 um2" in printed
    assert "covered by instance outlines 300.0 um2, empty 62.5 %" in printed


def test_command_needs_a_picture_or_the_floorplan(tmp_path, small):
    with pytest.raises(SystemExit):
        main([str(small)])
