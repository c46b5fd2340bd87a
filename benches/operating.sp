homodyne-pipe operating point from power-up: branch currents, headroom and the bias gm r
.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice

vdd vdd 0 pwl(0 0 1u {vdd})

* norton source
iin in_n in_p dc 0

.option method=gear reltol=1e-4

.control
save v(in_p) v(xdut.gate_p) v(xdut.sum_p) v(out_p) v(vdd) v(xdut.vlift)
+ v(xdut.xbiquad.follow_p) v(xdut.xbiquad.shift_p) v(xdut.xbiquad.source3_p) v(xdut.xbiquad.vbp_gate)
+ v(xdut.xpole.source_output_p) v(xdut.xbias.ns) v(xdut.xbias.hold)
+ @n.xdut.xbiquad.xm1_p.nsg13_lv_nmos[ids] @n.xdut.xbiquad.xm1_p.nsg13_lv_nmos[vdss]
+ @n.xdut.xbiquad.xm2_p.nsg13_lv_nmos[ids] @n.xdut.xbiquad.xm2_p.nsg13_lv_nmos[vdss]
+ @n.xdut.xbiquad.xm3_p.nsg13_lv_nmos[ids] @n.xdut.xbiquad.xm3_p.nsg13_lv_nmos[vdss]
+ @n.xdut.xbiquad.xmfollower_p.nsg13_lv_nmos[ids] @n.xdut.xbiquad.xmfollower_p.nsg13_lv_nmos[vdss]
+ @n.xdut.xbiquad.xmfollower_sink_p.nsg13_lv_nmos[vdss] @n.xdut.xbiquad.xmlift_p.nsg13_lv_nmos[ids]
+ @n.xdut.xbiquad.xmsource_in_p.nsg13_lv_pmos[vdss] @n.xdut.xbiquad.xmsource_gate_p.nsg13_lv_pmos[vdss]
+ @n.xdut.xbiquad.xmsource_gate_p.nsg13_lv_pmos[ids] @n.xdut.xbiquad.xmsource_gate_start_p.nsg13_lv_pmos[ids]
+ @n.xdut.xbiquad.xmsource_gate_start_p.nsg13_lv_pmos[vdss]
+ @n.xdut.xbiquad.xmgate_bias.nsg13_lv_pmos[ids] @n.xdut.xbiquad.xmgate_bias_sink.nsg13_lv_nmos[vdss]
+ @n.xdut.xpole.xmdiode_p.nsg13_lv_pmos[ids] @n.xdut.xpole.xmoutput_p.nsg13_lv_pmos[vdss]
+ @n.xdut.xsumming.xminput_p.nsg13_lv_pmos[ids] @n.xdut.xsumming.xmcopy_p.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmcore_diode.nsg13_lv_nmos[gm] @n.xdut.xbias.xmcore_wide.nsg13_lv_nmos[ids]
tran 10n 40u 0 20n
write operating.raw all
.endc
.end
