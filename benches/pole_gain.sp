pole mirror dc current ratio, cell alone
.include ../circuit/pole_mirror.spice

vsupply vdd 0 {vdd}

* 90 ua drawn from each summing node, the standing current at tt
iin_p sum_p 0 90u
iin_n sum_n 0 90u

* 2 kohm rppd loads, sensed through 0 v sources
vsense_p out_p load_p 0
vsense_n out_n load_n 0
XRLP load_p 0 0 rppd w=2u l=15.4u
XRLN load_n 0 0 rppd w=2u l=15.4u

xdut sum_p sum_n out_p out_n vdd vdd 0 pole_mirror

.option method=gear reltol=1e-4

.control
op
let ratio_p = i(vsense_p) / 90u
let ratio_n = i(vsense_n) / 90u
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
.endc
.end
