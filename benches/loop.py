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

# subcircuit, driver net, forward device's drain net, label
LOOPS = [
    ("biquad", "shift_p", "in_p", "biquad"),
    ("summing_mirror", "mirror_p", "drain_p", "tap"),
]

INJECTION_BODY = """vdd vdd 0 {vdd}
iin in_n in_p dc 0

.control
ac dec 40 10k 2G
write RAWFILE v(xdut.INSTANCE.DRIVER) v(xdut.INSTANCE.BREAK) i(v.xdut.INSTANCE.vloopinj)
.endc
"""

INSTANCES = {"biquad": "xbiquad", "summing_mirror": "xsumming"}


def open_loop(cells, subckt, driver, drain, voltage, current):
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
            if fields[2] == driver and drain in (fields[1], fields[3]):
                fields[2] = f"{driver}_break"
                lines[index] = " ".join(fields)
                moved += 1
    if not moved:
        raise SimulationError(f"no device in {subckt} with drain {drain} and gate {driver}")
    injection = [
        f"vloopinj {driver}_break {driver} dc 0 ac {voltage}",
        f"iloopinj vss {driver} dc 0 ac {current}",
    ]
    text = "\n".join(lines[:-1] + injection + lines[-1:])
    return cells[:block.start()] + text + cells[block.end():]


def margin(folder, header, cells, subckt, driver, drain, label):
    instance = INSTANCES[subckt]
    vectors = {}
    for name, voltage, current in (("voltage", 1, 0), ("current", 0, 1)):
        run_name = f"{label}_{name}"
        body = (INJECTION_BODY.replace("RAWFILE", f"{run_name}.raw").replace("INSTANCE", instance)
                .replace("DRIVER", driver).replace("BREAK", f"{driver}_break"))
        run(folder, run_name, deck(f"homodyne-pipe {label} loop, {name} injection", header,
                                   open_loop(cells, subckt, driver, drain, voltage, current), body))
        plot, = read_raw(folder / f"{run_name}.raw")
        vectors[name] = plot
    frequency = np.real(vectors["voltage"].scale)
    driver_node = f"v(xdut.{instance}.{driver})"
    break_node = f"v(xdut.{instance}.{driver}_break)"
    branch = f"i(v.xdut.{instance}.vloopinj)"
    voltage_ratio = -vectors["voltage"][driver_node] / vectors["voltage"][break_node]
    into_break = -vectors["current"][branch]
    current_ratio = -(1 - into_break) / into_break
    loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)

    magnitude = np.abs(loop)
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
    for subckt, driver, drain, label in LOOPS:
        value, crossover, low_gain, gain_margin = margin(folder, header, cells, subckt, driver, drain, label)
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
