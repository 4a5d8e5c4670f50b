# empsize

empsize sizes op-amps by the gm/ID method on SKY130 (sky130A, 1.8 V) and IHP SG13G2 (1.2 V), biases them from a
trimmable constant-gm reference, and proves every block with ngspice on its extracted layout. The tool and the
circuits are one product: the Python package writes the netlist, GDS and LEF of each cell from one description,
and the machine's sign-off command judges the layout, the extracted netlist and every row of the specification.

The first block is `fcota`, a single-ended folded-cascode OTA with an NMOS input pair, sized by the tool from
its own transistor tables (`doc/fcota.rst`). Its bias is the cell `cgmbias`, drawn whole on SKY130. It is a
beta-multiplier (M2 four times M1, Rb in the source of M2) whose Rb is a series string of `res_xhigh_po` and
`res_high_po`. A 3-bit trim moves resistance between the two materials at constant total, so the code sets the
temperature coefficient of Rb and with it the drift of the bias gm. The design, the study behind it and its
figures are in `doc/cgmbias.rst`, and the placement of the trim range and the thesis equations against
simulation in `doc/constant_gm_study.rst`.

| Port of fcota | Direction | Function |
| --- | --- | --- |
| VDD, VSS | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |
| INP, INN | input | differential input, common mode at VDD/2 |
| OUT | output | single-ended output, 2 pF load |
| TRIM0, TRIM1, TRIM2 | input | trim code, passed to cgmbias |

| Port of cgmbias | Direction | Function |
| --- | --- | --- |
| VDD, VSS | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |
| TRIM0, TRIM1, TRIM2 | input | trim code, tied to VDD or VSS |
| NBIAS | output | gate of NMOS current sources |
| PBIAS | output | gate of PMOS current sources |
| NCAS, PCAS | output | cascode gates |

## Sign-off

