import json
import os
import re
import subprocess

import pytest

from empsize import stamp
from empsize.stamp import NAME, StampError, check, inputs, label, settings

from stamp_tree import git, stamped, working_tree

SKY130 = "signoff/fcota.toml"
SG13G2 = "signoff/fcota_sg13g2.toml"


@pytest.fixture
def tree(tmp_path):
    return working_tree(tmp_path / "tree")


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nugf,tt temp=27,14.9,MHz,layout\n")
    return folder


def head(root):
    return subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()


def change_one_byte(path):
    data = bytearray(path.read_bytes())
    data[-2] ^= 0x01
    path.write_bytes(bytes(data))


# INPUTS FROM THE CONFIGURATION
def test_the_sky130_inputs_are_the_views_decks_limits_and_designs(tree):
    found = inputs(SKY130, tree)
    assert found[:2] == [SKY130, "signoff/fcota.limits.toml"]
    for name in ("build/cgmbias/cgmbias.spice", "build/cgmbias/cgmbias.gds", "build/fcota/fcota.spice",
                 "build/fcota/fcota.gds", "build/cgmbias/cgmbias_nodeset.spice", "build/fcota/fcota_nodeset.spice",
                 "benches/loop.sp", "benches/common/loop.sp", "benches/bias.sp", "benches/common/bias.sp",
                 "designs/sky130A/fcota.toml", "designs/sky130A/cgmbias.toml", "designs/ihp-sg13g2/cgmbias.toml"):
        assert name in found, name
    other = ("benches/long/", "benches/ihp-sg13g2/", "build/ihp-sg13g2/")
    assert not [name for name in found if name.startswith(other)]
    assert len(found) == len(set(found))


def test_the_post_script_and_command_modules_are_inputs(tree):
    found = inputs(SKY130, tree)
    assert "empsize/trim.py" in found
    assert found.count("empsize/trim.py") == 1


