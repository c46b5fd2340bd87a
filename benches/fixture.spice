* trim pins from the rails through 1 kOhm; each rail follows vdd, also while it ramps
erail0 rail0 0 vdd 0 {trim_b0}
erail1 rail1 0 vdd 0 {trim_b1}
erail2 rail2 0 vdd 0 {trim_b2}
rtrim0 rail0 trim0 1k
rtrim1 rail1 trim1 1k
rtrim2 rail2 trim2 1k

* enable pin the same way, low from enable_fall until enable_rise (s), 1 ns edges; a deck sets
* both after this file, and by default the rail follows vdd throughout
.param enable_fall = 1
.param enable_rise = 2
berail_enable rail_enable 0 v = v(vdd) * max(1 - min(max((time - {enable_fall}) * 1e9, 0), 1), min(max((time - {enable_rise}) * 1e9, 0), 1))
renable rail_enable enable 1k

* 40 kOhm rppd across the inputs, the norton source's own resistance
XRS in_p in_n 0 rppd w=0.5u l=77u

* 2 kOhm rppd loads standing for the next stage, sensed through 0 V sources
vsensep out_p load_p 0
vsensen out_n load_n 0
XRLP load_p 0 0 rppd w=2u l=15.4u
XRLN load_n 0 0 rppd w=2u l=15.4u

xdut in_p in_n out_p out_n trim0 trim1 trim2 enable vdd 0 homodyne_pipe

