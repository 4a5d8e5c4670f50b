import json
import os
import re
import shutil
import subprocess
import sys

from conftest import ROOT
from empsize import Kit, nodeset
from empsize.blocks.cgmbias import ConstantGmBias
from empsize.blocks.fcota import FoldedCascode
from test_build import copy_project


def readme_example():
    blocks = re.findall(r"```python\n(.*?)```", (ROOT / "README.md").read_text(), re.S)
    assert len(blocks) == 1, "the README holds one Python example"
    return blocks[0]


def test_the_readme_example_runs_from_another_folder(tmp_path):
    # A copy of the project whose build/ holds the small transistor tables of the tests and, as the built views,
    # the committed netlists, so that the example runs without make lut and make.
    copy = tmp_path / "project"
    copy_project(copy)
    shutil.copytree(ROOT / "tests" / "cases" / "lut", copy / "build" / "lut")
    for cell in ("cgmbias", "fcota"):
        (copy / "build" / cell).mkdir(parents=True)
        shutil.copy(ROOT / "views" / "sky130A" / f"{cell}.spice", copy / "build" / cell)
    nodeset.write(FoldedCascode.from_design(Kit("sky130A")), copy / "build" / "fcota", "tests/test_api.py")
    nodeset.write(ConstantGmBias.from_design(Kit("sky130A")), copy / "build" / "cgmbias", "tests/test_api.py")
    for block in (ConstantGmBias, FoldedCascode):
        design = block.from_design(Kit("ihp-sg13g2"))
        folder = copy / "build" / "ihp-sg13g2" / design.cell().name
        folder.mkdir(parents=True)
        shutil.copy(ROOT / "views" / "ihp-sg13g2" / f"{design.cell().name}.spice", folder)
        nodeset.write(design, folder, "tests/test_api.py")
    script = tmp_path / "elsewhere" / "example.py"
    script.parent.mkdir()
    script.write_text(f"import os\nos.chdir({str(copy)!r})\n" + readme_example())
    environment = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, str(script)], cwd=script.parent, capture_output=True, text=True,
                          env=environment)
    assert done.returncode == 0, done.stderr[-3000:]
    lines = done.stdout.splitlines()

    # size: the report's figures and the sized devices
    ugf, total = (float(word) for word in lines[0].split())
    assert ugf >= 14.0 and 45e-6 <= total <= 105e-6
    # emit: the three views and the nodeset of the benches
    assert sorted(path.name for path in (copy / "build" / "api" / "fcota").iterdir()) == \
        ["fcota.gds", "fcota.lef", "fcota.spice", "fcota_nodeset.spice"]
    # verify: signoff's rows of both calls, and the unmet list as a list
    assert "('dc_gain', " in lines[1] and "('startup', " in lines[1]
    # trim: one row a code
    assert lines[2] == str(list(range(8)))
    assert json.loads((copy / "build" / "trim" / "sky130A" / "cgmbias.json").read_text())["bits"] == 3

    # SG13G2: the sizer's line, the netlist and nodeset alone, and verify on the schematic with the failed check
    assert lines[3].startswith("output resistance: no NMOS side gives both 63 dB")
    assert sorted(path.name for path in (copy / "build" / "api" / "fcota_sg13g2").iterdir()) == \
        ["fcota.spice", "fcota_nodeset.spice"]
    assert "'dc_gain'" in lines[4] and "'startup'" in lines[4] and " True " in lines[4]
    assert "holds no [predicted] entries" in lines[4]
