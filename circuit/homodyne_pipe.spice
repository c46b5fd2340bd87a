* homodyne-pipe top level
.include constant_gm_bias.spice
.include biquad.spice
.include summing_mirror.spice
.include pole_mirror.spice
.include trim_bank.spice

.subckt homodyne_pipe in_p in_n out_p out_n trim0 trim1 trim2 enable vdd vss
xbias vbp vbn vcg vlift gate_p gate_n enable enable_bar vdd vss constant_gm_bias
xbiquad in_p in_n gate_p gate_n sum_p sum_n vbp vbn vcg vlift enable_bar vdd vss biquad
xsumming hp_p hp_n sum_p sum_n vbn enable enable_bar vdd vss summing_mirror
xpole sum_p sum_n out_p out_n enable vdd vss pole_mirror
xtrim in_p in_n hp_p hp_n gate_p gate_n sum_p sum_n trim0 trim1 trim2 vdd vss trim_bank
.ends homodyne_pipe

