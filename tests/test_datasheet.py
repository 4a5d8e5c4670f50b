import re
import json
import shutil

import numpy as np
import pytest

from empsize import datasheet
from empsize.datasheet import (DatasheetError, Run, bias_gm, compare, greatest_swing, kit_of, loop_figures, margin,
                               noise_at, offset_samples, read_bode, read_steps, read_tempco, read_wrdata,
                               signoff_figure, slowest_step, spec_rows, spread_pct, supply, worst, worst_over_codes)
from empsize.results import TableError
from empsize.stamp import NAME, StampError, check
from empsize.verify import read_config

from conftest import ROOT
from stamp_tree import stamped, working_tree

SOURCE = ROOT / "tests" / "cases" / "datasheet"
CASES = SOURCE
CONFIG = str(SOURCE / "fcota.toml")
TREE = None                     # the working tree of the stamps, made with the cases
HEADER = "row,where,value,unit,netlist\n"
LOOP_CODES = (0, 5, 7)          # the cut loop case keeps the worst codes at tt and one other
BIAS_CODE = 7                   # the chosen code, the only one whose sweeps the case keeps
STEP_CODES = (0, 7)             # the slowest code at tt and 27 C and the fastest, each cut after 150 ns


@pytest.fixture(scope="module", autouse=True)
def signoff_names(tmp_path_factory):
    """The cases under signoff's file names, each stamped against a working tree of its own. The logs are
    committed as .log.txt, since no .log file is committed."""
    global CASES, CONFIG, TREE
    base = tmp_path_factory.mktemp("datasheet")
    folder = base / "cases"
    shutil.copytree(SOURCE, folder)
    for path in folder.rglob("*.log.txt"):
        path.rename(path.with_suffix(""))
    TREE = working_tree(base / "tree")
    for name in ("spec", "long", "offset"):
        stamped(folder / name, TREE)
    stamped(folder / "sg13g2" / "step", TREE, "signoff/fcota_sg13g2.toml")
    CASES, CONFIG = folder, str(folder / "fcota.toml")


def specs():
    return read_config(CONFIG)["specs"]


def spec_run(tmp_path, lines, name="spec", report=None):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    if report is not None:
        (folder / "report.json").write_text(report)
    return Run(name, f"signoff run {name}", folder)


def long_run():
    return Run("long", "signoff sim", CASES / "long")


# WORST AND MARGIN
def test_the_worst_of_a_min_row_is_the_least_in_both_orders():
    spec = {"min": 60}
    assert worst(spec, [(70.0, "a"), (65.0, "b")]) == (65.0, "b")
    assert worst(spec, [(65.0, "b"), (70.0, "a")]) == (65.0, "b")


def test_the_worst_of_a_max_row_is_the_greatest_in_both_orders():
    spec = {"max": 200}
    assert worst(spec, [(50.0, "a"), (80.0, "b")]) == (80.0, "b")
    assert worst(spec, [(80.0, "b"), (50.0, "a")]) == (80.0, "b")


def test_a_row_with_both_bounds_takes_the_value_nearest_either():
    spec = {"min": 0, "max": 10}
    assert worst(spec, [(5.0, "mid"), (9.5, "high"), (1.0, "low")]) == (9.5, "high")
    assert worst(spec, [(0.2, "low"), (9.5, "high")]) == (0.2, "low")


def test_a_value_just_past_each_limit_has_a_negative_margin():
    assert margin({"min": 60}, 59.999) == pytest.approx(-0.001)
    assert margin({"min": 60}, 60.001) == pytest.approx(0.001)
    assert margin({"max": 200}, 200.001) == pytest.approx(-0.001)
    assert margin({"max": 200}, 199.999) == pytest.approx(0.001)
    assert margin({"unit": "nV/rtHz"}, 500.0) is None


def test_no_values_fail():
    with pytest.raises(DatasheetError, match="no values"):
        worst({"min": 1}, [])


# SPECIFICATION TABLE
def test_every_row_of_the_configuration_gets_its_worst_and_margin():
    run = Run("spec", "signoff run", CASES / "spec")
    table = {entry["name"]: entry for entry in spec_rows(specs(), [run])}
    assert list(table) == list(specs())
    assert table["dc_gain"]["limit"] == "at least 60 dB"
    assert table["dc_gain"]["where"] == "ff_rhigh, -55 degC"
    assert (table["dc_gain"]["worst"], table["dc_gain"]["margin"]) == ("69.88", "+9.880")
    assert table["supply_current"]["where"] == "ss_rlow, 125 degC"
    assert (table["supply_current"]["worst"], table["supply_current"]["margin"]) == ("79.59", "+120.4")
    assert table["bias_gm_spread_mc"]["where"] == "tt, sample 14"
    assert table["offset_sigma"]["where"] == "tt, sigma of 30 samples"
    assert float(table["offset_sigma"]["margin"]) < 0 and table["offset_sigma"]["stretch"]
    assert table["input_noise_1k"]["margin"] == "" and table["input_noise_1k"]["limit"] == "no limit"
    assert table["area"]["where"] == "the bounding box of fcota"


