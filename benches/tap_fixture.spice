
* the low-pass sink on sum stands in for m2 at its typical share of the corner's current, with
* the low-pass branch at half of m1's current (about 63 uA at tt)
.param scale = {skew < 0 ? 0.65 : (skew > 0 ? 1.5 : 1)}
.param sink = {63u*scale}

* supply and bias
vsupply vdd 0 {vdd}
vblock vdd vdd_block 0
* the level servo's sense gates sit on vdd, so it rests; it drives only vlift, which has no load here
xbias vbp vbn vcg vlift vdd vdd vdd enable_bar vdd 0 constant_gm_bias

xdut hp_p hp_n sum_p sum_n vbn vdd enable_bar vdd_block 0 summing_mirror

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
