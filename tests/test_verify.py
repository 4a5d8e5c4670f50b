import functools
import os
import shutil
import sys
from pathlib import Path

import pytest

from empsize import cli, verify
from empsize.blocks.fcota import FoldedCascode
from empsize.kits import Kit
from empsize.verify import Result, Row, VerifyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verify"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
SPECS = {"dc_gain": {"about": "open-loop gain"}, "offset_sigma": {"about": "input offset", "stretch": True}}


def project_copy(tmp_path, built=True):
    """A root with the configuration, the benches and the committed netlists as the built ones."""
    root = tmp_path / "root"
    for name in ("signoff", "specs"):
        shutil.copytree(ROOT / name, root / name)
    for name in ("benches", "empsize", "designs"):
        (root / name).symlink_to(ROOT / name)
    if built:
        for cell in ("cgmbias", "fcota"):
            (root / "build" / cell).mkdir(parents=True)
            shutil.copy(ROOT / "views" / "sky130A" / f"{cell}.spice", root / "build" / cell)
        for cell in ("cgmbias", "fcota"):
            (root / "build" / cell / f"{cell}_nodeset.spice").write_text(built_nodeset(cell))
    return root


@functools.cache
def built_nodeset(block):
    """The nodeset that the build writes beside the committed design's views."""
    from empsize import Kit, nodeset
    from empsize.blocks import design_class
    return nodeset.generate(design_class(block).from_design(Kit("sky130A")), "tests/test_verify.py")


# BAD INPUT: ONE LINE, STATUS 2, NOTHING WRITTEN
def fails(capsys, tmp_path, *arguments):
    work = tmp_path / "work"
    try:
        status = cli.main(["verify", "fcota", *arguments, "--work", str(work)])
    except SystemExit as stop:
        status = stop.code
    captured = capsys.readouterr()
    assert status == 2
    assert captured.out == "" and len(captured.err.strip().splitlines()) == 1
    assert not work.exists()
    return captured.err


@pytest.mark.parametrize("arguments, says", [
    (["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--corners", "tt,nocorner"], "unknown corner nocorner"),
    (["--mc", "0"], "--mc must be 1 or more, not 0"),
    (["--mc", "-3"], "--mc must be 1 or more, not -3"),
    (["--seed", "seven"], "invalid int value: 'seven'"),
    (["--seed", "-1"], "--seed must be 0 or more, not -1"),
    (["--mc", "2.5"], "invalid int value: '2.5'"),
])
def test_bad_input(capsys, tmp_path, arguments, says):
    assert says in fails(capsys, tmp_path, *arguments)


def test_an_unknown_corner_on_sg13g2(capsys, tmp_path):
    said = fails(capsys, tmp_path, "--kit", "ihp-sg13g2", "--corners", "tt,nocorner")
    assert "unknown corner nocorner; signoff/fcota_sg13g2.toml has tt, " in said


