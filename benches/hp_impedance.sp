hp impedance, copy ratio and headroom of the summing mirror, hp loaded as in the filter
.include ../circuit/summing_mirror.spice
.include ../circuit/constant_gm_bias.spice

* the low-pass sink on sum stands in for m2 at its typical share of the corner's current, with
* the low-pass branch at half of m1's current (about 63 uA at tt)
.param scale = {skew < 0 ? 0.65 : (skew > 0 ? 1.5 : 1)}
.param sink = {63u*scale}

* supply and bias
vsupply vdd 0 {vdd}
vblock vdd vdd_block 0
xbias vbp vbn vcg vlift gate_level gate_level vdd 0 constant_gm_bias
* gate nodes of the biquad, held where the level servo leaves them
vgate gate_level 0 {vdd - 0.4}

xdut hp_p hp_n sum_p sum_n vbn vdd_block 0 summing_mirror

* hp load, c1 in series with the biquad's input above band, plus plate and wire
vhp_p load_p hp_p 0
XC1a_p load_p c1_p cap_cmim w=50u l=50u
XC1b_p load_p c1_p cap_cmim w=50u l=50u
XC1c_p load_p c1_p cap_cmim w=50u l=50u
XC1d_p load_p c1_p cap_cmim w=50u l=50u
XC1e_p load_p c1_p cap_cmim w=50u l=50u
XC1f_p load_p c1_p cap_cmim w=50u l=50u
XC1g_p load_p c1_p cap_cmim w=50u l=50u
XC1h_p load_p c1_p cap_cmim w=50u l=50u
XRin_p c1_p 0 0 rppd w=1u l=3.6u
Cplate_p load_p 0 0.5p
itest_p 0 load_p dc 0 ac 1

vhp_n load_n hp_n 0
XC1a_n load_n c1_n cap_cmim w=50u l=50u
XC1b_n load_n c1_n cap_cmim w=50u l=50u
XC1c_n load_n c1_n cap_cmim w=50u l=50u
XC1d_n load_n c1_n cap_cmim w=50u l=50u
XC1e_n load_n c1_n cap_cmim w=50u l=50u
XC1f_n load_n c1_n cap_cmim w=50u l=50u
XC1g_n load_n c1_n cap_cmim w=50u l=50u
XC1h_n load_n c1_n cap_cmim w=50u l=50u
XRin_n c1_n 0 0 rppd w=1u l=3.6u
Cplate_n load_n 0 0.5p
itest_n 0 load_n dc 0 ac 1 180

* sum load, a degenerated pmos diode and the low-pass sink; 2.6k of degeneration puts sum at rest
* between 0.47 v (slow, -40 c) and 0.75 v (fast, 125 c)
* the source in series with each diode moves sum across its window without changing the load
vsum_p sum_p diode_p dc 0
XMload_p diode_p diode_p degen_p vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XRload_p vdd degen_p 0 rppd w=1u l=10u
isink_p diode_p 0 {sink}

vsum_n sum_n diode_n dc 0
XMload_n diode_n diode_n degen_n vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XRload_n vdd degen_n 0 rppd w=1u l=10u
isink_n diode_n 0 {sink}

.option method=gear reltol=1e-4

.control
* supply current of record from a transient
tran 2n 1u
meas tran supply_a avg i(vblock) from=0.5u to=1u
let supply_ua = supply_a*1e6
echo "supply_ua = $&supply_ua"

* headroom at rest, vds - vdsat of each device that must stay saturated
op
let hp_dc = v(hp_p)
let sum_dc = v(sum_p)
echo "hp_dc_v = $&hp_dc"
echo "sum_dc_v = $&sum_dc"
let offset = 0.45 - sum_dc
set offset_low = $&offset
let offset = 0.75 - sum_dc
set offset_high = $&offset
let shift = v(xdut.pbias) - v(xdut.replica_source)
echo "shift_v = $&shift"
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

* impedance and copy ratio with sum at rest
ac dec 40 1k 100meg
let z_p = mag(v(hp_p)/i(vhp_p))
let z_n = mag(v(hp_n)/i(vhp_n))
let copy_p = i(vsum_p)/i(vhp_p)
let copy_mag = mag(copy_p)
let copy_phase = 180/pi*ph(copy_p)
meas ac zmax_p max z_p from=1k to=30meg
meas ac zmax_n max z_n from=1k to=30meg
let hp_impedance = (zmax_p + zmax_n)/2 + abs(zmax_p - zmax_n)/2
echo "hp_impedance_ohm = $&hp_impedance"
meas ac copy_ratio find copy_mag at=1meg
meas ac copy_ratio_5mhz find copy_mag at=5meg
meas ac copy_phase_deg find copy_phase at=1meg
let copy_error_rest = 100*(copy_ratio*13 - 1)
echo "copy_error_rest_pct = $&copy_error_rest"
set error_rest = $&copy_error_rest

* copy ratio with sum at each end of its 0.45 V to 0.75 V window
alter vsum_p dc = $offset_low
alter vsum_n dc = $offset_low
ac dec 40 1k 100meg
let copy_mag = mag(i(vsum_p)/i(vhp_p))
meas ac copy_ratio_low find copy_mag at=1meg
let copy_error_low = 100*(copy_ratio_low*13 - 1)
echo "copy_error_low_pct = $&copy_error_low"
set error_low = $&copy_error_low

alter vsum_p dc = $offset_high
alter vsum_n dc = $offset_high
op
let copy_margin_high_sum = abs(@n.xdut.xmcopy_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcopy_p.nsg13_lv_pmos[vdss])
echo "copy_margin_high_sum_v = $&copy_margin_high_sum"
ac dec 40 1k 100meg
let copy_mag = mag(i(vsum_p)/i(vhp_p))
meas ac copy_ratio_high find copy_mag at=1meg
let copy_error_high = 100*(copy_ratio_high*13 - 1)
echo "copy_error_high_pct = $&copy_error_high"

* error of record, the largest of the three
let copy_error = $error_rest
if abs($error_low) > abs(copy_error)
  let copy_error = $error_low
end
if abs(copy_error_high) > abs(copy_error)
  let copy_error = copy_error_high
end
echo "copy_error_pct = $&copy_error"
.endc
.end
