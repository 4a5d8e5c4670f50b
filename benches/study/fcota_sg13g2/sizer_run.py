import argparse
import copy
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from empsize import Kit  # noqa: E402
from empsize.blocks.cgmbias import Mos  # noqa: E402
from empsize.blocks.fcota import FoldedCascode, figures  # noqa: E402
from empsize.sizing import read_spec  # noqa: E402

# SIZES OF FCGB_BIAS.SP
# The deck's defaults: tail 4 x M1, sources 6 fingers of M3, booster load one finger of M3.
STUDY = {"tail": Mos(16, 1, 4), "input": Mos(80, 2, 4), "psource": Mos(30, 1, 6), "pcascode": Mos(40, 0.5, 4),
         "ncascode": Mos(16, 1, 2), "nmirror": Mos(12, 2, 2), "booster": Mos(6, 2, 1), "boostload": Mos(5, 1, 1)}


def main():
    parser = argparse.ArgumentParser(description="The sizer's figures of the fcgb_bias.sp sizes.")
    parser.add_argument("--spec", default=str(ROOT / "specs" / "fcota_sg13g2.toml"))
    parser.add_argument("--code", type=int, help="trim code instead of the specification's")
    parser.add_argument("--tables", default=str(ROOT / "build" / "lut"))
    parser.add_argument("--work", default="/tmp/fcsb/sizer")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    spec = copy.deepcopy(read_spec(arguments.spec))
    if arguments.code is not None:
        spec["trim_code"] = arguments.code
    design = FoldedCascode(kit=Kit("ihp-sg13g2"), vdd=spec["vdd"], mos=dict(STUDY))
    found = figures(design, spec, tables=arguments.tables, folder=Path(arguments.work), jobs=arguments.jobs)
    print(f"code {spec['trim_code']}")
    for (corner, temperature), values in found["points"].items():
        print(f"{corner:10s} {temperature:4g} C  gain {values['gain_db']:5.1f} dB  ugf {values['ugf_mhz']:5.1f} MHz  "
              f"pm {values['phase_margin_deg']:5.1f} deg  supply {values['supply_ua']:6.1f} uA  "
              f"core {values['core_ua']:5.2f} uA  booster gain {values['booster_gain']:5.1f}, pole "
              f"{values['booster_pole_khz']:6.1f} kHz  rout {values['rout_p'] / 1e6:6.1f} / {values['rout_n'] / 1e6:7.0f} "
              f"Mohm  x {values['x']:.3f}  y2 {values['y2']:.3f}  g2 {values['g2']:.3f}")
    drift = found["gain_drift"]
    print(f"gain variation at tt, {found['gain_span'][0]:g} to {found['gain_span'][1]:g} C: "
          f"{found['gain_var_db']:.2f} dB ({drift['gain_db'][0]:.2f} to {drift['gain_db'][1]:.2f}), PMOS side "
          f"{drift['rout_p_db']:+.1f} dB, NMOS side {drift['rout_n_db']:+.1f} dB, input gm {drift['gm_in_db']:+.1f} dB, "
          f"core current x {drift['core']:.2f}")


if __name__ == "__main__":
    main()
