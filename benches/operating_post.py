#!/usr/bin/env python3
import numpy as np

from compose import raw_plot

plot = raw_plot("operating.raw")
time = np.real(plot.scale)
window = time >= time[-1] - 2e-6
if window.sum() < 10:
    raise SystemExit("operating: fewer than ten points in the averaging window")


def mean(name):
    return float(np.mean(np.real(plot[name])[window]))


def node(name):
    return mean(f"v({name})")


def device(path, quantity):
    # ngspice writes an operating-point vector as i(@...) or v(@...)
    name = f"@n.xdut.{path}[{quantity}]"
    for written in (name, f"i({name})", f"v({name})"):
        if written in plot:
            return mean(written)
    return mean(name)


NMOS = "nsg13_lv_nmos"
PMOS = "nsg13_lv_pmos"

vdd = node("vdd")
in_v, gate_v, sum_v = node("in_p"), node("xdut.gate_p"), node("xdut.sum_p")
follow_v, shift_v = node("xdut.xbiquad.follow_p"), node("xdut.xbiquad.shift_p")
source3_v, vbp_gate_v = node("xdut.xbiquad.source3_p"), node("xdut.xbiquad.vbp_gate")

for label, path in (("m1", f"xbiquad.xm1_p.{NMOS}"), ("m2", f"xbiquad.xm2_p.{NMOS}"),
                    ("m3", f"xbiquad.xm3_p.{NMOS}"), ("follower", f"xbiquad.xmfollower_p.{NMOS}"),
                    ("lift", f"xbiquad.xmlift_p.{NMOS}"), ("source_gate", f"xbiquad.xmsource_gate_p.{PMOS}"),
                    ("source_gate_start", f"xbiquad.xmsource_gate_start_p.{PMOS}"),
                    ("gate_bias", f"xbiquad.xmgate_bias.{PMOS}"), ("pole", f"xpole.xmdiode_p.{PMOS}"),
                    ("tap", f"xsumming.xminput_p.{PMOS}"), ("copy", f"xsumming.xmcopy_p.{PMOS}")):
    print(f"{label}_ua = {abs(device(path, 'ids')) * 1e6:.2f}")

# vds - vdsat of every device that must stay saturated, p half
margins = {
    "m1": in_v - device(f"xbiquad.xm1_p.{NMOS}", "vdss"),
    "m2": sum_v - device(f"xbiquad.xm2_p.{NMOS}", "vdss"),
    "m3": gate_v - source3_v - device(f"xbiquad.xm3_p.{NMOS}", "vdss"),
    "follower": vdd - follow_v - device(f"xbiquad.xmfollower_p.{NMOS}", "vdss"),
    "follower_sink": follow_v - device(f"xbiquad.xmfollower_sink_p.{NMOS}", "vdss"),
    "source_in": vdd - in_v - device(f"xbiquad.xmsource_in_p.{PMOS}", "vdss"),
    "source_gate": vdd - gate_v - device(f"xbiquad.xmsource_gate_p.{PMOS}", "vdss"),
    "source_gate_start": vdd - gate_v - device(f"xbiquad.xmsource_gate_start_p.{PMOS}", "vdss"),
    "gate_bias_sink": vbp_gate_v - device(f"xbiquad.xmgate_bias_sink.{NMOS}", "vdss"),
    "out": node("xdut.xpole.source_output_p") - node("out_p") - device(f"xpole.xmoutput_p.{PMOS}", "vdss"),
}
for label, value in margins.items():
    print(f"{label}_margin_v = {value:.3f}")
print(f"least_margin_v = {min(margins.values()):.3f}")

resistor = node("xdut.xbias.ns") / abs(device(f"xbias.xmcore_wide.{NMOS}", "ids"))
print(f"gm_r = {device(f'xbias.xmcore_diode.{NMOS}', 'gm') * resistor:.4f}")
for label, name in (("in", "in_p"), ("source3", "xdut.xbiquad.source3_p"), ("gate", "xdut.gate_p"),
                    ("vbp_gate", "xdut.xbiquad.vbp_gate"), ("shift", "xdut.xbiquad.shift_p"),
                    ("sum", "xdut.sum_p"), ("hold", "xdut.xbias.hold"), ("lift", "xdut.vlift")):
    print(f"{label}_v = {node(name):.3f}")
