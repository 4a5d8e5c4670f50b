import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from empsize.kits import Kit
from empsize.spice import model_header, prepare

KIT = Kit("ihp-sg13g2")
HERE = Path(__file__).resolve().parent
KINDS = {"sg13_lv_nmos": "nfet", "sg13_lv_pmos": "pfet"}
POINTS = {"ss125": ("ss", 125), "ss-55": ("ss", -55), "tt27": ("tt", 27), "tt-55": ("tt", -55), "tt125": ("tt", 125), "ff-55": ("ff", -55), "ff125": ("ff", 125),
          "ssl125": ("ss_rlow_lv", 125), "ffh-55": ("ff_rhigh", -55), "ssr-55": ("ss_rlow", -55)}


def devices(text):
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower()[0] == "x" and not words[0].lower().startswith("xb") and words[5] in KINDS:
            yield words[0].lower(), KINDS[words[5]]


def control(text):
    quantities = ["id", "gm", "gds", "vds", "vdsat"]
    vectors = [KIT.probe(name, kind, quantity) for name, kind in devices(text) for quantity in quantities]
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
             "print -i(vdd) > supply.txt"]
    for vector in vectors:
        lines.append(f"print {vector} >> devices.txt")
    lines += ["ac dec 40 1 10g", "let phase = 180/pi*cph(v(out))", "wrdata ac.txt vdb(out) phase", "quit", ".endc"]
    return "\n".join(lines) + "\n"


def run(deck, point, params=""):
    corner, temp = POINTS[point]
    folder = Path("/tmp/fcs") / f"{Path(deck).stem}{params.replace(' ', '_').replace('=', '')}_{point}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    text = Path(deck).read_text()
    title, body = text.split("\n", 1)
    vdd = KIT.corner(corner).vdd
    deckline = [title, model_header(KIT, corner), f".param vdd={vdd}", f".temp {temp}"]
    overrides = "".join(f".param {pair}\n" for pair in params.split())
    body = body.replace(".end\n", "") + overrides
    (folder / "deck.sp").write_text("\n".join(deckline) + "\n" + body + control(text) + ".end\n")
    environment = prepare(folder, KIT)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, check=True)
    return folder


def parse(folder):
    values = {}
    for line in (folder / "devices.txt").read_text().splitlines():
        match = re.match(r"@n\.(\w+)\.n\w+\[(\w+)\]\s*=\s*(\S+)", line.strip())
        if match:
            values.setdefault(match[1], {})[match[2]] = float(match[3])
    supply = float((folder / "supply.txt").read_text().split("=")[-1])
    rows = [list(map(float, line.split())) for line in (folder / "ac.txt").read_text().splitlines()[1:]]
    gain = rows[0][1]
    ugf = phase = float("nan")
    for previous, row in zip(rows, rows[1:]):
        if previous[1] > 0 >= row[1]:
            share = previous[1] / (previous[1] - row[1])
            ugf = math.exp(math.log(previous[0]) + share * (math.log(row[0]) - math.log(previous[0])))
            phase = previous[2] + share * (row[2] - previous[2])
            break
    return gain, ugf, 180 + phase, supply, values


def report(deck, point, params=""):
    try:
        gain, ugf, margin, supply, values = parse(run(deck, point, params))
    except Exception as error:
        return f"{Path(deck).stem} {params} {point}: failed ({error})"
    lines = [f"{Path(deck).stem} {params} {point}: gain {gain:.1f} dB  ugf {ugf / 1e6:.2f} MHz  pm {margin:.1f} deg  "
             f"supply {supply * 1e6:.1f} uA"]
    for name, value in values.items():
        headroom = abs(value["vds"]) - abs(value["vdss"])
        lines.append(f"    {name:6s} id {abs(value['ids']) * 1e6:7.2f} uA  gm/id {value['gm'] / abs(value['ids']):5.1f}  "
                     f"gm/gds {value['gm'] / value['gds']:6.1f}  vds {abs(value['vds']):.3f}  vdss {abs(value['vdss']):.3f}  "
                     f"margin {headroom * 1e3:+5.0f} mV")
    return "\n".join(lines)


if __name__ == "__main__":
    deck = sys.argv[1]
    points = sys.argv[2].split(",")
    params = " ".join(sys.argv[3:])
    with ThreadPoolExecutor(2) as pool:
        for text in pool.map(lambda point: report(deck, point, params), points):
            print(text)
