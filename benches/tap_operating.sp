summing mirror headroom and branch currents, hp loaded as in the filter
.include ../circuit/summing_mirror.spice
.include ../circuit/constant_gm_bias.spice
.include tap_fixture.spice

.option method=gear reltol=1e-4

.control
* vds - vdsat of each device that must stay saturated, at rest
op
let loop_margin = abs(@n.xdut.xmloop_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmloop_p.nsg13_lv_nmos[vdss])
let input_margin = abs(@n.xdut.xminput_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xminput_p.nsg13_lv_pmos[vdss])
let copy_margin = abs(@n.xdut.xmcopy_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcopy_p.nsg13_lv_pmos[vdss])
let pullup_margin = abs(@n.xdut.xmpullup_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmpullup_p.nsg13_lv_pmos[vdss])
let sink_margin = abs(@n.xdut.xmsink_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmsink_p.nsg13_lv_nmos[vdss])
let source_margin = abs(@n.xdut.xmsource.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmsource.nsg13_lv_pmos[vdss])
let reference_sink_margin = abs(@n.xdut.xmreference_sink.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmreference_sink.nsg13_lv_nmos[vdss])
let sink_bias_margin = abs(@n.xdut.xmsink_bias.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmsink_bias.nsg13_lv_pmos[vdss])
echo "loop_margin_v = $&loop_margin"
echo "input_margin_v = $&input_margin"
echo "copy_margin_v = $&copy_margin"
echo "pullup_margin_v = $&pullup_margin"
echo "sink_margin_v = $&sink_margin"
echo "source_margin_v = $&source_margin"
echo "reference_sink_margin_v = $&reference_sink_margin"
echo "sink_bias_margin_v = $&sink_bias_margin"
let input_ua = abs(@n.xdut.xminput_p.nsg13_lv_pmos[ids])*1e6
let loop_ua = abs(@n.xdut.xmloop_p.nsg13_lv_nmos[ids])*1e6
echo "input_ua = $&input_ua"
echo "loop_ua = $&loop_ua"

* the copy with sum at the top of its 0.75 V window
let offset = 0.75 - v(sum_p)
alter vsum_p dc = $&offset
alter vsum_n dc = $&offset
op
let copy_margin_high_sum = abs(@n.xdut.xmcopy_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcopy_p.nsg13_lv_pmos[vdss])
echo "copy_margin_high_sum_v = $&copy_margin_high_sum"
.endc
.end
