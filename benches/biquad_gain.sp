biquad low-pass dc current gain, block alone with its capacitors at the stored code
.include ../circuit/biquad.spice
.include ../circuit/constant_gm_bias.spice
.include ../circuit/pole_mirror.spice
.include ../circuit/trim_bank.spice
.include ../trim/codes.spice

vsupply vdd 0 {vdd}
xbias vbp vbn vcg vlift gate_p gate_n vdd enable_bar vdd 0 constant_gm_bias
xdut in_p in_n gate_p gate_n lp_p lp_n vbp vbn vcg vlift enable_bar vdd 0 biquad

* c1, c2 and c3 from the trim bank at the stored code, hp on ground as through an ideal tap
vtrim0 trim0 0 {vdd * trim_b0}
vtrim1 trim1 0 {vdd * trim_b1}
vtrim2 trim2 0 {vdd * trim_b2}
xtrim in_p in_n 0 0 gate_p gate_n sum_p sum_n trim0 trim1 trim2 vdd 0 trim_bank

* norton source across the inputs with its 40 kohm rppd
XRS in_p in_n 0 rppd w=0.5u l=77u
isig in_n in_p dc 0 ac 1

* low-pass currents sensed into the pole mirror, which drives the 2 kohm loads
vlp_p sum_p lp_p 0
vlp_n sum_n lp_n 0
xpole sum_p sum_n out_p out_n vdd vdd 0 pole_mirror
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
