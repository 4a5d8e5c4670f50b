import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from empsize import Kit
from empsize.spice import assemble, model_header, run

ROOT = Path(__file__).resolve().parents[3]
KIT = Kit("ihp-sg13g2")
DECK = ROOT / "benches" / "ihp-sg13g2" / "offset.sp"
NETLIST = ROOT / "build" / "ihp-sg13g2" / "fcota" / "fcota.spice"
WORK = Path("/tmp/fcota_sg13g2_offset")

# corner and supply as in signoff/fcota_sg13g2.toml and its limits
CORNERS = (("tt", 1.2), ("ss", 1.08), ("ff", 1.32), ("ss_rlow", 1.32), ("ff_rhigh", 1.08), ("ss_rlow_lv", 1.08))
TEMPERATURES = (-55, 27, 125)


def offset(point):
    (corner, vdd), temperature = point
    deck = assemble(DECK, model_header(KIT, corner), NETLIST.read_text(), vdd, temperature)
    figures = run(deck, WORK / f"{corner}_{temperature}", KIT, name="op.sp", expect=["vos_mv"])
    return corner, vdd, temperature, figures["vos_mv"]


def main():
    if not NETLIST.is_file():
        print(f"{NETLIST} is missing; run make all first", file=sys.stderr)
        return 2
    points = [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
    with ThreadPoolExecutor(2) as pool:
        for corner, vdd, temperature, vos in pool.map(offset, points):
            print(f"{corner:12s} {vdd:5.2f} V {temperature:5d} C  offset {vos:+.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
