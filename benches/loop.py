#!/usr/bin/env python3
"""Phase margin of the filter's feedback loops, opened by double injection (Middlebrook).

Each loop is opened inside its subcircuit at the gate of the device that it drives: the gate
is moved to a new net, a voltage source joins it back to its driver and a current source
injects at the driver's side. The loop is found by connectivity (gate net, and the drain net on
either diffusion), so it serves the schematic and an extracted netlist with the same net names.
"""

import re

import numpy as np

from compose import SimulationError, command, deck, inputs, run
from measure import read_raw

# subcircuit, driver net, drain nets of the forward devices, label, whether it may sit idle
# the level servo is idle where the follower alone holds the gate nodes low enough (the slow
# corner); its loop gain then stays below unity at every frequency and it has no margin figure
LOOPS = [
    ("biquad", "shift_p", ("in_p",), "biquad", False),
    ("summing_mirror", "mirror_p", ("drain_p",), "tap", False),
    ("biquad", "vlift", ("shift_p", "shift_n"), "servo", True),
]

INJECTION_BODY = """vdd vdd 0 {vdd}
iin in_n in_p dc 0

.control
ac dec 40 10k 2G
write RAWFILE v(DRIVER_PATH) v(xdut.INSTANCE.BREAK) i(v.xdut.INSTANCE.vloopinj)
.endc
"""

INSTANCES = {"biquad": "xbiquad", "summing_mirror": "xsumming"}


def open_loop(cells, subckt, driver, drains, voltage, current):
    pattern = re.compile(rf"^\.subckt\s+{subckt}\b.*?^\.ends\b[^\n]*$", re.S | re.M | re.I)
    block = pattern.search(cells)
    if not block:
        raise SimulationError(f"no subcircuit {subckt} in the netlist")
    lines = block.group(0).splitlines()
    moved = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and "mos" in line.lower():
            # an extracted finger may list its drain in the source's place
            if fields[2] == driver and (fields[1] in drains or fields[3] in drains):
                fields[2] = f"{driver}_break"
                lines[index] = " ".join(fields)
                moved += 1
    if not moved:
        raise SimulationError(f"no device in {subckt} with drain in {drains} and gate {driver}")
    injection = [
        f"vloopinj {driver}_break {driver} dc 0 ac {voltage}",
        f"iloopinj vss {driver} dc 0 ac {current}",
    ]
    text = "\n".join(lines[:-1] + injection + lines[-1:])
    return cells[:block.start()] + text + cells[block.end():]


def ports(cells, subckt):
    header = re.search(rf"^\.subckt\s+{subckt}\b([^\n]*)", cells, re.M | re.I)
    return header.group(1).split() if header else []


def loop_gain(voltage_ratio, into_break):
    """Middlebrook's loop gain from the voltage ratio -v(driver)/v(break) of the voltage injection and
    the share of the injected current that flows on into the break side in the current injection."""
    # the driver side returns 1 - into_break of the unit injection towards the break, so Ti is
    # +(1 - into_break)/into_break. The sign shows only where both sides load the break: a break
    # between two plain capacitors must read zero, and with the sign flipped it reads about -0.6.
    current_ratio = (1 - into_break) / into_break
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(folder, header, cells, subckt, driver, drains, label, may_idle):
    instance = INSTANCES[subckt]
    # a port of the subcircuit is named after the top-level net it joins
    driver_path = f"xdut.{driver}" if driver in ports(cells, subckt) else f"xdut.{instance}.{driver}"
    vectors = {}
    for name, voltage, current in (("voltage", 1, 0), ("current", 0, 1)):
        run_name = f"{label}_{name}"
        body = (INJECTION_BODY.replace("RAWFILE", f"{run_name}.raw").replace("DRIVER_PATH", driver_path)
                .replace("INSTANCE", instance).replace("BREAK", f"{driver}_break"))
        run(folder, run_name, deck(f"homodyne-pipe {label} loop, {name} injection", header,
                                   open_loop(cells, subckt, driver, drains, voltage, current), body))
        plot, = read_raw(folder / f"{run_name}.raw")
        vectors[name] = plot
    frequency = np.real(vectors["voltage"].scale)
    driver_node = f"v({driver_path})"
    break_node = f"v(xdut.{instance}.{driver}_break)"
    branch = f"i(v.xdut.{instance}.vloopinj)"
    voltage_ratio = -vectors["voltage"][driver_node] / vectors["voltage"][break_node]
    loop = loop_gain(voltage_ratio, -vectors["current"][branch])

    magnitude = np.abs(loop)
    if may_idle and magnitude.max() <= 1:
        return None, None, magnitude.max(), None
    if magnitude[0] <= 1:
        raise SimulationError(f"{label} loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, no crossover")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if crossings.size == 0:
        raise SimulationError(f"{label} loop gain never falls to unity below {frequency[-1]:.3g} Hz")
    # the first fall through unity is the loop's crossover; above it the gain may come back
    # towards unity through parasitic paths, which the gain margin covers
    index = crossings[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    weight = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossover = 10 ** (np.log10(frequency[index]) + weight * np.log10(frequency[index + 1] / frequency[index]))
    phase_at = phase[index] + weight * (phase[index + 1] - phase[index])
    wrapped = (phase + 180) % 360 - 180
    flips = np.nonzero(np.abs(np.diff(wrapped)) > 180)[0]
    flips = flips[frequency[flips] > crossover]
    gain_margin = -20 * np.log10(np.maximum(magnitude[flips], magnitude[flips + 1]).max()) if flips.size else None
    return 180 - abs((phase_at + 180) % 360 - 180), crossover, magnitude[0], gain_margin


def main():
    folder, header, cells = inputs()
    margins = []
    for subckt, driver, drains, label, may_idle in LOOPS:
        value, crossover, low_gain, gain_margin = margin(folder, header, cells, subckt, driver, drains, label,
                                                         may_idle)
        if value is None:
            print(f"note: the {label} loop is idle, its gain stays below unity at every frequency")
            print(f"{label}_peak_gain_db = {20 * np.log10(low_gain):.2f}")
            continue
        margins.append(value)
        print(f"{label}_margin_deg = {value:.2f}")
        print(f"{label}_crossover_mhz = {crossover / 1e6:.3f}")
        print(f"{label}_low_gain_db = {20 * np.log10(low_gain):.2f}")
        if gain_margin is None:
            print(f"note: the {label} loop's phase stays short of 180 degrees up to 2 GHz, so it has no gain margin figure")
        else:
            print(f"{label}_gain_margin_db = {gain_margin:.2f}")
    print(f"phase_margin_deg = {min(margins):.2f}")


if __name__ == "__main__":
    command(main)
