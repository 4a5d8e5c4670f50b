import argparse
import shutil

import pytest

from empsize import cli, gmid
from empsize.layout import assemble

from conftest import ROOT

SPEC = ROOT / "specs" / "fcota.toml"
TABLES = ROOT / "tests" / "cases" / "lut"
READ_ONLY = "/sys/empsize-out"          # sysfs makes no new file, for root too


def fails(capsys, arguments, *untouched):
    """One line on stderr, status 2, and nothing written where the command would write."""
    try:
        status = cli.main(arguments)
    except SystemExit as stop:
        status = stop.code
    captured = capsys.readouterr()
    assert status == 2, captured
    assert captured.out == "" and len(captured.err.strip().splitlines()) == 1, captured.err
    for path in untouched:
        assert not path.exists(), path
    return captured.err


def size(tmp_path, *extra, spec=SPEC, tables=TABLES):
    return ["size", "fcota", "--kit", "sky130A", "--spec", str(spec), "--tables", str(tables),
            "--out", str(tmp_path / "fcota.toml"), "--work", str(tmp_path / "work"), "--no-predict", *extra]


# SIZE WITH A TABLE MISSING
def test_size_names_a_missing_table_and_its_command(capsys, tmp_path):
    said = fails(capsys, size(tmp_path, tables=tmp_path / "none"), tmp_path / "fcota.toml", tmp_path / "work")
    assert "nfet_01v8/tt.npz: no table; build it with 'empsize lut --kit sky130A --dev nfet_01v8" in said
    assert "headroom" not in said


def test_size_names_the_one_corner_that_is_missing(capsys, tmp_path):
    tables = tmp_path / "tables"
    shutil.copytree(TABLES, tables)
    (tables / "sky130A" / "pfet_01v8" / "ff.npz").unlink()
    said = fails(capsys, size(tmp_path, tables=tables), tmp_path / "fcota.toml", tmp_path / "work")
    assert "pfet_01v8/ff.npz: no table; build it with 'empsize lut --kit sky130A --dev pfet_01v8" in said


def test_size_names_a_temperature_between_those_of_the_tables(capsys, tmp_path):
    spec = tmp_path / "spec.toml"
    text = SPEC.read_text()
    assert "temperatures = [-55, 27, 125]" in text
    spec.write_text(text.replace("temperatures = [-55, 27, 125]", "temperatures = [-55, 27, 85, 125]"))
    said = fails(capsys, size(tmp_path, spec=spec), tmp_path / "fcota.toml", tmp_path / "work")
    assert said.strip() == ("empsize: nfet_01v8 tt table holds -55, 27, 125 degC, not 85 degC; build it with the "
                            "default temperatures (empsize lut --kit sky130A --dev nfet_01v8)")


# THE LOAD
@pytest.mark.parametrize("load", ["0.0", "-2.0", "0"])
def test_a_load_that_is_not_above_zero(capsys, tmp_path, load):
    spec = tmp_path / "spec.toml"
    spec.write_text(SPEC.read_text().replace("load_pf = 2.0", f"load_pf = {load}"))
    said = fails(capsys, size(tmp_path, spec=spec), tmp_path / "fcota.toml", tmp_path / "work")
    assert f"load_pf = {float(load):g}, but the load must be above 0 pF" in said


def test_the_smallest_load_above_zero_is_taken(tmp_path):
    from empsize.sizing import read_spec
    spec = tmp_path / "spec.toml"
    spec.write_text(SPEC.read_text().replace("load_pf = 2.0", "load_pf = 0.001"))
    assert read_spec(spec)["load_pf"] == 0.001


# OUTPUT FOLDERS THAT CANNOT BE WRITTEN, FOUND BEFORE ANY RUN
def test_read_only_is_read_only_here(tmp_path):
    from empsize.files import OutputError, writable
    with pytest.raises(OutputError, match="cannot write to /sys/empsize-out"):
        writable(READ_ONLY)
    assert writable(tmp_path / "new" / "folder") == tmp_path / "new" / "folder"
    assert not (tmp_path / "new").exists()


def test_size_to_a_read_only_folder(capsys, tmp_path):
    arguments = size(tmp_path)
    arguments[arguments.index("--out") + 1] = f"{READ_ONLY}/fcota.toml"
    assert "cannot write to /sys/empsize-out" in fails(capsys, arguments, tmp_path / "work")
    arguments = size(tmp_path)
    arguments[arguments.index("--work") + 1] = READ_ONLY
    assert "cannot write to /sys/empsize-out" in fails(capsys, arguments, tmp_path / "fcota.toml")
    assert "cannot write to /sys/empsize-out" in fails(capsys, size(tmp_path, "--rst", f"{READ_ONLY}/sizing.rst"),
                                                       tmp_path / "fcota.toml", tmp_path / "work")