def test_a_row_that_was_not_measured_fails(tmp_path):
    lines = (CASES / "spec" / "spec" / "values.csv").read_text().splitlines()[1:]
    run = spec_run(tmp_path, [line for line in lines if not line.startswith("ugf,")])
    with pytest.raises(DatasheetError, match="the row ugf was not measured"):
        spec_rows(specs(), [run])


def test_a_row_in_two_runs_fails(tmp_path):
    lines = (CASES / "spec" / "spec" / "values.csv").read_text().splitlines()[1:]
    first = spec_run(tmp_path, lines, "first")
    second = spec_run(tmp_path, ["ugf,ff temp=27,20,MHz,layout"], "second")
    with pytest.raises(DatasheetError, match="ugf was measured in more than one run"):
        spec_rows(specs(), [first, second])


@pytest.mark.parametrize("line", ["dc_gain,tt temp=27,seventy,dB,layout", "dc_gain,tt temp=27,70,dB",
                                  ",tt temp=27,70,dB,layout"])
def test_a_garbled_values_line_fails(tmp_path, line):
    with pytest.raises(TableError):
        spec_run(tmp_path, [line])


def test_the_worst_must_agree_with_signoffs_line(tmp_path):
    lines = (CASES / "spec" / "spec" / "values.csv").read_text().splitlines()[1:]
    report = (CASES / "spec" / "report.json").read_text()
    run = spec_run(tmp_path, lines, "agrees", report)
    assert spec_rows(specs(), [run])
    moved = [line.replace("ugf,ss temp=-55,12.3116", "ugf,ss temp=-55,11.3116") for line in lines]
    assert moved != lines
    run = spec_run(tmp_path, moved, "moved", report)
    with pytest.raises(DatasheetError, match="the worst of ugf"):
        spec_rows(specs(), [run])


# LOOP GAIN
def bode(gain_db=70.0, pole=1e3, poles=(3e7,)):
    frequency = np.logspace(0, 10, 1001)
    response = 10 ** (gain_db / 20) / (1 + 1j * frequency / pole)
    for other in poles:
        response /= 1 + 1j * frequency / other
    return {"frequency": frequency, "loop_db": 20 * np.log10(np.abs(response)),
            "loop_deg": np.degrees(np.unwrap(np.angle(response)))}


def test_a_two_pole_loop_reads_as_expected():
    figures = loop_figures(bode())
    assert figures["dc_gain"] == pytest.approx(70.0, abs=1e-3)
    unity = np.sqrt((np.sqrt(1 + 4 * (10 ** 3.5 * 1e3 / 3e7) ** 2) - 1) / 2) * 3e7
    assert figures["ugf"] == pytest.approx(unity / 1e6, rel=1e-3)
    assert figures["phase_margin"] == pytest.approx(180 - 90 - np.degrees(np.arctan(unity / 3e7)), abs=0.1)


def test_a_loop_that_never_reaches_unity_fails():
    with pytest.raises(DatasheetError, match="never falls through 0 dB"):
        loop_figures(bode(gain_db=-3.0))


def test_the_least_of_each_loop_figure_over_the_codes_in_both_orders():
    low = {"figures": {"dc_gain": 70.0, "ugf": 12.0, "phase_margin": 80.0}}
    high = {"figures": {"dc_gain": 72.0, "ugf": 11.0, "phase_margin": 75.0}}
    for curves in ({0: low, 1: high}, {1: high, 0: low}):
        assert worst_over_codes(curves) == {"dc_gain": (70.0, 0), "ugf": (11.0, 1), "phase_margin": (75.0, 1)}


def test_the_loop_case_agrees_with_signoff():
    run = long_run()
    curves = read_bode(run, "tt", LOOP_CODES)
    least = worst_over_codes(curves)
    for row, figure in (("dc_gain", "loop.dc_gain_db"), ("ugf", "loop.ugf_mhz"), ("phase_margin", "loop.pm_deg")):
        compare(row, "tt", least[row][0], signoff_figure(run, specs(), figure, "tt", 27.0))
    assert least["ugf"][1] == 5 and least["phase_margin"][1] == 0


