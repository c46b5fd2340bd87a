trim bank halves against each other at the stored code, block alone
.include ../circuit/trim_bank.spice
.include ../trim/codes.spice

.option itl1=500

vdd vdd 0 {vdd}
vss vss 0 0

* trim pins from the rails through 1 kohm
vtrim0 rail0 0 {vdd * trim_b0}
vtrim1 rail1 0 {vdd * trim_b1}
vtrim2 rail2 0 {vdd * trim_b2}
rtrim0 rail0 trim0 1k
rtrim1 rail1 trim1 1k
rtrim2 rail2 trim2 1k

* capacitor nodes held at their levels in the filter
vin_p in_p 0 0.36 ac 1
vin_n in_n 0 0.36 ac 1
vhp_p hp_p 0 0.9
vhp_n hp_n 0 0.9
vgate_p gate_p 0 0.7 ac 1
vgate_n gate_n 0 0.7 ac 1
vsum_p sum_p 0 0.6 ac 1
vsum_n sum_n 0 0.6 ac 1

xdut in_p in_n hp_p hp_n gate_p gate_n sum_p sum_n trim0 trim1 trim2 vdd vss trim_bank

.control
let scale = 1e12 / (2 * pi * 1e6)
ac lin 1 1meg 1meg
let c1_p = abs(imag(i(vhp_p))) * scale
let c2_p = abs(imag(i(vgate_p))) * scale
let c3_p = abs(imag(i(vsum_p))) * scale
let c1_n = abs(imag(i(vhp_n))) * scale
let c2_n = abs(imag(i(vgate_n))) * scale
let c3_n = abs(imag(i(vsum_n))) * scale
let delta1 = 100 * abs(c1_n - c1_p) / c1_p
let delta2 = 100 * abs(c2_n - c2_p) / c2_p
let delta3 = 100 * abs(c3_n - c3_p) / c3_p
let half_delta = max(max(delta1, delta2), delta3)
echo "c1_pf = $&c1_p"
echo "c2_pf = $&c2_p"
echo "c3_pf = $&c3_p"
echo "half_delta_pct = $&half_delta"
.endc
.end
