homodyne-pipe supply and output current with enable low
.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice
.param enable_fall = 12u

vdd vdd 0 pwl(0 0 1u {vdd})
iin in_n in_p dc 0

.option method=gear reltol=1e-4

.control
save i(vdd) i(vsensep) i(vsensen) v(enable)
tran 20n 40u 0 50n
meas tran idd_on avg i(vdd) from=10u to=11u
meas tran idd_off avg i(vdd) from=38u to=40u
meas tran out_p_off avg i(vsensep) from=38u to=40u
meas tran out_n_off avg i(vsensen) from=38u to=40u
let on_ma = -idd_on * 1e3
let off_ua = -idd_off * 1e6
let out_p_ua = abs(out_p_off) * 1e6
let out_n_ua = abs(out_n_off) * 1e6
let output_off_ua = max(out_p_ua, out_n_ua)
print on_ma off_ua out_p_ua out_n_ua output_off_ua
.endc
.end
