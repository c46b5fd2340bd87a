#!/usr/bin/env python3
"""Write circuit/trim_bank.spice from the nominal C1, C2 and C3 of one half at tt.

Every capacitor is C_nom x (0.800 + 0.0686 n) for the 3-bit code n, and each has its own unit,
sized so that switching it on adds exactly the least step.
"""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from junctions import junctions  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

NOMINAL_PF = {"c1": 35.12, "c2": 37.72, "c3": 17.48}
FIXED_FRACTION = 0.800
STEP_FRACTION = 0.0686
# one unit on bit 0, two on bit 1, four on bit 2
UNIT_BITS = (0, 1, 1, 2, 2, 2, 2)

# cap_cmim
AREA_FF_UM2 = 1.5
PERIMETER_FF_UM = 0.040
WCS_FACTOR = 1.1
FIXED_PLATE_MAX_PF = 6.5
BOTTOM_PLATE_FRACTION = 0.01

# switches, l 0.13 um
# Ron x W is the worst of -40, 27 and 125 C at slow (mos_ss, 1.08 V) with the real gate drive and,
# for c1, the source at 0.36 V. The off-state capacitance per um is simulated at tt.
RON_C_TARGET_NS = 0.25
RON_W_OHM_UM = {"c1": 3720.0, "c2": 965.0, "c3": 2920.0}
OFF_FF_PER_UM = {"c1": 0.60, "c2": 0.73, "c3": 0.63}
FINGER_MAX_UM = 5.0
SWITCH_L_UM = 0.13

# wire loads assumed in the sizing; the drawn bank's extraction supplies the real ones
UNIT_NODE_WIRE_FF = 2.0
PORT_WIRE_FF = {"in": 20.0, "hp": 20.0, "gate": 15.0, "sum": 10.0}

# signal node and far plate of each capacitor
CAPACITORS = {
    "c1": ("in", "hp"),
    "c2": ("gate", "vss"),
    "c3": ("sum", "vdd"),
}


def plate_ff(side_um):
    return AREA_FF_UM2 * side_um ** 2 + PERIMETER_FF_UM * 4 * side_um


def side_for(capacitance_ff):
    side = (-4 * PERIMETER_FF_UM + math.sqrt((4 * PERIMETER_FF_UM) ** 2
                                             + 4 * AREA_FF_UM2 * capacitance_ff)) / (2 * AREA_FF_UM2)
    return round(side, 2)


def switch_size(name, unit_ff):
    width = RON_W_OHM_UM[name] * unit_ff * WCS_FACTOR * 1e-15 / (RON_C_TARGET_NS * 1e-9)
    width = math.ceil(width * 2) / 2
    fingers = max(1, math.ceil(width / FINGER_MAX_UM))
    return width, fingers


def size(name, nominal_pf):
    step_ff = STEP_FRACTION * nominal_pf * 1e3
    signal = CAPACITORS[name][0]
    if name == "c1":
        # an off c1 unit floats, so it leaves no coupling from in to hp
        width, fingers = switch_size(name, step_ff)
        unit_ff, residual_ff, port_ff = step_ff, 0.0, 0.0
        off_ff = OFF_FF_PER_UM[name] * width
    else:
        # an off unit leaves its plate in series with the switch-side parasitic
        unit_ff = step_ff
        for _ in range(5):
            width, fingers = switch_size(name, unit_ff)
            parasitic_ff = OFF_FF_PER_UM[name] * width + BOTTOM_PLATE_FRACTION * unit_ff + UNIT_NODE_WIRE_FF
            unit_ff = (step_ff + math.sqrt(step_ff ** 2 + 4 * step_ff * parasitic_ff)) / 2
        residual_ff = unit_ff * parasitic_ff / (unit_ff + parasitic_ff)
        port_ff = PORT_WIRE_FF[signal]
        off_ff = residual_ff
    unit_side = side_for(unit_ff)
    fixed_ff = FIXED_FRACTION * nominal_pf * 1e3 - len(UNIT_BITS) * residual_ff - port_ff
    plates = math.ceil(fixed_ff / (FIXED_PLATE_MAX_PF * 1e3))
    fixed_side = side_for(fixed_ff / plates)
    ron = RON_W_OHM_UM[name] / width
    return {
        "name": name, "nominal_pf": nominal_pf, "step_ff": step_ff,
        "unit_side": unit_side, "unit_ff": plate_ff(unit_side), "residual_ff": residual_ff,
        "off_ff": off_ff,
        "plates": plates, "fixed_side": fixed_side, "fixed_ff": plate_ff(fixed_side),
        "width": width, "fingers": fingers, "ron": ron,
        "ron_c_ns": ron * plate_ff(unit_side) * WCS_FACTOR * 1e-6,
    }


def mos(name, drain, gate, source, bulk, model, width, fingers, length=SWITCH_L_UM):
    area_s, area_d, perim_s, perim_d = junctions(width, fingers)
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u ng={fingers} "
            f"as={area_s:.4g}p ad={area_d:.4g}p ps={perim_s:.4g}u pd={perim_d:.4g}u")