def test_a_changed_post_script_is_named(tree, tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,corner,value\n")
    stamped(folder, tree)
    path = tree / "empsize" / "trim.py"
    path.write_text(path.read_text() + "\n")
    with pytest.raises(StampError, match="empsize/trim.py differs"):
        check(folder, root=tree)


def test_the_long_benches_take_the_place_of_the_ci_decks(tree):
    found = inputs(SKY130, tree, {"benches": "benches/long"})
    assert "benches/long/loop.sp" in found and "benches/long/noise.sp" in found
    assert "benches/loop.sp" not in found and "benches/common/loop.sp" not in found
    assert "benches/bias.sp" in found


def test_the_sg13g2_inputs_are_its_netlists_and_decks(tree):
    found = inputs(SG13G2, tree)
    assert found[:2] == [SG13G2, "signoff/fcota_sg13g2.limits.toml"]
    for name in ("build/ihp-sg13g2/cgmbias/cgmbias.spice", "build/ihp-sg13g2/cgmbias/cgmbias_nodeset.spice",
                 "benches/ihp-sg13g2/bias.sp", "benches/ihp-sg13g2/startup.sp", "benches/common/startup.sp",
                 "build/ihp-sg13g2/fcota/fcota.spice", "build/ihp-sg13g2/fcota/fcota_nodeset.spice",
                 "benches/ihp-sg13g2/loop.sp", "benches/ihp-sg13g2/step.sp", "benches/common/step.sp"):
        assert name in found, name
    assert not [name for name in found if name.startswith("build/fcota") or name.startswith("build/cgmbias")]


def test_an_unknown_setting_fails(tree):
    with pytest.raises(StampError, match="no entry wires"):
        inputs(SKY130, tree, {"wires": "c"})


def test_the_settings_of_a_command_line_are_read():
    assert settings("signoff run -j 4 signoff/fcota.toml -D bias_wires=c -D ota_wires=c") == (
        {"bias_wires": "c", "ota_wires": "c"}, ["signoff/fcota.toml"])
    assert settings("signoff sim ./signoff/fcota.toml loop -Dbenches=benches/long") == (
        {"benches": "benches/long"}, ["signoff/fcota.toml"])
    with pytest.raises(StampError, match="cannot read the setting"):
        settings("signoff run signoff/fcota.toml -D benches")
    with pytest.raises(StampError, match="cannot split"):
        settings("signoff run 'signoff/fcota.toml")


# STAMPING
def test_a_stamp_of_matching_inputs_passes(tree, run):
    written = stamped(run, tree)
    assert written["commit"] == head(tree) and written["clean"] and written["changed"] == []
    assert check(run, "signoff run -j 8 signoff/fcota.toml", tree) == written
    assert set(written["inputs"]) == set(inputs(SKY130, tree))
    assert label(written) == f"commit {head(tree)[:7]}"


def test_the_command_writes_the_stamp(tree, run, capsys):
    os.utime(run / "spec" / "values.csv")
    assert stamp.main([str(run), "--config", SKY130, "-D", "benches=benches/long"], tree) == 0
    written = json.loads((run / NAME).read_text())
    assert written["vars"] == {"benches": "benches/long"} and "benches/long/loop.sp" in written["inputs"]
    assert f"commit {head(tree)[:7]}" in capsys.readouterr().out


def test_a_folder_that_is_no_finished_run_is_not_stamped(tree, tmp_path, capsys):
    with pytest.raises(StampError, match="no spec/values.csv"):
        stamp.write(tmp_path / "empty", SKY130, None, tree)
    assert stamp.main([str(tmp_path / "empty"), "--config", SKY130], tree) == 2
    assert len(capsys.readouterr().err.splitlines()) == 1


def test_an_input_missing_at_stamping_is_named(tree, run):
    (tree / "build" / "fcota" / "fcota_nodeset.spice").unlink()
    with pytest.raises(StampError, match="build/fcota/fcota_nodeset.spice is missing"):
        stamped(run, tree)
    assert not (run / NAME).exists()


@pytest.mark.parametrize("name", [SKY130, "signoff/fcota.limits.toml"])
def test_a_garbled_or_missing_configuration_is_not_stamped(tree, run, name):
    (tree / name).write_text("[[cell]\n")
    with pytest.raises(StampError, match=f"{name}: not a TOML file"):
        stamped(run, tree)
    (tree / name).unlink()
    with pytest.raises(StampError, match=f"{name} is missing"):
        stamped(run, tree)
    assert not (run / NAME).exists()


def test_an_input_rebuilt_after_the_run_is_not_stamped(tree, run):
    finished = (run / "spec" / "values.csv").stat().st_mtime
    later = tree / "build" / "fcota" / "fcota.gds"
    for path in tree.rglob("*"):
        if path.is_file() and ".git" not in path.parts:
            os.utime(path, (finished - 10, finished - 10))
    os.utime(later, (finished + 10, finished + 10))
    with pytest.raises(StampError, match="build/fcota/fcota.gds changed after the run"):
        stamp.write(run, SKY130, None, tree)
    os.utime(later, (finished - 1, finished - 1))
    assert stamp.write(run, SKY130, None, tree)["clean"]


def test_an_uncommitted_input_marks_the_stamp(tree, run):
    deck = tree / "benches" / "common" / "loop.sp"
    deck.write_text(deck.read_text() + "* widened\n")
    written = stamped(run, tree)
    assert not written["clean"] and written["changed"] == ["benches/common/loop.sp"]
    assert label(written).endswith("with uncommitted inputs")
    git(tree, "commit", "-q", "-am", "widened")
    assert stamped(run, tree)["clean"]


def test_a_tree_without_git_is_not_stamped(tmp_path, run):
    tree = working_tree(tmp_path / "plain")
    for path in sorted((tree / ".git").rglob("*"), reverse=True):
        path.rmdir() if path.is_dir() else path.unlink()
    (tree / ".git").rmdir()
    with pytest.raises(StampError, match="rev-parse"):
        stamped(run, tree)


# CHECKING
@pytest.mark.parametrize("name", ["benches/loop.sp", "benches/common/loop.sp", "build/fcota/fcota.spice",
                                  "build/cgmbias/cgmbias.gds", "build/fcota/fcota_nodeset.spice",
                                  "signoff/fcota.limits.toml", "designs/sky130A/fcota.toml"])
def test_one_byte_changed_in_an_input_is_refused_and_named(tree, run, name):
    stamped(run, tree)
    change_one_byte(tree / name)
    with pytest.raises(StampError, match=f"^{re.escape(str(run))}: {name} differs from the stamp$"):
        check(run, None, tree)


def test_the_first_input_that_differs_is_named(tree, run):
    stamped(run, tree)
    change_one_byte(tree / "designs" / "sky130A" / "fcota.toml")
    change_one_byte(tree / "build" / "fcota" / "fcota.spice")
    with pytest.raises(StampError, match="build/fcota/fcota.spice differs"):
        check(run, None, tree)


def test_a_missing_stamp_is_refused(tree, run):
    with pytest.raises(StampError, match=f"^{re.escape(str(run))}: no stamp"):
        check(run, None, tree)


@pytest.mark.parametrize("change, reason", [
    (lambda text: text[:len(text) // 2], "garbled stamp"),
    (lambda text: "", "garbled stamp"),
    (lambda text: "[]", "not an object"),
    (lambda text: json.dumps({**json.loads(text), "format": 2}), "format 2"),
    (lambda text: json.dumps({**json.loads(text), "commit": "abc1234"}), "40 hex digits"),
    (lambda text: json.dumps({**json.loads(text), "clean": "yes"}), "clean is not"),
    (lambda text: json.dumps({**json.loads(text), "inputs": {}}), "no inputs"),
    (lambda text: json.dumps({key: value for key, value in json.loads(text).items() if key != "config"}), "no config"),
    (lambda text: json.dumps({**json.loads(text), "inputs": {**json.loads(text)["inputs"], "benches/loop.sp": "00"}}),
     "the hash of benches/loop.sp"),
])
def test_a_garbled_stamp_is_refused(tree, run, change, reason):
    stamped(run, tree)
    (run / NAME).write_text(change((run / NAME).read_text()))
    with pytest.raises(StampError, match=reason):
        check(run, None, tree)


def test_a_missing_input_file_is_refused(tree, run):
    stamped(run, tree)
    (tree / "benches" / "common" / "bias.sp").unlink()
    with pytest.raises(StampError, match=f"^{re.escape(str(run))}: benches/common/bias.sp is missing$"):
        check(run, None, tree)


def test_a_new_design_file_is_an_input_not_in_the_stamp(tree, run):
    stamped(run, tree)
    (tree / "designs" / "sky130A" / "miller.toml").write_text("[design]\n")
    with pytest.raises(StampError, match="designs/sky130A/miller.toml is an input not in the stamp"):
        check(run, None, tree)


def test_the_command_must_agree_with_the_stamp(tree, run):
    stamped(run, tree, variables={"benches": "benches/long"})
    assert check(run, "signoff sim signoff/fcota.toml loop -D benches=benches/long", tree)
    with pytest.raises(StampError, match="the command sets no -D"):
        check(run, "signoff sim signoff/fcota.toml loop", tree)
    with pytest.raises(StampError, match="the stamp is of signoff/fcota.toml"):
        check(run, "signoff sim signoff/fcota_sg13g2.toml bias -D benches=benches/long", tree)


def test_a_stamp_of_the_long_decks_follows_them(tree, run):
    stamped(run, tree, variables={"benches": "benches/long"})
    change_one_byte(tree / "benches" / "loop.sp")
    assert check(run, None, tree)
    change_one_byte(tree / "benches" / "long" / "loop.sp")
    with pytest.raises(StampError, match="benches/long/loop.sp differs"):
        check(run, None, tree)


def test_a_stamp_of_sg13g2_follows_its_netlist(tree, run):
    stamped(run, tree, SG13G2)
    change_one_byte(tree / "build" / "fcota" / "fcota.spice")
    assert check(run, "signoff run -j 3 signoff/fcota_sg13g2.toml", tree)
    change_one_byte(tree / "build" / "ihp-sg13g2" / "cgmbias" / "cgmbias.spice")
    with pytest.raises(StampError, match="build/ihp-sg13g2/cgmbias/cgmbias.spice differs"):
        check(run, None, tree)
