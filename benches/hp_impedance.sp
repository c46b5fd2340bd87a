hp impedance and copy ratio of the summing mirror, hp loaded as in the filter
.include ../circuit/summing_mirror.spice
.include ../circuit/constant_gm_bias.spice

* the low-pass sink on sum stands in for m2, at its typical share of the corner's current
.param scale = {skew < 0 ? 0.65 : (skew > 0 ? 1.5 : 1)}

* supply and bias
vsupply vdd 0 {vdd}
vblock vdd vdd_block 0
xbias vbp vbn vcg vdd 0 constant_gm_bias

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

* sum load, a degenerated pmos diode near 0.6 v and the low-pass sink
vsum_p sum_p diode_p 0
XMload_p diode_p diode_p degen_p vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XRload_p vdd degen_p 0 rppd w=1u l=7.5u
isink_p diode_p 0 {80u*scale}

vsum_n sum_n diode_n 0
XMload_n diode_n diode_n degen_n vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XRload_n vdd degen_n 0 rppd w=1u l=7.5u
isink_n diode_n 0 {80u*scale}

.option method=gear reltol=1e-4

.control
* supply current of record from a transient
tran 2n 1u
meas tran supply_a avg i(vblock) from=0.5u to=1u
let supply_ua = supply_a*1e6
echo "supply_ua = $&supply_ua"

op
let hp_dc = v(hp_p)
let sum_dc = v(sum_p)
echo "hp_dc_v = $&hp_dc"
echo "sum_dc_v = $&sum_dc"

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
let copy_error = 100*(copy_ratio*13/2 - 1)
echo "copy_error_pct = $&copy_error"
.endc
.end