Sign-off is the command `signoff`, installed on the machine. The project configures it in `signoff/fcota.toml`,
which includes the locked specification `signoff/fcota.limits.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, the
list of rows, checks and parts not met or not built yet. CI prints that list and `tests/known_misses.toml`.

## Set-up and use

The machine needs ngspice 45, Magic 8.3, netgen, KLayout 0.30, GNU make, Python 3.11 and `signoff`, with the
kits under `$PDK_ROOT`. On a fresh machine two commands do all the set-up:

```
make signoff    # main job: virtual environment, views from source, signoff run on them
make test       # the tests
```

Both create `.venv` with the packages of `requirements.txt` (numpy, scipy, gdstk, klayout, jinja2, spicelib,
matplotlib and pillow for the plots of the documents, and pytest, all served by PyPI, so none stands in for
another), write `.venv/bin/empsize`, which runs this clone's package, and put the clone on the environment's path
(`empsize-clone.pth`), so that `import empsize` works from any folder. After `source .venv/bin/activate` the
commands run as typed below (`empsize trim ...`, `empsize emit ...`). The project itself is not installed in the
environment: make, the benches and every fault build call `python3 -m empsize` from the project root, whose own
package comes first on the path, so that a patched copy builds with its own code. Both forms write the same bytes
(`tests/test_trim_command.py`).

| Command | Does |
| --- | --- |
| `empsize trim cgmbias --kit sky130A --bits 3` | resistor TCs from ngspice sweeps and from the model card, the drift of the core with an ideal Rb, the trim range placed from both, and the code table in `build/trim/sky130A/` (`doc/constant_gm_study.rst`) |
| `empsize trim cgmbias --kit ihp-sg13g2 --bits 3` | the same on SG13G2, with `rhigh` units kept out of the trim where Rb cannot hold its value over the codes; the Rb miss at the resistor corners stands on `signoff/pending` (`doc/cgmbias_sg13g2.rst`) |
| `python3 -m empsize emit cgmbias --kit ihp-sg13g2 --out build/ihp-sg13g2/cgmbias --netlist-only` | the SG13G2 netlist and its nodeset; no layout on SG13G2 in this release |
| `python3 -m empsize emit fcota --kit ihp-sg13g2 --out build/ihp-sg13g2/fcota --netlist-only` | the netlist of the SG13G2 fcota (gain-boosted output cascode, `designs/ihp-sg13g2/fcota.toml`) with its bias, and `fcota_nodeset.spice` for the SG13G2 OTA benches (`doc/fcota_sg13g2.rst`) |
| `python3 -m empsize emit cgmbias --kit sky130A --out build/cgmbias` | SPICE netlist, GDS and LEF of cgmbias from `designs/sky130A/cgmbias.toml`, and `cgmbias_nodeset.spice` for the bias bench |
| `python3 -m empsize lut --kit sky130A --dev nfet_01v8 --jobs 3` | gm/ID tables of one device, one per corner, in `build/lut/` (`doc/lut.rst`) |
| `python3 -m empsize lut --kit ihp-sg13g2 --dev sg13_lv_pmos` | the same for SG13G2; `--short` selects the short grid of the tests |
| `python3 -m empsize size fcota --kit sky130A --spec specs/fcota.toml` | sizes fcota from the tables, prints every device and constraint, writes `designs/sky130A/fcota.toml` and prints the prediction list (`make size`); `--rst` writes the sizing tables of `doc/fcota.rst`, `--jobs` limits the ngspice processes |
| `python3 -m empsize.sizecheck --kit sky130A --spec specs/fcota.toml --jobs 4` | sizes the specification and compares the predicted DC gain, unity-gain frequency, folding pole and supply current with the loop bench at tt and at each figure's worst point; status 1 on a miss over 5 % (`doc/fcota.rst`) |
| `python3 -m empsize.stepcheck --kit sky130A` | the step bench (`benches/step.sp`) and the loop bench on the schematic at tt, 27 degC and every trim code, with the settling time that a single pole and a two-pole loop of the loop bench's crossing and margin predict; `--corner`, `--temp` (`doc/fcota.rst`, Step bench) |
| `python3 -m empsize.nodeset fcota --kit sky130A --out FILE` | the nodeset of a block's benches from its design point alone (`emit` writes it beside the views): midway between its operating points at tt, 27 degC and ss, -55 degC (code 7, 0.9 and 1.1 times VDD), each node a line in VDD; fails where a node lies outside the supply |
| `python3 -m empsize predict fcota --kit sky130A` | predicted gm and ID of the design point against an `.op` of its schematic at tt, 27 degC |
| `python3 -m empsize emit fcota --kit sky130A --out build/fcota` | SPICE netlist, GDS and LEF of fcota with its bias, and `fcota_nodeset.spice`, the start of every `.op` of the OTA benches, from the design's own operating point at three supplies |
| `python3 -m empsize.gmid plot` | the plots of `doc/lut.rst` from the built tables |
| `python3 -m empsize.lutcheck --kit sky130A --dev nfet_01v8 --points 200 --seed 11` | lookups between grid points against fresh `.op` runs, the worst error of id, gm and gds by region; status 1 on an error over 2 % |
| `python3 -m empsize.lutcheck --kit sky130A --dev pfet_01v8 --between` | the same with every temperature between two built ones; a table coarser than the default grid refuses them, and the command prints the refusal |
| `python3 -m empsize.bench lut --jobs 3` | one model load per corner against one per length, side by side, and on a small grid also one ngspice run per bias point (`doc/performance.rst`) |
| `make views` | refreshes the committed netlist and LEF in `views/sky130A/` |
| `make primitives` | the test cells of the layout primitives, signed off alone by `signoff run signoff/primitives.toml --only drc,lvs` |
| `python3 -m empsize.trim pick` | post script of the bias bench: the trim code with the least gm spread |
| `python3 -m empsize.trim audit FILE...` | checks the chosen code of recorded bias runs without `choose_code` |
| `python3 -m empsize.trim cardtc --kit sky130A` | command bench: the trimmed code with the model-card TC of `res_xhigh_po`, read from the kit's model file, restored |
| `python3 -m empsize.study resistor-corners --kit ihp-sg13g2` | how far each trim material moves at 27 degC from tt to ss and ff, for units of five widths (`doc/cgmbias_sg13g2.rst`, Trim) |
| `python3 -m empsize.study constant-gm --kit sky130A` | thesis equations 2.6 and 2.11 with MOS parameters from ngspice against the core at every code; `--plot` and `--rst` write the figure and tables of `doc/constant_gm_study.rst` (also `--kit ihp-sg13g2`) |
| `python3 -m empsize.study first-sizing` | Rb from thesis equation 2.6, corrected by one ngspice run of the core |
| `python3 -m empsize.study bias-points` | NBIAS, PBIAS, NCAS, PCAS and the supply current of the schematic at every corner |
| `python3 -m empsize.study core-length` | gm drift of the core with an ideal zero-TC Rb, for several sizes of M1 |
| `python3 -m empsize.study resistor-tc` | resistance of each resistor unit of cgmbias from -55 to 125 degC |
| `python3 -m empsize.layout.check guard GDS` | fails unless every device lies inside a closed p+ tap ring tied to VSS |
| `empsize verify fcota --corners tt,ss,ff --mc 30 --seed 7` | the benches through `signoff sim` on the extracted netlists (`--schematic` for the schematic), the OTA benches at the load of `--spec` (default `specs/fcota.toml`), then signoff's tables, the unmet list, `signoff/pending` and the prediction check with its misses over 20 %; status 1 when a binding row misses or the prediction check cannot run |
| `empsize verify fcota --kit ihp-sg13g2 --corners tt,ss,ff --mc 30 --seed 7 --jobs 2` | the same on SG13G2 through `signoff/fcota_sg13g2.toml` at the load of `specs/fcota_sg13g2.toml`. There is no SG13G2 layout, so the benches run on the schematic without `--schematic`, and the report says so. The design point holds no predictions, so the prediction check fails with its reason and the status is 1 (`doc/fcota_sg13g2_verify.md`) |
| `signoff run -j 8 signoff/fcota.toml --out build/runs/ci && python3 -m empsize.stamp build/runs/ci --config signoff/fcota.toml` | stamps a run right after it finishes with the commit and a SHA-256 of each input that the configuration names (netlists, GDS, nodesets, bench decks with what they include, the module of each post script or command bench, the configuration with its limits, `designs/**.toml`) in `empsize_stamp.json`. A run made with `-D` is stamped with the same `-D`, and an input changed after the run is refused |
| `python3 -m empsize.datasheet ...` | `doc/datasheet_fcota.rst` and its figures from a named sign-off run and the long benches (the command is the first line of the datasheet) |
| `python3 -m empsize.margins` | VDS - VDSAT of every current source, cascode and bias device on the extracted fcota, with or without wire resistance (after `signoff extract signoff/fcota.toml fcota`); `--rst` writes the table of `doc/fcota.rst` |
| `python3 -m empsize.pelgrom --kit sky130A --samples 400 --seed 1 --write empsize/kits/pelgrom/sky130A.toml` | Pelgrom coefficients (A_VT, A_beta, C_beta) of the kit's devices from Monte Carlo runs of device pairs with the kit's own mismatch models; `--direct W/L/NF` checks the fit against direct runs of one pair |
| `python3 -m empsize.offset --kit sky130A` | input offset budget of fcota from the design point's gm and the Pelgrom table; `--runs FOLDER` splits the samples of a signoff offset run by pair (`doc/fcota.rst`, Offset budget) |
| `python3 -m empsize.biasbudget --kit sky130A` | share of each device pair of cgmbias in the gm spread of the bias row under mismatch, from gate-injection runs and the Pelgrom table (`doc/cgmbias.rst`, Mismatch budget) |
| `python3 -m empsize.layout.picture GDS PNG` | a picture of a layout in the kit's layer colours; `--floorplan` prints the outlines, the empty fraction and the fill of each device row |
| `python3 -m empsize.wires` | supply current of the rc-extracted cgmbias with the wire pieces of each net shorted in turn (after `signoff extract signoff/fcota.toml cgmbias`) |
| `python3 -m empsize.results fcota --run LABEL COMMAND FOLDER ...` | the tables of figures of `doc/fcota.rst` and `doc/cgmbias.rst` from signoff's `spec/values.csv` and `report.json` of the named runs; `--parts samples` tabulates a mismatch draw. Both generators name the commit of each run and refuse, with status 1, a run whose stamp is missing or garbled or whose inputs have changed since |
| `python3 -m empsize.layout.check centroid GDS` | fails unless each matched pair of fcota (input pair, PMOS sources, NMOS mirror) shares the centroid of its gate areas to within 0.005 um; `--cell` and repeatable `--pair INP:FN,TAIL/INN:FP,TAIL` choose others |

The first line of every view names its command as `python3 -m empsize ...`, whichever form ran it. A wrong kit
name fails on one line with status 2 and writes nothing (`--kit nokit`), and so do `--bits 0`, a kit without a
second resistor material and a missing model file for `trim`. `empsize verify` fails the same way on a wrong kit, an
unknown corner, `--mc 0`, a garbled seed and a block not built. Its verdicts are signoff's. Every command checks
that it can write its output folders before it runs, `size` names a missing transistor table with the command that
builds it, and `emit` writes all views or none. On SG13G2 only the netlists of cgmbias and fcota are built;
`signoff/fcota_sg13g2.toml` holds every row on their schematics at every SG13G2 corner, and what misses stands on
`signoff/pending`.

## Python

With the environment active, the package can be imported from any folder, and each block object takes the
steps of the commands and returns their data. `verify` runs on the design as `make` built it.

```python
from empsize import ConstantGmBias, FoldedCascode, Kit, SizeError

kit = Kit("sky130A")
ota = FoldedCascode(kit=kit, vdd=1.8)
report = ota.size("specs/fcota.toml", jobs=2)  # from the tables in build/lut
print(report["figures"]["ugf_mhz"], report["currents"]["total"])
views = ota.emit("build/api/fcota")            # paths of the netlist, GDS, LEF and nodeset

built = FoldedCascode.from_design(kit)         # designs/sky130A/fcota.toml, as make builds it
result = built.verify(corners=["tt"], mc=2, seed=7, schematic=True, jobs=2)
print([(row.name, row.worst, row.status) for row in result.rows], result.unmet)

record = ConstantGmBias.from_design(kit).trim(bits=3, jobs=2)
print([code["code"] for code in record["codes"]])

# SG13G2
sg13 = Kit("ihp-sg13g2")
try:
    FoldedCascode(kit=sg13, vdd=1.2).size("specs/fcota_sg13g2.toml", jobs=2)
except SizeError as error:
    print(error)                               # output resistance: no NMOS side gives both 63 dB ...
boosted = FoldedCascode.from_design(sg13)      # designs/ihp-sg13g2/fcota.toml, from the study deck
boosted.emit("build/api/fcota_sg13g2", gds=False)
checked = boosted.verify(corners=["tt"], mc=2, seed=7, jobs=2)
print([row.name for row in checked.rows], checked.schematic, checked.prediction_error)
```

`size` returns the sizer's report (checks, figures, currents) and fills `ota.mos` and `ota.predicted`; `emit`
returns the paths it wrote; `verify` returns signoff's rows, the unmet list, `signoff/pending` and the prediction
check (`empsize.verify.Result`); `trim` returns the record of the code table (`build/trim/sky130A/cgmbias.json`).
`jobs` limits the ngspice processes of each step.

On SG13G2 the sizer finds no design in this release. `size` stops with `SizeError` and the sizer's line, the DC gain
target (best 60.7 dB against 63 dB on the tables of `make lut` where the folding pole holds), and writes nothing.
The compliance of the cascodes and the gain variation are listed misses of `specs/fcota_sg13g2.toml`, each on
`signoff/pending`. The design point is then read with `from_design`, whose sizes are those of the
study deck `benches/study/fcota_sg13g2/fcgb_bias.sp`. There is no SG13G2 layout, so `emit` takes `gds=False` and
writes the netlist and the nodeset alone. `emit` with the default `gds=True` is refused on one line, as the `emit`
command is refused without `--netlist-only`, because a designer who asks for GDS must not get a folder without
it. `verify` runs on the schematic there without `schematic=True` and sets `result.schematic`. The design point
holds no predictions, so `result.prediction_error` says so and `result.failed` is true.

`tests/test_api.py` runs this example.

## Layout

SKY130 devices are drawn by the project's own primitives in gdstk (`empsize/layout/primitives.py`): MOSFETs with
fingers and dummies, both poly resistors at the kit's widths, taps and tap rings. The assembler places them in rows
with a routing channel above each row and joins them with met1 straps and met2 tracks. A net that spans rows climbs
from channel to channel on a met3 riser over the rows, and only ports and the nets of a placed cell run on met3
trunks right of the ring. Resistors in series are joined by a met1 bar between their heads. A p+ tap ring closes
around the rows and an n+ ring around the PMOS rows. fcota holds the cgmbias layout as a placed cell below its rows,
bridged to its trunks. GDS is built by make and never committed. `doc/fcota.rst` describes the floorplan.