def test_a_factor_of_two_or_a_swapped_sense_in_the_loop_fails():
    run = long_run()
    least = worst_over_codes(read_bode(run, "tt", LOOP_CODES))
    theirs = {row: signoff_figure(run, specs(), figure, "tt", 27.0)
              for row, figure in (("ugf", "loop.ugf_mhz"), ("phase_margin", "loop.pm_deg"), ("dc_gain", "loop.dc_gain_db"))}
    with pytest.raises(DatasheetError, match="ugf"):
        compare("ugf", "tt", least["ugf"][0] * 2, theirs["ugf"])
    with pytest.raises(DatasheetError, match="phase_margin"):
        compare("phase_margin", "tt", 180 - least["phase_margin"][0], theirs["phase_margin"])
    with pytest.raises(DatasheetError, match="dc_gain"):
        compare("dc_gain", "tt", least["dc_gain"][0] + 20 * np.log10(2), theirs["dc_gain"])


def test_a_missing_bode_file_fails(tmp_path):
    shutil.copytree(CASES / "long", tmp_path / "long")
    (tmp_path / "long" / "spec" / "loop" / "tt_temp_27" / "bode_5").unlink()
    with pytest.raises(DatasheetError, match="bode_5: no such file"):
        read_bode(Run("long", "signoff sim", tmp_path / "long"), "tt", LOOP_CODES)


@pytest.mark.parametrize("text, reason", [
    (" frequency loop_db loop_deg\n 1 70 -1\n 2 seventy -2\n", "cannot read"),
    (" frequency loop_db loop_deg\n 1 70 -1\n 2 70\n", "expected 3 finite numbers"),
    (" frequency loop_db loop_deg\n 1 70 -1\n 2 nan -2\n", "expected 3 finite numbers"),
    (" frequency loop_db\n 1 70\n 2 70\n", "the header"),
    (" frequency loop_db loop_deg\n 2 70 -1\n 1 70 -2\n", "does not rise"),
    (" frequency loop_db loop_deg\n 1 70 -1\n", "fewer than two"),
    ("", "the header"),
])
def test_a_garbled_wrdata_file_fails(tmp_path, text, reason):
    (tmp_path / "bode_0").write_text(text)
    with pytest.raises(DatasheetError, match=reason):
        read_wrdata(tmp_path / "bode_0", ("frequency", "loop_db", "loop_deg"))


# GAIN OVER TEMPERATURE
def tempco_log():
    return CASES / "long" / "spec" / "tempco" / "tt" / "run.log"


def test_the_greatest_swing_over_the_codes_in_both_orders():
    flat, steep = np.array([70.0, 70.5, 70.2]), np.array([70.0, 72.0, 71.0])
    assert greatest_swing({0: flat, 1: steep}) == (2.0, 1)
    assert greatest_swing({1: steep, 0: flat}) == (2.0, 1)


def test_the_tempco_case_agrees_with_signoff():
    gains = read_tempco(tempco_log())
    assert len(gains) == 8 and all(len(curve) == 37 for curve in gains.values())
    swing, _ = greatest_swing(gains)
    compare("gain_variation", "tt", swing, signoff_figure(long_run(), specs(), "tempco.gain_var_db", "tt"))
    with pytest.raises(DatasheetError, match="gain_variation"):
        compare("gain_variation", "tt", swing * 2, signoff_figure(long_run(), specs(), "tempco.gain_var_db", "tt"))


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("code 3 at 25 C:", "code 3 at 25 C: x"), "cannot read"),
    (lambda text: text.replace("code 3 at 25 C:", "code 3 at 25C:"), "cannot read"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("code 6 at 90 C")),
     "no gain of code 6 at 90 C"),
    (lambda text: text + "code 2 at 40 C: 70.0 dB\n", "appears twice"),
    (lambda text: text + "code 9 at 40 C: 70.0 dB\n", "codes \\[9\\]"),
])
def test_a_garbled_or_short_tempco_log_fails(tmp_path, change, reason):
    path = tmp_path / "run.log"
    path.write_text(change(tempco_log().read_text()))
    with pytest.raises(DatasheetError, match=reason):
        read_tempco(path)


# BIAS GM
def bias_folder():
    return CASES / "long" / "spec" / "bias" / "tt"


def test_the_bias_case_agrees_with_signoff():
    gm = bias_gm(bias_folder(), 1.8, (BIAS_CODE,))
    assert 10 < gm[BIAS_CODE].mean() < 1000
    compare("bias_gm_spread", "tt", spread_pct(gm[BIAS_CODE]),
            signoff_figure(long_run(), specs(), "bias.gm_spread_pct", "tt"))


def test_swapped_gate_steps_fail(tmp_path):
    for side, other in (("plus", "minus"), ("minus", "plus")):
        for direction in ("up", "down"):
            shutil.copy(bias_folder() / f"{side}_{direction}_{BIAS_CODE}", tmp_path / f"{other}_{direction}_{BIAS_CODE}")
    gm = bias_gm(tmp_path, 1.8, (BIAS_CODE,))
    with pytest.raises(DatasheetError, match="not positive"):
        spread_pct(gm[BIAS_CODE])


