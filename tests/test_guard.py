import subprocess
import sys

import gdstk
import pytest

from empsize.layout.check import CheckError, guard

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent
LAYER = {"tap": (65, 44), "psdm": (94, 20), "diff": (65, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
         "met1": (68, 20), "nwell": (64, 20)}


def ring_cell(gap=False, label="VSS", device=(4.0, 4.0, 6.0, 6.0), tied=True):
    """A 10 um p+ tap ring, 0.5 wide, a diffusion inside, and li, licon and met1 on its left side."""
    cell = gdstk.Cell("cgmbias")
    add = lambda layer, x0, y0, x1, y1: cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))
    for layer in ("tap", "psdm"):
        add(layer, 0, 0, 10, 0.5)
        add(layer, 0, 9.5, 10, 10)
        add(layer, 0, 0, 0.5, 10)
        add(layer, 9.5, 0, 10, 10) if not gap else (add(layer, 9.5, 0, 10, 4.9), add(layer, 9.5, 5.1, 10, 10))
    add("diff", *device)
    if tied:
        add("licon", 0.165, 5.0, 0.335, 5.17)
        add("li1", 0.1, 4.9, 0.4, 5.3)
        add("mcon", 0.165, 5.0, 0.335, 5.17)
        add("met1", 0.1, 4.9, 0.4, 5.3)
    cell.add(gdstk.Label(label, (0.25, 5.1), layer=68, texttype=5))
    return cell


def write(tmp_path, cell):
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "guard.gds"
    library.write_gds(str(path))
    return path


def test_closed_tied_ring_passes(tmp_path):
    assert guard(write(tmp_path, ring_cell())) == 1


def test_ring_with_a_gap_fails(tmp_path):
    with pytest.raises(CheckError, match="no closed"):
        guard(write(tmp_path, ring_cell(gap=True)))


def test_ring_on_another_net_fails(tmp_path):
    with pytest.raises(CheckError, match="not tied to VSS"):
        guard(write(tmp_path, ring_cell(label="VDD")))


def test_floating_ring_fails(tmp_path):
    with pytest.raises(CheckError, match="not tied"):
        guard(write(tmp_path, ring_cell(tied=False)))


def test_device_just_inside_passes_and_just_outside_fails(tmp_path):
    assert guard(write(tmp_path, ring_cell(device=(0.505, 4.0, 2.0, 6.0))))
    with pytest.raises(CheckError, match="no closed"):
        guard(write(tmp_path, ring_cell(device=(10.005, 4.0, 11.0, 6.0))))


def test_missing_garbled_and_wrong_cell_fail(tmp_path):
    with pytest.raises(CheckError, match="no such layout"):
        guard(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    with pytest.raises(CheckError, match="unreadable"):
        guard(garbled)
    with pytest.raises(CheckError, match="no cell"):
        guard(write(tmp_path, ring_cell()), name="fcota")


def test_built_cell_passes_and_the_command_reports(tmp_path):
    out = tmp_path / "cgmbias"
    subprocess.run([sys.executable, "-m", "empsize", "emit", "cgmbias", "--kit", "sky130A", "--out", str(out)], cwd=ROOT,
                   check=True, capture_output=True)
    done = subprocess.run([sys.executable, "-m", "empsize.layout.check", "guard", str(out / "cgmbias.gds")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0 and "guard: PASS" in done.stdout


def test_the_built_fcota_passes_without_naming_its_cell(tmp_path):
    out = tmp_path / "fcota"
    subprocess.run([sys.executable, "-m", "empsize", "emit", "fcota", "--kit", "sky130A", "--out", str(out)], cwd=ROOT,
                   check=True, capture_output=True)
    done = subprocess.run([sys.executable, "-m", "empsize.layout.check", "guard", str(out / "fcota.gds")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0 and "guard: PASS" in done.stdout, done.stdout
    assert guard(out / "fcota.gds") == 2


def test_two_top_cells_need_a_name(tmp_path):
    library = gdstk.Library()
    for name in ("left", "right"):
        library.add(gdstk.Cell(name))
    path = tmp_path / "two.gds"
    library.write_gds(path)
    with pytest.raises(CheckError, match="2 top cells \\(left, right\\); name one with --cell"):
        guard(path)


def two_rings(left, right):
    """Two ring cells side by side in one cell, as fcota holds the OTA rows and its bias."""
    cell = gdstk.Cell("cgmbias")
    for part, shift in ((left, 0.0), (right, 20.0)):
        for polygon in part.polygons:
            cell.add(polygon.copy().translate(shift, 0))
        for label in part.labels:
            cell.add(gdstk.Label(label.text, (label.origin[0] + shift, label.origin[1]), layer=label.layer,
                                 texttype=label.texttype))
    return cell


def test_two_closed_tied_rings_pass(tmp_path):
    assert guard(write(tmp_path, two_rings(ring_cell(), ring_cell()))) == 2


@pytest.mark.parametrize("broken, says", [(dict(gap=True), "no closed"), (dict(label="VDD"), "not tied to VSS")])
def test_one_bad_ring_of_two_fails_in_either_place(tmp_path, broken, says):
    for pair in ((ring_cell(**broken), ring_cell()), (ring_cell(), ring_cell(**broken))):
        with pytest.raises(CheckError, match=says):
            guard(write(tmp_path, two_rings(*pair)))
