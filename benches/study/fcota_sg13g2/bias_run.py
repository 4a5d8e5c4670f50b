import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from empsize.spice import ROOT, model_header, prepare

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run import KIT, control, parse  # noqa: E402

CORNERS = ["tt", "ss", "ff", "ss_rlow", "ff_rhigh", "ss_rlow_lv"]
CHOSEN = {"tt": 3, "ss": 1, "ff": 6, "ss_rlow": 4, "ff_rhigh": 3, "ss_rlow_lv": 3}  # doc/cgmbias_sg13g2.rst, Trim
LEVELS = ["v(nbias)", "v(pbias)", "v(pcas)", "v(pc)", "v(f1)", "v(f2)", "v(out)", "v(d1)", "v(x2)", "v(tail)",
          "@n.xdut.xm1.nsg13_lv_nmos[ids]"]
GROUPS = {"tail": ["xmt"], "sources": ["xm3", "xm4"], "pcascodes": ["xm5", "xm6"], "ncascode": ["xm8"],
          "mirror": ["xm9", "xm10"], "booster": ["xa8", "xl8"], "pair": ["xm1", "xm2"]}


def run(deck, corner, temp, code, params):
    tag = f"{Path(deck).stem}_{'_'.join(params).replace('=', '')}_{corner}_{temp}_{code}"
    folder = Path("/tmp/fcsb") / tag
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    text = Path(deck).read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    header = [title, model_header(KIT, corner), f".param vdd={KIT.corner(corner).vdd}", f".temp {temp}"]
    body = body.replace(".end\n", "") + "".join(f".param {pair}\n" for pair in [f"code={code}", *params])
    steps = control(text).replace("ac dec", "print " + " ".join(LEVELS) + " > levels.txt\nac dec", 1)
    (folder / "deck.sp").write_text("\n".join(header) + "\n" + body + steps + ".end\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=prepare(folder, KIT), capture_output=True, check=True)
    return folder


def measure(deck, corner, temp, code, params):
    try:
        folder = run(deck, corner, temp, code, params)
        gain, ugf, margin, supply, values = parse(folder)
        levels = {}
        for line in (folder / "levels.txt").read_text().splitlines():
            match = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
            if match:
                levels[match[1].lower()] = float(match[2])
        if not values or ugf != ugf:
            raise ValueError("no operating point or no unity-gain crossing")
    except Exception as error:
        return {"corner": corner, "temp": temp, "code": code, "error": str(error)}
    headroom = {name: abs(value["vds"]) - abs(value["vdss"]) for name, value in values.items()}

    # PCAS window of the output side
    # The cascode VSG barely moves with its gate, so the levels of VDD - PCAS that keep 50 mV on both
    # M4 and M6 follow from one operating point.
    vdd = KIT.corner(corner).vdd
    vsg = levels["v(f2)"] - levels["v(pc)"]
    window = (abs(values["xm4"]["vdss"]) + 0.05 + vsg, vdd - levels["v(out)"] - abs(values["xm6"]["vdss"]) - 0.05 + vsg)
    return {"corner": corner, "temp": temp, "code": code, "gain": gain, "ugf": ugf, "pm": margin, "supply": supply,
            "headroom": headroom, "levels": levels, "values": values, "window": window,
            "vsp": vdd - levels["v(pc)"]}


def line(result):
    head = f"{result['corner']:10s} {result['temp']:4d} C code {result['code']}"
    if "error" in result:
        return f"{head}  failed ({result['error']})"
    core = result["levels"].get("@n.xdut.xm1.nsg13_lv_nmos[ids]", float("nan"))
    worst = "  ".join(f"{group} {min(result['headroom'][name] for name in names) * 1e3:+4.0f}"
                      for group, names in GROUPS.items())
    return (f"{head}  gain {result['gain']:5.1f} dB  ugf {result['ugf'] / 1e6:5.1f} MHz  pm {result['pm']:5.1f} deg  "
            f"supply {result['supply'] * 1e6:6.1f} uA  core {core * 1e6:5.2f} uA  pcas {result['levels']['v(pc)']:.3f}  "
            f"f1 {result['levels']['v(f1)']:.3f}  d1 {result['levels']['v(d1)']:.3f}  x2 {result['levels']['v(x2)']:.3f}"
            f"\n      mV over vdss: {worst}  VDD - PCAS {result['vsp']:.3f}, for 50 mV {result['window'][0]:.3f} to "
            f"{result['window'][1]:.3f}")


def summary(results):
    good = [result for result in results if "error" not in result]
    failed = len(results) - len(good)
    print(f"points {len(results)}, failed {failed}")
    if not good:
        return
    for key, pick, unit, scale in [("gain", min, "dB", 1), ("ugf", min, "MHz", 1e-6), ("pm", min, "deg", 1),
                                   ("supply", max, "uA", 1e6)]:
        worst = pick(good, key=lambda result: result[key])
        print(f"worst {key:6s} {worst[key] * scale:7.1f} {unit} at {worst['corner']} {worst['temp']} C code {worst['code']}")
    for group, names in GROUPS.items():
        worst = min(good, key=lambda result: min(result["headroom"][name] for name in names))
        value = min(worst["headroom"][name] for name in names)
        print(f"worst {group:9s} {value * 1e3:+5.0f} mV at {worst['corner']} {worst['temp']} C code {worst['code']}")
    low = max(good, key=lambda result: result["window"][0])
    high = min(good, key=lambda result: result["window"][1])
    print(f"VDD - PCAS for 50 mV on M4 and M6 at every point: {low['window'][0]:.3f} ({low['corner']} {low['temp']} C) "
          f"to {high['window'][1]:.3f} ({high['corner']} {high['temp']} C)")
    spans = {}
    for result in good:
        spans.setdefault((result["corner"], result["code"]), []).append(result["gain"])
    for (corner, code), gains in sorted(spans.items()):
        if len(gains) > 1:
            print(f"gain span {corner} code {code}: {min(gains):.2f} to {max(gains):.2f} dB, "
                  f"{max(gains) - min(gains):.2f} dB peak to peak over {len(gains)} temperatures")


def temperatures(text):
    if ":" in text:
        low, high, step = map(int, text.split(":"))
        return list(range(low, high + 1, step))
    return [int(value) for value in text.split(",")]


if __name__ == "__main__":
    deck, corners, temps, codes, *params = sys.argv[1:]
    corners = CORNERS if corners == "all" else corners.split(",")
    points = []
    for corner in corners:
        chosen = [CHOSEN[corner]] if codes == "chosen" else range(8) if codes == "all" else map(int, codes.split(","))
        points += [(corner, temp, code) for code in chosen for temp in temperatures(temps)]

    # two ngspice processes at most, each on one thread
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda point: measure(deck, *point, params), points))
    for result in results:
        print(line(result))
    summary(results)