def half(sizes, side):
    lines = []
    for name, (signal, plate) in CAPACITORS.items():
        s = sizes[name]
        upper = name.upper()
        signal_node = f"{signal}_{side}"
        plate_node = f"{plate}_{side}" if plate == "hp" else plate
        lines.append(f"* {name} {side}")

        # fixed part
        reason = f"fixed {FIXED_FRACTION:.3f} of {s['nominal_pf']:g} pF in {s['plates']} plates"
        if name == "c1":
            reason += ", bottom on hp"
        else:
            reason += f" less the off units and wire, bottom on {plate}"
        for index in range(1, s["plates"] + 1):
            lines.append(f"XC{name}_fixed{index}_{side} {signal_node} {plate_node} cap_cmim "
                         f"w={s['fixed_side']:g}u l={s['fixed_side']:g}u $ {reason}")

        # switched units
        if name == "c1":
            unit_reason = f"unit {s['unit_ff']:.0f} fF, the least step ({STEP_FRACTION} x {s['nominal_pf']:g} pF)"
        else:
            unit_reason = (f"unit {s['unit_ff']:.0f} fF, least step {s['step_ff']:.0f} fF "
                           f"plus the {s['residual_ff']:.1f} fF it leaves when off")
        switch_reason = f"ron x c unit {s['ron_c_ns']:.2f} ns at slow, 1.08 v"
        if name == "c1":
            switch_reason += ", source at 0.36 v"
        for index, bit in enumerate(UNIT_BITS, start=1):
            node = f"{name}_{side}_u{index}"
            unit = f"XC{name}_unit{index}_{side}"
            switch = f"XM{name}_switch{index}_{side}"
            if name == "c1":
                lines.append(f"{unit} {node} {plate_node} cap_cmim w={s['unit_side']:g}u l={s['unit_side']:g}u "
                             f"$ {unit_reason}, bottom on hp")
                lines.append(mos(switch, signal_node, f"bit{bit}", node, "vss", "sg13_lv_nmos",
                                 s["width"], s["fingers"]) + f" $ {switch_reason}")
            elif name == "c2":
                lines.append(f"{unit} {signal_node} {node} cap_cmim w={s['unit_side']:g}u l={s['unit_side']:g}u "
                             f"$ {unit_reason}, bottom on the switch")
                lines.append(mos(switch, node, f"bit{bit}", "vss", "vss", "sg13_lv_nmos",
                                 s["width"], s["fingers"]) + f" $ {switch_reason}")
            else:
                lines.append(f"{unit} {signal_node} {node} cap_cmim w={s['unit_side']:g}u l={s['unit_side']:g}u "
                             f"$ {unit_reason}, bottom on the switch")
                lines.append(mos(switch, node, f"bit{bit}_bar", "vdd", "vdd", "sg13_lv_pmos",
                                 s["width"], s["fingers"]) + f" $ {switch_reason}")
        lines.append("")
    return lines


def netlist(sizes):
    nominal = ", ".join(f"{n} {s['nominal_pf']:g} pF" for n, s in sizes.items())
    lines = [
        "* trim_bank",
        f"* generated by design/trim_bank.py from {nominal}, do not edit",
        ".subckt trim_bank in_p in_n hp_p hp_n gate_p gate_n sum_p sum_n trim0 trim1 trim2 vdd vss",
        "",
        "* trim buffers",
    ]
    for bit in range(3):
        lines.append(mos(f"XMlevel_nmos{bit}", f"bit{bit}_bar", f"trim{bit}", "vss", "vss", "sg13_lv_nmos", 1.0, 1)
                     + " $ static level, minimum size keeps the pin load to gates")
        lines.append(mos(f"XMlevel_pmos{bit}", f"bit{bit}_bar", f"trim{bit}", "vdd", "vdd", "sg13_lv_pmos", 2.0, 1)
                     + " $ static level, twice the nmos for a centred threshold")
        lines.append(mos(f"XMdrive_nmos{bit}", f"bit{bit}", f"bit{bit}_bar", "vss", "vss", "sg13_lv_nmos", 2.0, 1)
                     + " $ drives the nmos switch gates, settles in a few ns")
        lines.append(mos(f"XMdrive_pmos{bit}", f"bit{bit}", f"bit{bit}_bar", "vdd", "vdd", "sg13_lv_pmos", 4.0, 1)
                     + " $ pulls the nmos switch gates to vdd, settles in a few ns")
    lines.append("")
    for side in ("p", "n"):
        lines += half(sizes, side)
    lines.append(".ends trim_bank")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    for name, value in NOMINAL_PF.items():
        parser.add_argument(f"--{name}", type=float, default=value, help=f"nominal {name} in pF at tt")
    parser.add_argument("--out", default=str(ROOT / "circuit" / "trim_bank.spice"))
    args = parser.parse_args()

    sizes = {name: size(name, getattr(args, name)) for name in NOMINAL_PF}
    pathlib.Path(args.out).write_text(netlist(sizes))

    print(f"{'cap':4} {'nominal':>8} {'step':>8} {'unit':>8} {'side':>7} {'off':>6} {'fixed':>13} "
          f"{'switch':>12} {'ron':>6} {'ron c':>7} {'area':>7}")
    print(f"{'':4} {'pF':>8} {'fF':>8} {'fF':>8} {'um':>7} {'fF':>6} {'pF':>13} "
          f"{'W um / ng':>12} {'ohm':>6} {'ns':>7} {'um2':>7}")
    total = 0.0
    for s in sizes.values():
        fixed = f"{s['plates']} x {s['fixed_ff'] / 1e3:.3f}"
        switch = f"{s['width']:g} / {s['fingers']}"
        area = s["plates"] * s["fixed_side"] ** 2 + len(UNIT_BITS) * s["unit_side"] ** 2
        total += area
        print(f"{s['name']:4} {s['nominal_pf']:8.2f} {s['step_ff']:8.1f} {s['unit_ff']:8.1f} "
              f"{s['unit_side']:7.2f} {s['off_ff']:6.1f} {fixed:>13} {switch:>12} {s['ron']:6.0f} "
              f"{s['ron_c_ns']:7.3f} {area:7.0f}")
    print(f"mim area {total:.0f} um2 per half, {2 * total:.0f} um2 for both halves")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