def test_a_missing_sweep_fails(tmp_path):
    shutil.copytree(bias_folder(), tmp_path / "tt")
    (tmp_path / "tt" / f"minus_down_{BIAS_CODE}").unlink()
    with pytest.raises(DatasheetError, match="no sweep file"):
        bias_gm(tmp_path / "tt", 1.8, (BIAS_CODE,))


# NOISE
def spectrum():
    return read_wrdata(CASES / "long" / "spec" / "noise" / "tt" / "noise_spectrum", ("frequency", "input_nv", "output_nv"))


def test_the_noise_case_agrees_with_signoff():
    theirs = signoff_figure(long_run(), specs(), "noise.vn_1k_nv", "tt")
    compare("input_noise_1k", "tt", noise_at(spectrum()), theirs)
    with pytest.raises(DatasheetError, match="input_noise_1k"):
        compare("input_noise_1k", "tt", noise_at(spectrum()) * 2, theirs)


def test_a_spectrum_without_1_khz_fails():
    data = spectrum()
    keep = np.abs(data["frequency"] / 1e3 - 1) > 1e-3
    with pytest.raises(DatasheetError, match="0 points at 1000 Hz"):
        noise_at({name: values[keep] for name, values in data.items()})


# OFFSET SAMPLES
def offset_run(folder=None):
    return Run("offset", "signoff sim signoff/fcota.toml offset", folder or CASES / "offset")


def test_the_offset_case_agrees_with_signoff():
    samples, sigma = offset_samples(offset_run())
    assert sorted(samples) == list(range(1, 31))
    compare("offset_sigma", "tt", float(np.std(list(samples.values()), ddof=1)), sigma)
    with pytest.raises(DatasheetError, match="offset_sigma"):
        compare("offset_sigma", "tt", float(np.std(list(samples.values()), ddof=0)), sigma)


def test_a_missing_or_garbled_sample_fails(tmp_path):
    shutil.copytree(CASES / "offset", tmp_path / "missing")
    shutil.rmtree(tmp_path / "missing" / "spec" / "offset" / "tt_sample_17")
    with pytest.raises(DatasheetError, match="29 sample folders"):
        offset_samples(offset_run(tmp_path / "missing"))
    shutil.copytree(CASES / "offset", tmp_path / "garbled")
    (tmp_path / "garbled" / "spec" / "offset" / "tt_sample_4" / "run.log").write_text("vos_mv = failed\n")
    with pytest.raises(DatasheetError, match="not a number"):
        offset_samples(offset_run(tmp_path / "garbled"))
    (tmp_path / "garbled" / "spec" / "offset" / "tt_sample_4" / "run.log").write_text("vos_mv = 1\nvos_mv = 2\n")
    with pytest.raises(DatasheetError, match="2 lines"):
        offset_samples(offset_run(tmp_path / "garbled"))


# TOLERANCES
def test_each_tolerance_just_inside_and_just_past():
    assert compare("dc_gain", "tt", 70.049, 70.0)
    with pytest.raises(DatasheetError):
        compare("dc_gain", "tt", 70.051, 70.0)
    with pytest.raises(DatasheetError):
        compare("dc_gain", "tt", 69.949, 70.0)
    assert compare("ugf", "tt", 10.049, 10.0)
    with pytest.raises(DatasheetError):
        compare("ugf", "tt", 10.051, 10.0)
    with pytest.raises(DatasheetError):
        compare("ugf", "tt", 9.949, 10.0)


# THE COMMAND
def full_case(tmp_path):
    """The cut case filled out to every code and corner by copies, so that the command reads all it needs."""
    shutil.copytree(CASES, tmp_path / "cases")
    long = tmp_path / "cases" / "long" / "spec"
    for corner in ("tt", "ss", "ff"):
        folder = long / "loop" / f"{corner}_temp_27"
        folder.mkdir(exist_ok=True)
        for code in range(8):
            source = long / "loop" / "tt_temp_27" / f"bode_{code if code in LOOP_CODES else 7}"
            if not (folder / f"bode_{code}").exists():
                shutil.copy(source, folder / f"bode_{code}")
    values = long.parent / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    lines += [line.replace("tt temp=27", f"{corner} temp=27") for corner in ("ss", "ff") for line in lines
              if "tt temp=27" in line]
    values.write_text("\n".join(lines) + "\n")
    for code in range(8):
        for name in ("plus_up", "plus_down", "minus_up", "minus_down"):
            target = long / "bias" / "tt" / f"{name}_{code}"
            if not target.exists():
                shutil.copy(long / "bias" / "tt" / f"{name}_{BIAS_CODE}", target)
    return tmp_path / "cases"


