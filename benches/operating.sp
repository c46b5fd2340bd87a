homodyne-pipe operating point from power-up: branch currents, headroom and the bias gm r
.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice

vdd vdd 0 pwl(0 0 1u {vdd})

* norton source
iin in_n in_p dc 0

.option method=gear reltol=1e-4

.control
save v(in_p) v(xdut.gate_p) v(xdut.sum_p) v(out_p) v(xdut.xpole.sourceo_p) v(xdut.xbias.ns) @n.xdut.xbiquad.xm1p.nsg13_lv_nmos[ids] @n.xdut.xbiquad.xm1p.nsg13_lv_nmos[vdss] @n.xdut.xbiquad.xm3p.nsg13_lv_nmos[ids] @n.xdut.xbiquad.xm3p.nsg13_lv_nmos[vdss] @n.xdut.xbiquad.xm4p.nsg13_lv_nmos[ids] @n.xdut.xpole.xmdp.nsg13_lv_pmos[ids] @n.xdut.xpole.xmop.nsg13_lv_pmos[vdss] @n.xdut.xsumming.xminput_p.nsg13_lv_pmos[ids] @n.xdut.xsumming.xmcopy_p.nsg13_lv_pmos[ids] @n.xdut.xbias.xmn1.nsg13_lv_nmos[gm] @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]
tran 10n 20u 0 20n

write operating.raw v(in_p) v(xdut.gate_p) v(xdut.sum_p) v(out_p) v(xdut.xpole.sourceo_p) v(xdut.xbias.ns) @n.xdut.xbiquad.xm1p.nsg13_lv_nmos[ids] @n.xdut.xbiquad.xm1p.nsg13_lv_nmos[vdss] @n.xdut.xbiquad.xm3p.nsg13_lv_nmos[ids] @n.xdut.xbiquad.xm3p.nsg13_lv_nmos[vdss] @n.xdut.xbiquad.xm4p.nsg13_lv_nmos[ids] @n.xdut.xpole.xmdp.nsg13_lv_pmos[ids] @n.xdut.xpole.xmop.nsg13_lv_pmos[vdss] @n.xdut.xsumming.xminput_p.nsg13_lv_pmos[ids] @n.xdut.xsumming.xmcopy_p.nsg13_lv_pmos[ids] @n.xdut.xbias.xmn1.nsg13_lv_nmos[gm] @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]
.endc
.end