def test_a_block_not_built(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(verify, "ROOT", project_copy(tmp_path, built=False))
    assert "cgmbias is not built: build/cgmbias/cgmbias.spice is missing" in fails(capsys, tmp_path, "--schematic")


def test_a_layout_not_built(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(verify, "ROOT", project_copy(tmp_path))
    assert "cgmbias is not built: build/cgmbias/cgmbias.gds is missing" in fails(capsys, tmp_path)


@pytest.mark.parametrize("text, says", [
    ("load_pf = 0.0\n", "load_pf must be above 0 pF, not 0"),
    ("load_pf = -2.0\n", "load_pf must be above 0 pF, not -2"),
    ("vdd = 1.8\n", "no load_pf"),
    ("load_pf = \n", "no load_pf"),
])
def test_a_bad_load(capsys, tmp_path, text, says):
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    assert says in fails(capsys, tmp_path, "--spec", str(spec))


def test_a_missing_spec_file(capsys, tmp_path):
    assert "no specification file" in fails(capsys, tmp_path, "--spec", str(tmp_path / "none.toml"))


def test_a_kit_without_a_configuration(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(verify, "ROOT", project_copy(tmp_path))
    (verify.ROOT / "signoff" / "fcota_sg13g2.toml").unlink(missing_ok=True)
    assert "fcota_sg13g2.toml: no signoff configuration" in fails(capsys, tmp_path, "--kit", "ihp-sg13g2")


def test_a_kit_without_a_design_point(capsys, tmp_path, monkeypatch):
    from empsize.blocks import fcota
    designs = tmp_path / "designs"
    shutil.copytree(ROOT / "designs", designs)
    (designs / "ihp-sg13g2" / "fcota.toml").unlink()
    monkeypatch.setattr(verify, "ROOT", project_copy(tmp_path))
    monkeypatch.setattr(fcota, "DESIGNS", designs)
    assert "no design point for fcota on ihp-sg13g2" in fails(capsys, tmp_path, "--kit", "ihp-sg13g2")


@pytest.mark.parametrize("name", ["fcota.toml", "fcota.limits.toml"])
def test_a_garbled_configuration(capsys, tmp_path, monkeypatch, name):
    monkeypatch.setattr(verify, "ROOT", project_copy(tmp_path))
    (verify.ROOT / "signoff" / name).write_text("[[spec]\nname = ")
    assert f"signoff/{name}: not a TOML file" in fails(capsys, tmp_path)


# WHICH BENCHES TAKE THE LOAD
def test_only_the_decks_that_use_the_load_take_it():
    config = verify.read_config(ROOT / "signoff" / "fcota.toml")
    loaded = {name for name, bench in config["benches"].items() if verify.takes_load(bench)}
    assert loaded == {"loop", "tempco", "offset", "noise"}
    assert not verify.takes_load(config["benches"]["biascard"])     # a command bench


def test_a_missing_deck_fails():
    with pytest.raises(VerifyError, match="no such bench deck"):
        verify.takes_load({"deck": "benches/none.sp"})


# SIGNOFF'S TABLE
def table(tmp_path, *lines, header=HEADER):
    path = tmp_path / "table.md"
    path.write_text(header + "".join(line + "\n" for line in lines))
    return path


def test_rows_are_named_and_judged_by_signoffs_word(tmp_path):
    rows = verify.read_table(table(tmp_path,
                                   "| open-loop gain | at least 60 | 59.9 | dB | ss temp=125 | 59.9 | 70 | missed |",
                                   "| input offset | at most 2 | 3.1 | mV | tt | 3.1 | 3.1 | missed (stretch) |"), SPECS)
    assert [row.name for row in rows] == ["dc_gain", "offset_sigma"]
    assert [row.held for row in rows] == [False, False]
    assert [row.stretch for row in rows] == [False, True]


@pytest.mark.parametrize("status, held", [("met", True), ("met on the schematic", True), ("measured (stretch)", True),
                                          ("missed", False), ("not measured", False)])
def test_held_follows_the_first_word(tmp_path, status, held):
    rows = verify.read_table(table(tmp_path, f"| open-loop gain | at least 60 | 61 | dB | tt | 61 | 61 | {status} |"),
                             SPECS)
    assert rows[0].held is held


@pytest.mark.parametrize("lines, header, says", [
    ([], "| Row | Worst |\n|---|---|\n", "the table header"),
    ([], "", "the table header"),
    (["| open-loop gain | at least 60 | 61 | dB | tt | met |"], HEADER, "cannot read"),
    (["| closed-loop gain | at least 60 | 61 | dB | tt | 61 | 61 | met |"], HEADER, "names no row"),
    (["| open-loop gain | at least 60 | 61 | dB | tt | 61 | 61 |  |"], HEADER, "no status"),
])
def test_a_garbled_table_fails(tmp_path, lines, header, says):
    with pytest.raises(VerifyError, match=says):
        verify.read_table(table(tmp_path, *lines, header=header), SPECS)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(VerifyError, match="signoff wrote no table"):
        verify.read_table(tmp_path / "table.md", SPECS)


# UNMET LIST AND STATUS
def row(name, status, stretch=False):
    return Row(name, name, "at least 60", "59", "dB", "tt", status, stretch)


@pytest.mark.parametrize("rows, unmet, status", [
    ([row("dc_gain", "met"), row("ugf", "met")], [], 0),
    ([row("dc_gain", "met"), row("offset_sigma", "missed (stretch)", True)], ["offset_sigma"], 0),
    ([row("dc_gain", "missed"), row("ugf", "met")], ["dc_gain"], 1),
    ([row("ugf", "met"), row("dc_gain", "missed")], ["dc_gain"], 1),
    ([row("dc_gain", "not measured"), row("offset_sigma", "met (stretch)", True)], ["dc_gain"], 1),
])
def test_the_unmet_list_and_the_exit_status(capsys, monkeypatch, rows, unmet, status):
    def fake(*arguments, **options):
        return Result("signoff/fcota.toml", ["signoff sim"], [HEADER], rows, ["fdfcota:* next release"],
                      [("M1", "id", 1.25, 1.0, 0.25), ("M1", "gm", 1.0, 1.0, 0.0)])
    monkeypatch.setattr(verify, "verify", fake)
    assert cli.main(["verify", "fcota", "--corners", "tt"]) == status
    out = capsys.readouterr().out
    assert out.startswith("# generated by python3 -m empsize verify fcota --corners tt\n")
    listed = out.split("unmet at these corners")[1].split("signoff/pending")[0]
    assert sorted(line.split("|")[1].strip() for line in listed.splitlines() if line.startswith("| ")
                  and not line.startswith("| row")) == unmet
    assert "fdfcota:* next release" in out
    assert "| M1 | id | 1.25 | 1 | +25.0% * |" in out and "| M1 | gm | 1 | 1 | +0.0% |" in out


# THE LOAD OF THE SPEC FILE REACHES THE OTA BENCHES
def test_verify_at_4_pf_on_the_schematic(tmp_path, monkeypatch):
    root = project_copy(tmp_path)
    monkeypatch.setattr(verify, "ROOT", root)
    said = []
    result = verify.verify(FoldedCascode.from_design(Kit("sky130A")), ["tt"], 2, 7, schematic=True,
                           spec=str(CASES / "fcota_4pf.toml"),
                           jobs=os.cpu_count(), work="work", progress=said.append)
    ota, bias = result.commands
    assert "--at cload=4p" in ota and "loop" in ota and "bias" not in ota.split("--out")[0]
    assert "--at" not in bias and "bias startup biascard" in bias
    assert any("cload=4p" in line for line in said)
    deck = (root / "work" / "ota" / "spec" / "loop" / "tt_cload_4p_temp_27" / "run.sp").read_text()
    assert ".param cload=4p" in deck
    rows = {row.name: row for row in result.rows}
    # 15.9 MHz at 2 pF on this schematic; the output pole sets the unity-gain frequency, so about half at 4 pF
    assert 6 < float(rows["ugf"].worst) < 10
    assert "cload=4p" in rows["ugf"].where
    assert {"bias_gm_spread", "startup", "bias_gm_spread_cardtc"} <= set(rows)
    assert len(result.predictions) == 2 * 19
    assert (root / "work" / "predict" / "op.txt").is_file()


# SIGNOFF'S OWN FAILURES
def fake_signoff(tmp_path, monkeypatch, status, table=True):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    write = f"mkdir -p {tmp_path}/work/spec && printf '{HEADER}' > {tmp_path}/work/spec/table.md\n" if table else ""
    script.write_text(f"#!/bin/sh\necho 'loop tt temp=27: ngspice: Error: no convergence; see {tmp_path}/run.log'\n"
                      f"{write}exit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("status, table", [(2, True), (1, False), (0, False), (-9, True)])
def test_a_failed_signoff_call_fails_with_its_last_line(tmp_path, monkeypatch, status, table):
    fake_signoff(tmp_path, monkeypatch, status % 256, table)
    said = []
    with pytest.raises(VerifyError, match="see .*run.log"):
        verify.simulate("signoff/fcota.toml", ["loop"], tmp_path / "work", ["tt"], None, None, False, 2.0, None,
                        said.append)
    assert any("see" in line and "run.log" in line for line in said)


def test_a_failed_run_is_shown_with_its_log(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 1)
    said = []
    command, table = verify.simulate("signoff/fcota.toml", ["loop"], tmp_path / "work", ["tt"], 30, 7, False, 3.0, 4,
                                     said.append)
    assert command.endswith("--corner tt --samples 30 --seed 7 --at cload=3p -j 4")
    assert said[0] == f"verify: {command}" and f"see {tmp_path}/run.log" in said[1]
    assert table == tmp_path / "work" / "spec" / "table.md"


def test_progress_comes_line_by_line(tmp_path, monkeypatch):
    # The fake prints one line without a flush and waits, up to a count, for the progress to have shown it.
    # Like signoff it runs with -I, which ignores PYTHONUNBUFFERED.
    seen = tmp_path / "seen"
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f"""#!{sys.executable} -I
import os, time
print("loop tt temp=27: dc_gain_db=74")
for _ in range(400):
    if os.path.exists({str(seen)!r}):
        break
    time.sleep(0.025)
print("shown" if os.path.exists({str(seen)!r}) else "not shown")
os.makedirs({str(tmp_path / 'work' / 'spec')!r}, exist_ok=True)
open({str(tmp_path / 'work' / 'spec' / 'table.md')!r}, "w").write("")
""")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    said = []

    def progress(line):
        said.append(line)
        if "dc_gain_db" in line:
            seen.touch()
    verify.simulate("signoff/fcota.toml", ["loop"], tmp_path / "work", None, None, None, False, None, None, progress)
    assert said[1:] == ["loop tt temp=27: dc_gain_db=74", "shown"]


# SG13G2: NO LAYOUT, SO THE SCHEMATIC
def sg13g2_copy(tmp_path):
    """A root with the SG13G2 configuration and the committed SG13G2 netlists as the built ones."""
    root = project_copy(tmp_path, built=False)
    for cell in ("cgmbias", "fcota"):
        folder = root / "build" / "ihp-sg13g2" / cell
        folder.mkdir(parents=True)
        shutil.copy(ROOT / "views" / "ihp-sg13g2" / f"{cell}.spice", folder)
    return root


def recording_signoff(tmp_path, monkeypatch):
    """A signoff that records its arguments and writes a table without rows where --out points."""
    calls = tmp_path / "calls.txt"
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f"""#!{sys.executable} -I
import os, sys
arguments = sys.argv[1:]
open({str(calls)!r}, "a").write(" ".join(arguments) + "\\n")
out = arguments[arguments.index("--out") + 1]
os.makedirs(os.path.join(out, "spec"), exist_ok=True)
open(os.path.join(out, "spec", "table.md"), "w").write({HEADER!r})
""")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return calls


def test_sg13g2_runs_on_the_schematic_without_the_flag(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(verify, "ROOT", sg13g2_copy(tmp_path))
    calls = recording_signoff(tmp_path, monkeypatch)
    status = cli.main(["verify", "fcota", "--kit", "ihp-sg13g2", "--corners", "tt", "--mc", "2", "--seed", "7",
                       "--jobs", "2", "--work", "work"])
    captured = capsys.readouterr()
    commands = calls.read_text().splitlines()
    assert len(commands) == 2 and all("--schematic" in command for command in commands)
    assert all(command.startswith("sim signoff/fcota_sg13g2.toml ") for command in commands)
    assert "has no layout on ihp-sg13g2, so the benches run on the schematic" in captured.err
    assert "fcota on ihp-sg13g2, schematic (no layout on ihp-sg13g2 in this release" in captured.out

    # the boosted design point holds no predictions, so that part fails and says why
    assert "prediction check at tt, 27 C: FAILED" in captured.out
    assert "holds no [predicted] entries" in captured.out
    assert "| device | quantity |" not in captured.out
    assert status == 1


def test_sg13g2_needs_its_built_schematic(capsys, tmp_path, monkeypatch):
    root = sg13g2_copy(tmp_path)
    (root / "build" / "ihp-sg13g2" / "fcota" / "fcota.spice").unlink()
    monkeypatch.setattr(verify, "ROOT", root)
    said = fails(capsys, tmp_path, "--kit", "ihp-sg13g2")
    assert "fcota is not built: build/ihp-sg13g2/fcota/fcota.spice is missing" in said


def test_the_misses_over_the_limit_are_listed():
    result = Result("signoff/fcota.toml", predictions=[("MB", "id", 1.3, 1.0, 0.3), ("MBL", "gm", 1.0, 1.0, 0.0)])
    text = verify.report(result, Kit("ihp-sg13g2"), ["tt"], 2, 7, True, 0.2)
    assert "| MB | id | 1.3 | 1 | +30.0% * |" in text
    assert text.splitlines()[-1] == "misses over 20%: MB id (+30.0%)"
    assert not result.failed


def test_no_misses_say_none():
    result = Result("signoff/fcota.toml", predictions=[("MB", "id", 1.0, 1.0, 0.0)])
    text = verify.report(result, Kit("ihp-sg13g2"), ["tt"], 2, 7, True, 0.2)
    assert text.splitlines()[-1] == "misses over 20%: none"