def arguments(cases, out):
    return ["fcota", "--config", CONFIG, "--spec", "spec", "signoff run", str(cases / "spec"),
            "--long", "long", "signoff sim", str(cases / "long"),
            "--samples", "offset", "signoff sim offset", str(cases / "offset"), "--out", str(out)]


def test_the_command_writes_the_datasheet_and_its_figures(tmp_path):
    cases = full_case(tmp_path)
    out = tmp_path / "doc" / "datasheet_fcota.rst"
    assert datasheet.main(arguments(cases, out), TREE) == 0
    text = out.read_text()
    assert text.splitlines()[0] == (f".. generated by python3 -m empsize.datasheet fcota --config {CONFIG} "
                                    f"--spec 'spec' 'signoff run' {cases / 'spec'} --long 'long' 'signoff sim' "
                                    f"{cases / 'long'} --samples 'offset' 'signoff sim offset' {cases / 'offset'} "
                                    f"--out {out}")
    figures = sorted(path.name for path in (tmp_path / "doc" / "figures").iterdir())
    assert figures == [f"datasheet_fcota_{name}.png" for name in ("bias_gm", "bode", "gain_temperature", "noise",
                                                                   "offset")]
    for name in figures:
        assert f".. figure:: figures/{name}" in text
    assert text.count("Made from the run") == 5
    assert "``SIGNOFF PASS``" in text
    commit = json.loads((cases / "spec" / NAME).read_text())["commit"][:7]
    assert f"folder ``{cases / 'spec'}``, commit {commit})." in text
    assert text.count(f", commit {commit}).") == 6


@pytest.mark.parametrize("missing", ["long/spec/noise/tt/noise_spectrum", "offset/spec/offset/tt_sample_30/run.log",
                                     "long/spec/bias/tt/post.log", "spec/spec/values.csv"])
def test_nothing_is_written_when_an_input_is_missing(tmp_path, missing):
    cases = full_case(tmp_path)
    (cases / missing).unlink()
    out = tmp_path / "doc" / "datasheet_fcota.rst"
    assert datasheet.main(arguments(cases, out), TREE) == 2
    assert not (tmp_path / "doc").exists()


def test_a_disagreeing_waveform_stops_the_command(tmp_path):
    cases = full_case(tmp_path)
    values = cases / "long" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("input_noise_1k,tt,", "input_noise_1k,tt,1"))
    out = tmp_path / "doc" / "datasheet_fcota.rst"
    assert datasheet.main(arguments(cases, out), TREE) == 2
    assert not (tmp_path / "doc").exists()


# STAMPS
def refusal(tmp_path, cases, capsys):
    out = tmp_path / "doc" / "datasheet_fcota.rst"
    capsys.readouterr()
    assert datasheet.main(arguments(cases, out), TREE) == 1
    assert not (tmp_path / "doc").exists()
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    return lines[0]


@pytest.mark.parametrize("name", ["build/fcota/fcota.spice", "benches/common/noise.sp"])
def test_a_run_made_on_another_design_is_refused(tmp_path, capsys, name):
    cases = full_case(tmp_path)
    tree = working_tree(tmp_path / "tree")
    for folder in ("spec", "long", "offset"):
        stamped(cases / folder, tree)
    out = tmp_path / "doc" / "datasheet_fcota.rst"
    assert datasheet.main(arguments(cases, out), tree) == 0
    out.unlink()
    changed = bytearray((tree / name).read_bytes())
    changed[0] ^= 0x01
    (tree / name).write_bytes(bytes(changed))
    capsys.readouterr()
    assert datasheet.main(arguments(cases, out), tree) == 1
    assert not out.exists()
    assert capsys.readouterr().err.splitlines() == [f"datasheet: {cases / 'spec'}: {name} differs from the stamp"]


@pytest.mark.parametrize("folder", ["spec", "long", "offset"])
def test_a_run_without_a_stamp_is_refused(tmp_path, capsys, folder):
    cases = full_case(tmp_path)
    (cases / folder / NAME).unlink()
    assert refusal(tmp_path, cases, capsys).startswith(f"datasheet: {cases / folder}: no stamp ({NAME})")


def test_a_garbled_stamp_is_refused(tmp_path, capsys):
    cases = full_case(tmp_path)
    (cases / "offset" / NAME).write_text('{"format": 1, "inputs": ')
    assert refusal(tmp_path, cases, capsys).startswith(f"datasheet: {cases / 'offset'}: garbled stamp")