def test_trim_to_a_read_only_folder(capsys, tmp_path):
    said = fails(capsys, ["trim", "cgmbias", "--kit", "sky130A", "--out", READ_ONLY, "--work", str(tmp_path / "work")],
                 tmp_path / "work")
    assert "cannot write to /sys/empsize-out" in said
    said = fails(capsys, ["trim", "cgmbias", "--kit", "sky130A", "--out", str(tmp_path / "out"), "--work", READ_ONLY],
                 tmp_path / "out")
    assert "cannot write to /sys/empsize-out" in said


@pytest.mark.parametrize("command", [["emit", "cgmbias", "--kit", "sky130A"],
                                     ["lut", "--kit", "sky130A", "--dev", "nfet_01v8", "--short"]])
def test_emit_and_lut_to_a_read_only_folder(capsys, command):
    assert "cannot write to /sys/empsize-out" in fails(capsys, [*command, "--out", READ_ONLY])


def test_an_output_under_a_file(capsys, tmp_path):
    (tmp_path / "file").write_text("")
    said = fails(capsys, ["emit", "cgmbias", "--kit", "sky130A", "--out", str(tmp_path / "file" / "views")])
    assert f"{tmp_path / 'file'} is not a folder" in said


# EMIT WRITES ALL VIEWS OR NONE
def test_emit_writes_no_view_when_the_gds_cannot_be_written(capsys, tmp_path):
    out = tmp_path / "views"
    (out / "cgmbias.gds").mkdir(parents=True)
    (out / "cgmbias.spice").write_text("old")
    said = fails(capsys, ["emit", "cgmbias", "--kit", "sky130A", "--out", str(out)], out / "cgmbias.lef")
    assert "cgmbias.gds is a folder" in said
    assert (out / "cgmbias.spice").read_text() == "old"
    assert sorted(path.name for path in out.iterdir()) == ["cgmbias.gds", "cgmbias.spice"]


def test_emit_leaves_nothing_when_a_writer_fails(capsys, tmp_path, monkeypatch):
    def broken(self, path, command):
        raise OSError(28, "No space left on device")
    monkeypatch.setattr(assemble.Drawing, "write_lef", broken)
    out = tmp_path / "views"
    said = fails(capsys, ["emit", "cgmbias", "--kit", "sky130A", "--out", str(out)])
    assert "No space left on device" in said
    assert list(out.iterdir()) == []


# TRIM BITS AGAINST THE TRIM PINS
@pytest.mark.parametrize("bits", ["2", "4"])
def test_bits_other_than_the_trim_pins(capsys, tmp_path, bits):
    said = fails(capsys, ["trim", "cgmbias", "--kit", "sky130A", "--bits", bits, "--out", str(tmp_path / "out"),
                          "--work", str(tmp_path / "work")], tmp_path / "out", tmp_path / "work")
    assert f"cgmbias has 3 trim pins (TRIM0 to TRIM2), so --bits must be 3, not {bits}" in said


# PLOTS OF THE TABLES
def test_plot_rewrites_no_figure_when_a_table_is_missing(capsys, tmp_path):
    tables = tmp_path / "tables"
    shutil.copytree(TABLES, tables)
    (tables / "ihp-sg13g2" / "sg13_lv_nmos" / "tt.npz").unlink()
    out = tmp_path / "figures"
    out.mkdir()
    (out / "lut_sky130A_nfet_01v8.png").write_bytes(b"old")
    assert gmid.main(["plot", "--tables", str(tables), "--out", str(out)]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and len(captured.err.strip().splitlines()) == 1
    assert "sg13_lv_nmos/tt.npz: no table; build it with 'empsize lut --kit ihp-sg13g2 --dev sg13_lv_nmos'" \
        in captured.err
    assert [path.name for path in out.iterdir()] == ["lut_sky130A_nfet_01v8.png"]
    assert (out / "lut_sky130A_nfet_01v8.png").read_bytes() == b"old"


# HELP
def options(parser):
    for action in parser._actions:
        if isinstance(action, argparse._SubParsersAction):
            for name, child in action.choices.items():
                yield from ((f"{name} {option}", text) for option, text in options(child))
        elif not isinstance(action, argparse._HelpAction):
            yield "/".join(action.option_strings) or action.dest, action.help


def test_every_option_of_every_command_is_explained():
    found = list(options(cli.parser()))
    assert len(found) > 30
    assert [name for name, text in found if not text] == []


def test_the_top_help_shows_the_commands_as_typed(capsys):
    with pytest.raises(SystemExit):
        cli.main(["--help"])
    text = capsys.readouterr().out
    for command in ("emit", "lut", "size", "predict", "trim", "verify"):
        assert f"\n    {command} " in text
    assert "empsize size fcota --kit sky130A --spec specs/fcota.toml" in text
    assert "'empsize COMMAND --help' explains the options of a command" in text


def test_size_help_explains_each_option(capsys):
    with pytest.raises(SystemExit):
        cli.main(["size", "--help"])
    text = capsys.readouterr().out
    for option in ("--kit", "--spec", "--tables", "--out", "--work", "--no-predict", "--rst"):
        line = next(line for line in text.splitlines() if line.strip().startswith(option))
        assert len(line.split(maxsplit=2)) == 3 or option in ("--no-predict",), line
