from empsize.netlist import params, subckt
from empsize.spice import model_header, run


def deck(kit, cell, corner, temperature, body, control):
    return "\n".join([f"cgmbias test at {corner}", model_header(kit, corner), subckt(cell, kit), f".temp {temperature}",
                      body, ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def string_units(cell, code):
    """The resistors of Rb at a code: the res_xhigh units of the set bits, the res_high units of the clear bits, and
    the fixed parts of both materials."""
    units = [item for item in cell.devices if item.kind.startswith("res")]
    chosen = []
    for bit in range(3):
        chosen += [item for item in units if item.role == f"res_xhigh unit, bit {bit}" and code >> bit & 1]
        chosen += [item for item in units if item.role == f"res_high unit, bit {bit}" and not code >> bit & 1]
    return chosen + [item for item in units if item.role in ("res_xhigh fixed", "res_high fixed")]


def string_resistance(kit, cell, corner, temperature, folder, code):
    """Rb at one code, the chosen resistors in series at 50 mV."""
    lines, node = [], "top"
    chosen = string_units(cell, code)
    for index, item in enumerate(chosen):
        following = "0" if index == len(chosen) - 1 else f"n{index}"
        lines.append(f"X{item.name} {node} {following} 0 {kit.model(item.kind, item.w)} {params(item, kit)}")
        node = following
    body = "\n".join(["V1 top 0 50m", *lines])
    control = ["op", "let ohms = 50m / abs(i(v1))", "print ohms"]
    return run(deck(kit, cell, corner, temperature, body, control), folder, kit, expect=["ohms"])["ohms"]