def test_a_run_whose_command_sets_other_decks_is_refused(tmp_path, capsys):
    cases = full_case(tmp_path)
    out = tmp_path / "doc" / "datasheet_fcota.rst"
    words = arguments(cases, out)
    words[words.index("signoff sim")] = "signoff sim signoff/fcota.toml -D benches=benches/long"
    assert datasheet.main(words, TREE) == 1
    assert not (tmp_path / "doc").exists()
    assert "the command sets {'benches': 'benches/long'}, the stamp no -D" in capsys.readouterr().err


def test_a_figure_just_past_its_limit_shows_a_negative_margin(tmp_path):
    rows = {"gain": {"min": 60, "unit": "dB"}, "current": {"max": 200, "unit": "uA"}}
    run = spec_run(tmp_path, ["gain,tt temp=27,60.5,dB,layout", "gain,ss temp=27,59.999,dB,layout",
                              "current,tt temp=27,200.001,uA,layout", "current,ss temp=27,150,uA,layout"])
    table = {entry["name"]: entry for entry in spec_rows(rows, [run])}
    for name, where in (("gain", "ss, 27 degC"), ("current", "tt, 27 degC")):
        assert table[name]["where"] == where
        assert table[name]["margin"].startswith("-") and float(table[name]["margin"]) == pytest.approx(-0.001)


def test_a_garbled_signoff_line_fails(tmp_path):
    lines = (CASES / "spec" / "spec" / "values.csv").read_text().splitlines()[1:]
    report = (CASES / "spec" / "report.json").read_text().replace('"text": "12.3116 MHz', '"text": "about 12.3116 MHz')
    run = spec_run(tmp_path, lines, "garbled", report)
    with pytest.raises(DatasheetError, match="cannot read a value"):
        spec_rows(specs(), [run])


def test_a_row_missing_from_signoffs_report_fails(tmp_path):
    lines = (CASES / "spec" / "spec" / "values.csv").read_text().splitlines()[1:]
    report = (CASES / "spec" / "report.json").read_text().replace('"name": "startup"', '"name": "start"')
    run = spec_run(tmp_path, lines, "short", report)
    with pytest.raises(DatasheetError, match="no line for the row startup"):
        spec_rows(specs(), [run])


def test_each_bench_must_come_from_exactly_one_run(tmp_path):
    lines = ["dc_gain,tt temp=27,70,dB,layout"]
    first, second = spec_run(tmp_path, lines, "first"), spec_run(tmp_path, lines, "second")
    with pytest.raises(DatasheetError, match="no run of the bench loop"):
        datasheet.run_of([first, second], "loop")
    for run in (first, second):
        (run.folder / "spec" / "loop").mkdir()
    with pytest.raises(DatasheetError, match="the bench loop was run in both"):
        datasheet.run_of([first, second], "loop")


# SG13G2
def sg13g2_config():
    return str(CASES / "sg13g2" / "fcota.toml")


def step_run(folder=None):
    return Run("step", "signoff run -j 2 signoff/fcota_sg13g2.toml", folder or CASES / "sg13g2" / "step")


def test_the_kit_and_supply_come_from_the_configuration(tmp_path):
    assert kit_of(sg13g2_config()) == "ihp-sg13g2" and supply(sg13g2_config(), "tt") == 1.2
    assert kit_of(CONFIG) == "sky130A" and supply(CONFIG, "tt") == 1.8
    assert kit_of(ROOT / "signoff" / "fcota_sg13g2.toml") == "ihp-sg13g2"
    assert kit_of(ROOT / "signoff" / "fcota.toml") == "sky130A"
    for text, reason in (("", "0 kits named"), ('kit = "nokit"\n', "the kit 'nokit' is not one of"),
                         ("kit = [", "cannot read")):
        (tmp_path / "fcota.toml").write_text(text)
        with pytest.raises(DatasheetError, match=reason):
            kit_of(tmp_path / "fcota.toml")


def test_the_sg13g2_step_run_is_stamped_for_its_own_configuration():
    folder = CASES / "sg13g2" / "step"
    assert check(folder, "signoff run -j 2 signoff/fcota_sg13g2.toml", TREE)["config"] == "signoff/fcota_sg13g2.toml"
    with pytest.raises(StampError, match="the stamp is of signoff/fcota_sg13g2.toml"):
        check(folder, "signoff run signoff/fcota.toml", TREE)


def test_the_long_sg13g2_tops_are_inputs_of_a_run_that_selects_them(tmp_path):
    shutil.copytree(CASES / "sg13g2" / "step", tmp_path / "long")
    stamped(tmp_path / "long", TREE, "signoff/fcota_sg13g2.toml", {"benches": "benches/ihp-sg13g2/long"})
    command = "signoff sim signoff/fcota_sg13g2.toml loop -D benches=benches/ihp-sg13g2/long"
    inputs = check(tmp_path / "long", command, TREE)["inputs"]
    for name in ("loop", "tempco", "noise"):
        assert f"benches/ihp-sg13g2/long/{name}.sp" in inputs and f"benches/common/long/{name}.sp" in inputs
    assert "benches/ihp-sg13g2/loop.sp" not in inputs and "benches/ihp-sg13g2/step.sp" in inputs


