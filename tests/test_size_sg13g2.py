import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from empsize import Kit
from empsize.blocks.fcota import ROLES, FoldedCascode
from empsize.cell import SizeError
from empsize.sizing import Devices, read_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "fcota_sg13g2.toml"
TABLES = ROOT / "tests" / "cases" / "lut"


def size_command(tmp_path, spec=SPEC):
    out = tmp_path / "fcota.toml"
    done = subprocess.run([sys.executable, "-m", "empsize", "size", "fcota", "--kit", "ihp-sg13g2", "--spec", str(spec),
                           "--tables", str(TABLES), "--out", str(out), "--work", str(tmp_path / "work"), "--no-predict",
                           "--jobs", "2"], capture_output=True, text=True, cwd=ROOT)
    return done, out


# SIZING ON THE SMALL TABLES
def test_design_point_from_the_small_tables(tmp_path):
    done, out = size_command(tmp_path)
    assert done.returncode == 0, done.stderr
    assert set(tomllib.loads(out.read_text())["mos"]) == set(ROLES)


def test_command_and_api_take_the_same_step(tmp_path):
    done, out = size_command(tmp_path)
    design = FoldedCascode(kit=Kit("ihp-sg13g2"), vdd=1.2)
    try:
        design.size(read_spec(SPEC), tables=TABLES, folder=tmp_path / "api", jobs=2)
    except SizeError as error:
        assert done.returncode == 2 and not out.exists()
        assert done.stderr.strip() == f"empsize: {error}"
    else:
        assert done.returncode == 0, done.stderr
        assert tomllib.loads(out.read_text())["mos"] == {role: vars(size) for role, size in design.mos.items()}


def test_tables_are_read_by_the_kit_device_names():
    devices = Devices(Kit("ihp-sg13g2"), TABLES)
    assert devices.table("nfet", "ss").meta["device"] == "sg13_lv_nmos"
    assert devices.table("pfet", "ff").meta["device"] == "sg13_lv_pmos"


# WRONG INPUTS
def test_spec_for_another_supply_fails(tmp_path):
    with pytest.raises(SizeError, match="specification is for 1.2 V, the design for 1.8 V"):
        FoldedCascode(kit=Kit("ihp-sg13g2"), vdd=1.8).size(read_spec(SPEC), tables=TABLES, folder=tmp_path)


def test_spec_without_levels_fails(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text(SPEC.read_text().split("[levels]")[0])
    done, out = size_command(tmp_path, spec)
    assert done.returncode == 2 and "no levels.input_vds" in done.stderr and not out.exists()


def test_level_outside_the_supply_fails(tmp_path):
    text = SPEC.read_text()
    line = next(item for item in text.splitlines() if item.startswith("fold_drop ="))
    spec = tmp_path / "spec.toml"
    spec.write_text(text.replace(line, "fold_drop = 1.5"))
    done, out = size_command(tmp_path, spec)
    assert done.returncode == 2 and "levels.fold_drop = 1.5 V is outside the supply" in done.stderr
    assert not out.exists()
