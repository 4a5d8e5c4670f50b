from pathlib import Path

from .blocks import design_class
from .cell import SizeError
from .files import writable
from .sizing import read_spec


# COMMAND
def offset_rows(offset):
    """Pair, devices, sigma (mV) and share of the variance (%) of the offset budget, with the total."""
    whole = offset["total_mv"]
    rows = [(share.role, " ".join(share.devices), f"{share.sigma_mv:.3f}" if share.counted else "not counted",
             f"{100 * share.sigma_mv ** 2 / whole ** 2:.0f}" if share.counted else "")
            for share in offset["shares"]]
    return rows + [("total", "", f"{whole:.3f}", "100")]


def offset_line(offset):
    chosen, mirror = offset["chosen"], offset["mirror"]
    if mirror == chosen:
        return (f"offset budget from the Pelgrom table: {offset['total_mv']:.3f} mV against <= "
                f"{offset['target_mv']:g} with the NMOS mirror as chosen ({mirror.w:g}/{mirror.l:g} um)")
    return (f"offset budget from the Pelgrom table: {offset['before_mv']:.3f} mV with the NMOS mirror as chosen "
            f"({chosen.w:g}/{chosen.l:g} um), {offset['total_mv']:.3f} mV against <= {offset['target_mv']:g} with "
            f"{mirror.w:g}/{mirror.l:g} um ({mirror.w * mirror.l / (chosen.w * chosen.l):.2f} times the area)")


def device_table(design, bias_cell):
    """Rows of the sizing table: every device of the OTA and of its bias."""
    named = [(device.name, device) for device in design.devices()]
    named += [(f"BIAS.{device.name}", device) for device in bias_cell.devices]
    return [(name, device.role or device.kind, device.w, device.l, device.nf, device.m, design.predicted.get(name))
            for name, device in named]


def main(arguments, command, progress=None):
    from .kits import Kit
    kit = Kit(arguments.kit)
    spec = read_spec(arguments.spec)
    if spec["block"] != arguments.block:
        raise SizeError(f"{arguments.spec} specifies {spec['block']}, not {arguments.block}")
    out = Path(arguments.out or f"designs/{kit.name}/{arguments.block}.toml")
    writable(out.parent)
    design = design_class(arguments.block)(kit=kit, vdd=spec["vdd"])
    say = progress or (lambda text: print(text, flush=True))
    report = design.size(spec, tables=arguments.tables, folder=Path(arguments.work), progress=say,
                         jobs=getattr(arguments, "jobs", None))
    design.header = [line.replace("{command}", command) for line in design.header]
    text = design.design_text()
    dropped = [role for role in design.mos if f"[mos.{role}]" not in text]
    if dropped:
        raise SizeError(f"the design point of {arguments.block} has no place for {', '.join(dropped)}, so "
                        f"{out} is not written")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)

    print()
    print("| device | role | W (um) | L (um) | nf | m | ID (uA) | gm/ID (1/V) | gm (uS) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, role, width, length, fingers, multiplier, predicted in device_table(design, design.bias().cell()):
        if predicted:
            figures = f"{predicted['id'] * 1e6:.2f} | {predicted['gm'] / predicted['id']:.1f} | {predicted['gm'] * 1e6:.1f}"
        else:
            figures = "- | - | -"
        print(f"| {name} | {role} | {width:g} | {length:g} | {fingers} | {multiplier} | {figures} |")
    print()
    print("| constraint | value | bound |")
    print("|---|---|---|")
    for name, value, sense, bound in report["checks"]:
        print(f"| {name} | {value:.3g} | {sense} {bound:g} |")
    if "offset" in report:
        print()
        print("| pair | devices | sigma (mV) | share (%) |")
        print("|---|---|---|---|")
        for row in offset_rows(report["offset"]):
            print("| " + " | ".join(row) + " |")
    figures = report["figures"]
    print()
    print(f"predicted at tt, 27 C: DC gain {figures['gain_tt_db']:.1f} dB, unity-gain frequency "
          f"{figures['ugf_tt_mhz']:.1f} MHz, folding pole {figures['fold_pole_tt_mhz']:.1f} MHz "
          f"({figures['fold_capacitance_tt_ff']:.0f} fF), output resistance {figures['rout_n'] / 1e6:.1f} Mohm "
          f"(NMOS side) and {figures['rout_p'] / 1e6:.1f} Mohm (PMOS side)")
    if "gain_var_db" in figures:
        print(f"predicted DC gain variation at tt, {figures['gain_span'][0]:g} to {figures['gain_span'][1]:g} C: "
              f"{figures['gain_var_db']:.2f} dB")
    if "phase_margin_deg" in figures:
        booster = figures["points"][("tt", 27)]
        print(f"booster at tt, 27 C: gain {booster['booster_gain']:.1f}, pole {booster['booster_pole_khz']:.0f} kHz, "
              f"{booster['booster_ua']:.2f} uA; least phase margin of the folding pole and booster "
              f"{figures['phase_margin_deg']:.1f} deg")
    if "offset" in report:
        print(offset_line(report["offset"]))
    print(f"design point written to {out}")
    return design, report


def rst(design, report, command, misses=None):
    """The device, constraint and prediction tables of a sizing run, for doc/fcota.rst."""
    from .results import list_table
    rows = []
    for name, role, width, length, fingers, _, predicted in device_table(design, design.bias().cell()):
        if predicted:
            rows.append((name, role, f"{width:g}/{length:g}", fingers, f"{predicted['id'] * 1e6:.2f}",
                         f"{predicted['gm'] / predicted['id']:.1f}", f"{predicted['gm'] * 1e6:.1f}"))
    parts = [f".. generated by {command}", "",
             list_table(("Device", "Role", "W/L (um)", "nf", "ID (uA)", "gm/ID (1/V)", "gm (uS)"), rows,
                        "Devices with predictions, at tt and 27 degC"),
             list_table(("Constraint", "Value", "Bound"),
                        [(name, f"{value:.3g}", f"{sense} {bound:g}") for name, value, sense, bound in report["checks"]],
                        "Constraints as the sizer printed them")]
    if "offset" in report:
        parts.append(list_table(("Pair", "Devices", "sigma (mV)", "share (%)"), offset_rows(report["offset"]),
                                "Input offset sigma of each pair from the Pelgrom table"))
        parts.append(offset_line(report["offset"]).replace("offset budget", "The offset budget", 1) + ".\n")
    figures = report["figures"]
    parts.append(f"At tt and 27 degC the sizer predicts {figures['gain_tt_db']:.1f} dB, "
                 f"{figures['ugf_tt_mhz']:.1f} MHz, a folding pole at {figures['fold_pole_tt_mhz']:.1f} MHz on "
                 f"{figures['fold_capacitance_tt_ff']:.0f} fF, and output resistances of {figures['rout_n'] / 1e6:.1f} Mohm "
                 f"(NMOS side) and {figures['rout_p'] / 1e6:.1f} Mohm (PMOS side).\n")
    if misses is not None:
        parts.append(list_table(("Device", "Quantity", "Predicted", "Operating point", "Miss"),
                                [(name, quantity, f"{value:.4g}", f"{actual:.4g}", f"{error:+.1%}")
                                 for name, quantity, value, actual, error in misses],
                                "Predictions that miss the operating point by more than 20 %"))
    return "\n".join(parts)
