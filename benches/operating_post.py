#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import read_raw  # noqa: E402

plot, = read_raw(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "operating.raw")
time = np.real(plot.scale)
window = time >= time[-1] - 2e-6
if window.sum() < 10:
    sys.exit("operating: fewer than ten points in the averaging window")


def mean(name):
    return float(np.mean(np.real(plot[name])[window]))


def device(path, quantity):
    # ngspice writes an operating-point vector as i(@...) or v(@...)
    name = f"@n.xdut.{path}[{quantity}]"
    for written in (name, f"i({name})", f"v({name})"):
        if written in plot:
            return mean(written)
    return mean(name)


print(f"m1_ua = {abs(device('xbiquad.xm1p.nsg13_lv_nmos', 'ids')) * 1e6:.2f}")
print(f"m3_ua = {abs(device('xbiquad.xm3p.nsg13_lv_nmos', 'ids')) * 1e6:.2f}")
print(f"follower_ua = {abs(device('xbiquad.xm4p.nsg13_lv_nmos', 'ids')) * 1e6:.2f}")
print(f"pole_ua = {abs(device('xpole.xmdp.nsg13_lv_pmos', 'ids')) * 1e6:.2f}")
print(f"tap_ua = {abs(device('xsumming.xminput_p.nsg13_lv_pmos', 'ids')) * 1e6:.2f}")
print(f"copy_ua = {abs(device('xsumming.xmcopy_p.nsg13_lv_pmos', 'ids')) * 1e6:.2f}")

in_v, gate_v = mean("v(in_p)"), mean("v(xdut.gate_p)")
print(f"m1_margin_v = {in_v - device('xbiquad.xm1p.nsg13_lv_nmos', 'vdss'):.3f}")
print(f"m3_margin_v = {gate_v - in_v - device('xbiquad.xm3p.nsg13_lv_nmos', 'vdss'):.3f}")
output_vsd = mean("v(xdut.xpole.sourceo_p)") - mean("v(out_p)")
print(f"out_margin_v = {output_vsd - device('xpole.xmop.nsg13_lv_pmos', 'vdss'):.3f}")

resistor = mean("v(xdut.xbias.ns)") / abs(device('xbias.xmn2.nsg13_lv_nmos', 'ids'))
print(f"gm_r = {device('xbias.xmn1.nsg13_lv_nmos', 'gm') * resistor:.4f}")
print(f"in_v = {in_v:.3f}")
print(f"gate_v = {gate_v:.3f}")
print(f"sum_v = {mean('v(xdut.sum_p)'):.3f}")
