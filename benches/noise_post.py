#!/usr/bin/env python3
"""Output noise by device group, integrated from the per-device spectra of the noise run."""

import collections
import pathlib
import re
import sys

import numpy as np

from compose import environment, raw_plot

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import blocks  # noqa: E402

# a device's own spectrum, not one of its parts (flicker, thermal, junctions, resistor ends)
PART = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell"
                  r"|1overf|thermal|body|end)$")
CELLS = {"xbiquad": "biquad_other", "xsumming": "tap_other", "xbias": "bias", "xtrim": "trim_bank"}
RESISTORS = {"xbiquad": "shift_resistor", "xsumming": "tap_replica", "xpole": "pole_resistors"}
POLE_RESISTORS = {"xrdiode_p": "pole_resistors", "xrdiode_n": "pole_resistors",
                  "xroutput_p": "pole_resistors", "xroutput_n": "pole_resistors"}


def group_of(device, kind, roles):
    if device in roles:
        return roles[device]
    parts = device.split(".")
    if kind.startswith("nr") and len(parts) >= 2 and parts[1] in RESISTORS:
        return RESISTORS[parts[1]]
    if len(parts) >= 3 and parts[0] == "xdut":
        if parts[1] == "xpole":
            return POLE_RESISTORS.get(parts[2], "pole_other")
        return CELLS.get(parts[1], "other")
    return "fixture"


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    roles = {}
    for (role, _), members in blocks.devices((folder / "cells.spice").read_text()).items():
        for device in members:
            roles[device.path] = role

    plot = raw_plot("noise_spectra.raw")
    frequency = np.real(plot.scale)
    power = collections.defaultdict(float)
    total = 0.0
    for name in plot.names[1:]:
        if not name.startswith("onoise_") or name == "onoise_spectrum" or PART.search(name):
            continue
        # onoise_n.xdut.xbiquad.x12.nsg13_lv_nmos: drop the kind and the model's own last level
        path = name[len("onoise_"):]
        path = path.split(".", 1)[1] if "." in path else path
        device, kind = path.rsplit(".", 1) if path.count(".") >= 2 else (path, "")
        value = float(np.trapezoid(np.abs(np.real(plot[name])) ** 2, frequency))
        power[group_of(device, kind, roles)] += value
        total += value

    spectrum = float(np.trapezoid(np.abs(np.real(plot["onoise_spectrum"])) ** 2, frequency))
    if not power or not spectrum:
        sys.exit("noise_post: the noise run wrote no device spectra")
    print(f"noise_devices_na = {np.sqrt(total) * 1e9:.3f}")
    print(f"noise_spectrum_na = {np.sqrt(spectrum) * 1e9:.3f}")
    for group, value in sorted(power.items(), key=lambda item: -item[1]):
        print(f"noise_{group}_na = {np.sqrt(value) * 1e9:.3f}")
        print(f"noise_{group}_share_pct = {100 * value / spectrum:.2f}")


main()