def test_the_step_case_agrees_with_signoff():
    run = step_run()
    waves = read_steps(run, "tt", codes=STEP_CODES)
    slowest = slowest_step(waves)
    specs = read_config(sg13g2_config())["specs"]
    theirs = signoff_figure(run, specs, "step.settling_ns", "tt", 27.0)
    assert slowest[1] == 0 and theirs == 37.3481
    compare("settling_time", "tt", slowest[0], theirs)
    assert waves[0]["figures"]["step"] == pytest.approx(10.0, rel=1e-6)
    assert waves[0]["figures"]["overshoot"] == pytest.approx(0.780836, rel=1e-5)


def test_the_settling_tolerance_just_inside_and_just_past():
    slowest = slowest_step(read_steps(step_run(), "tt", codes=STEP_CODES))[0]
    assert compare("settling_time", "tt", slowest, slowest * (1 + 0.99e-4))
    assert compare("settling_time", "tt", slowest, slowest * (1 - 0.99e-4))
    for factor in (1 + 1.01e-4, 1 - 1.01e-4, 2, 0.5):
        with pytest.raises(DatasheetError, match="settling_time"):
            compare("settling_time", "tt", slowest, slowest * factor)


def test_a_missing_or_garbled_step_waveform_fails(tmp_path):
    shutil.copytree(CASES / "sg13g2" / "step", tmp_path / "step")
    folder = tmp_path / "step" / "spec" / "step" / "tt_temp_27"
    (folder / "step_7").unlink()
    with pytest.raises(DatasheetError, match="step_7: no such file"):
        read_steps(step_run(tmp_path / "step"), "tt", codes=STEP_CODES)
    lines = (folder / "step_0").read_text().splitlines()
    (folder / "step_0").write_text("\n".join(lines[:1] + [line.replace("e-", "e+") for line in lines[1:]]) + "\n")
    with pytest.raises(DatasheetError, match="step_0: "):
        read_steps(step_run(tmp_path / "step"), "tt", codes=(0,))
    (folder / "step_0").write_text(lines[0] + "\n")
    with pytest.raises(DatasheetError, match="fewer than two"):
        read_steps(step_run(tmp_path / "step"), "tt", codes=(0,))


def test_a_step_run_without_its_waveform_folder_fails(tmp_path):
    shutil.copytree(CASES / "sg13g2" / "step", tmp_path / "step")
    shutil.rmtree(tmp_path / "step" / "spec" / "step")
    with pytest.raises(DatasheetError, match="no run of the bench step"):
        datasheet.run_of([step_run(tmp_path / "step")], "step")


def schematic_report(lines):
    items = [{"name": name, "text": text} for name, text in lines.items() if not name.startswith("stretch ")]
    notes = [name for name in lines if name.startswith("stretch ")]
    return json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": items, "notes": notes}}})


def test_a_row_held_on_the_schematic_is_checked_against_its_schematic_item(tmp_path):
    rows = {"gain": {"min": 60, "unit": "dB"}}
    lines = ["gain,tt temp=27,73.1182,dB,schematic", "gain,ss temp=27,60.0611,dB,schematic"]
    report = {"gain": "fcota has no layout yet; met on the schematic",
              "gain/schematic": "60.0611 dB (at least 60) at ss temp=27; 2 values from 60.061 to 73.118"}
    table = spec_rows(rows, [spec_run(tmp_path, lines, "held", schematic_report(report))])
    assert (table[0]["worst"], table[0]["where"]) == ("60.06", "ss, 27 degC")
    report["gain/schematic"] = report["gain/schematic"].replace("60.0611 dB", "61.0611 dB")
    with pytest.raises(DatasheetError, match="the worst of gain is 60.0611 here and 61.0611"):
        spec_rows(rows, [spec_run(tmp_path, lines, "moved", schematic_report(report))])
    del report["gain/schematic"]
    with pytest.raises(DatasheetError, match="cannot read a value"):
        spec_rows(rows, [spec_run(tmp_path, lines, "bare", schematic_report(report))])


