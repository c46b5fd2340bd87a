biquad dc current gain and low-pass peaking, block alone with its capacitors at the stored code
.include ../circuit/biquad.spice
.include ../circuit/constant_gm_bias.spice
.include ../circuit/pole_mirror.spice
.include ../trim/codes.spice

* c1 and c2 of one half at the code, as square kit plates
.param c1_side = {sqrt(41.2e3 * (0.8 + 0.0686 * trim_code) / 1.5) * 1e-6}
.param c2_side = {sqrt(18.9e3 * (0.8 + 0.0686 * trim_code) / 1.5) * 1e-6}

vsupply vdd 0 {vdd}
xbias vbp vbn vcg vdd 0 constant_gm_bias
xdut in_p in_n gate_p gate_n lp_p lp_n vbp vcg vdd 0 biquad

* capacitors, c1 returned to ground as through an ideal tap
XC1P in_p 0 cap_cmim w={c1_side} l={c1_side}
XC1N in_n 0 cap_cmim w={c1_side} l={c1_side}
XC2P gate_p 0 cap_cmim w={c2_side} l={c2_side}
XC2N gate_n 0 cap_cmim w={c2_side} l={c2_side}

* norton source across the inputs with its 40 kohm rppd
XRS in_p in_n 0 rppd w=0.5u l=77u
isig in_n in_p dc 0 ac 1

* low-pass currents sensed into the pole mirror, which drives the 2 kohm loads
vlp_p sum_p lp_p 0
vlp_n sum_n lp_n 0
xpole sum_p sum_n out_p out_n vdd 0 pole_mirror
XRLP out_p 0 0 rppd w=2u l=15.4u
XRLN out_n 0 0 rppd w=2u l=15.4u

.option method=gear reltol=1e-4

.control
ac dec 40 100k 50meg
let gain = mag((i(vlp_p) - i(vlp_n)) / 2)
meas ac dc_gain find gain at=100k
let dc_gain_db = 20 * log10(dc_gain)
echo "dc_gain_db = $&dc_gain_db"
meas ac peak max gain from=100k to=50meg
let peak_db = 20 * log10(peak / dc_gain)
echo "peak_db = $&peak_db"
.endc
.end
