trim bank capacitance and switch ron x c against code
.include ../circuit/trim_bank.spice

* The off plates are held only by leakage at slow, -40 C. Without more dc iterations the op
* falls back to a transient op there.
.option itl1=500

.param code = 3
.param in_level = 0.36
.param hp_level = 0.9
.param gate_level = 0.7
.param sum_level = 0.6

vdd vdd 0 {vdd}
vss vss 0 0

* trim pins from the rails through 1 kohm
vtrim0 rail0 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 rail1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 rail2 0 {vdd * floor(code / 4)}
rtrim0 rail0 trim0 1k
rtrim1 rail1 trim1 1k
rtrim2 rail2 trim2 1k

* capacitor nodes held at their dc levels, in at its worst case for the c1 switches
vin_p in_p 0 {in_level} ac 1
vin_n in_n 0 {in_level} ac 1
vhp_p hp_p 0 {hp_level}
vhp_n hp_n 0 {hp_level}
vgate_p gate_p 0 {gate_level} ac 1
vgate_n gate_n 0 {gate_level} ac 1
vsum_p sum_p 0 {sum_level} ac 1
vsum_n sum_n 0 {sum_level} ac 1

xdut in_p in_n hp_p hp_n gate_p gate_n sum_p sum_n trim0 trim1 trim2 vdd vss trim_bank

.control
let scale = 1e12 / (2 * pi * 1e6)

* figures at the deck's code
ac lin 1 1meg 1meg
let c1_pf = abs(imag(i(vhp_p))) * scale
let c2_pf = abs(imag(i(vgate_p))) * scale
let c3_pf = abs(imag(i(vsum_p))) * scale
let in_load_pf = abs(imag(i(vin_p))) * scale - c1_pf
let c1_n_pf = abs(imag(i(vhp_n))) * scale
let c2_n_pf = abs(imag(i(vgate_n))) * scale
let c3_n_pf = abs(imag(i(vsum_n))) * scale
let half_delta_pct = 100 * max(max(abs(c1_n_pf - c1_pf) / c1_pf, abs(c2_n_pf - c2_pf) / c2_pf), abs(c3_n_pf - c3_pf) / c3_pf)
echo c1_pf = $&c1_pf
echo c2_pf = $&c2_pf
echo c3_pf = $&c3_pf
echo in_load_pf = $&in_load_pf
echo half_delta_pct = $&half_delta_pct

* code table, p half
echo code c1_pf c2_pf c3_pf in_load_pf
set n = 0
while $n < 8
  alterparam code = $n
  reset
  ac lin 1 1meg 1meg
  let t1 = abs(imag(i(vhp_p))) * scale
  let t2 = abs(imag(i(vgate_p))) * scale
  let t3 = abs(imag(i(vsum_p))) * scale
  let t4 = abs(imag(i(vin_p))) * scale - t1
  echo table $n $&t1 $&t2 $&t3 $&t4
  let next = $n + 1
  set n = "$&next"
end

* ron x c unit with every switch on
alterparam code = 7
reset
op
let ron_c_ns = 0
let ron_c1 = 0
let ron_c2 = 0
let ron_c3 = 0
foreach unit 1_p 2_p 3_p 4_p 5_p 6_p 7_p 1_n 2_n 3_n 4_n 5_n 6_n 7_n
  let r1 = 1e9 * @c.xdut.xcc1_unit{$unit}.c1[capacitance] / @n.xdut.xmc1_switch{$unit}.nsg13_lv_nmos[gds]
  let r2 = 1e9 * @c.xdut.xcc2_unit{$unit}.c1[capacitance] / @n.xdut.xmc2_switch{$unit}.nsg13_lv_nmos[gds]
  let r3 = 1e9 * @c.xdut.xcc3_unit{$unit}.c1[capacitance] / @n.xdut.xmc3_switch{$unit}.nsg13_lv_pmos[gds]
  let ron_c1 = max(ron_c1, r1)
  let ron_c2 = max(ron_c2, r2)
  let ron_c3 = max(ron_c3, r3)
end
let ron_c_ns = max(max(ron_c1, ron_c2), ron_c3)
echo ron_c1_ns = $&ron_c1
echo ron_c2_ns = $&ron_c2
echo ron_c3_ns = $&ron_c3
echo ron_c_ns = $&ron_c_ns
.endc
.end