def test_a_row_is_left_unmeasured_only_when_signoff_says_why(tmp_path):
    rows = {"gain": {"min": 60, "unit": "dB"}, "area": {"max": 5000, "unit": "um^2", "stretch": True}}
    lines = ["gain,tt temp=27,70,dB,schematic"]
    report = {"gain/schematic": "70 dB (at least 60) at tt temp=27", "gain": "met on the schematic",
              "stretch row area, not measured: fcota has no layout yet": ""}
    table = {entry["name"]: entry for entry in spec_rows(rows, [spec_run(tmp_path, lines, "said",
                                                                         schematic_report(report))])}
    assert (table["area"]["worst"], table["area"]["where"], table["area"]["measured"]) == \
        ("not measured", "fcota has no layout yet", False)
    assert "none" in datasheet.spec_tables(list(table.values()))[1]
    del report["stretch row area, not measured: fcota has no layout yet"]
    with pytest.raises(DatasheetError, match="the row area was not measured"):
        spec_rows(rows, [spec_run(tmp_path, lines, "silent", schematic_report(report))])


# FIGURE OF MERIT
def test_the_figure_of_merit_against_a_hand_calculation(tmp_path):
    run = spec_run(tmp_path, ["ugf,tt temp=27,10,MHz,layout", "supply_current,tt temp=27,100,uA,layout",
                              "ugf,ss temp=27,5,MHz,layout", "supply_current,ss temp=27,200,uA,layout"])
    # 10 MHz x 2 pF / 0.1 mA, and a corner with half the UGF at twice the current
    assert datasheet.figure_of_merit(run, specs(), 2.0, "tt", 27) == pytest.approx(200.0)
    assert datasheet.figure_of_merit(run, specs(), 2.0, "ss", 27) == pytest.approx(50.0)


def test_the_figure_of_merit_of_the_case_at_the_worst_dc_gain():
    run = Run("spec", "signoff run", CASES / "spec")
    table = {entry["name"]: entry for entry in spec_rows(specs(), [run], datasheet.merit_at(run, specs(), 2.0))}
    found = {}
    for line in (CASES / "spec" / "spec" / "values.csv").read_text().splitlines()[1:]:
        row, where, value = line.split(",")[:3]
        if row in ("ugf", "supply_current") and where == "ff_rhigh temp=-55":
            found[row] = float(value)
    assert table["dc_gain"]["where"] == "ff_rhigh, -55 degC"
    assert table["dc_gain"]["merit"] == pytest.approx(found["ugf"] * 2.0 / (found["supply_current"] / 1e3))
    # no single corner and temperature: a spread over temperature, a sample, a sigma
    assert table["bias_gm_spread"]["merit"] is None
    assert table["bias_gm_spread_mc"]["merit"] is None
    assert table["offset_sigma"]["merit"] is None


@pytest.mark.parametrize("lines, load, says", [
    (["ugf,tt temp=27,10,MHz,layout"], 2.0, "no value of loop.idd_ua at tt, 27 degC"),
    (["ugf,tt temp=27,10,MHz,layout", "supply_current,tt temp=27,0,uA,layout"], 2.0, "gives 10.0 MHz and 0.0 uA"),
    (["ugf,tt temp=27,10,MHz,layout", "supply_current,tt temp=27,100,uA,layout"], 0.0, "a load of 0.0 pF"),
])
def test_a_figure_of_merit_without_its_inputs_fails(tmp_path, lines, load, says):
    with pytest.raises(DatasheetError, match=re.escape(says)):
        datasheet.figure_of_merit(spec_run(tmp_path, lines), specs(), load, "tt", 27)


def test_a_temperature_past_the_loop_rows_has_no_figure_of_merit(tmp_path):
    run = spec_run(tmp_path, ["ugf,tt temp=27,10,MHz,layout", "supply_current,tt temp=27,100,uA,layout"])
    merit = datasheet.merit_at(run, specs(), 2.0)
    assert merit("tt", 27, None) == pytest.approx(200.0)
    assert merit("tt", 225, None) is None and merit("tt", 27, 14) is None and merit("tt", None, None) is None


@pytest.mark.parametrize("text, says", [
    (".param cload=2p\n", None), (".param cload=2p\n.param cload=2p\n", None),
    ("", "0 lines '.param cload=Np', not one cload"),
    (".param cload=2p\n.param cload=3p\n", "2 lines '.param cload=Np', not one cload"),
    (".param cload=2f\n", "0 lines"),
])
def test_a_deck_gives_one_load(tmp_path, text, says):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    if says is None:
        assert datasheet.deck_load(deck) == 2.0
    else:
        with pytest.raises(DatasheetError, match=re.escape(says)):
            datasheet.deck_load(deck)


def test_a_deck_gives_one_code(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param code=5\n")
    assert datasheet.deck_code(deck) == 5
    deck.write_text(".param code=5\n.param code=3\n")
    with pytest.raises(DatasheetError, match="not one code"):
        datasheet.deck_code(deck)
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.deck_code(tmp_path / "none.sp")
