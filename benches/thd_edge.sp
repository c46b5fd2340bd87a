homodyne-pipe distortion of a full-scale tone at the passband edge
.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice

vdd vdd 0 {vdd}

* norton source
iin in_n in_p dc 0 sin(0 40u 3.5Meg)

.option method=gear reltol=1e-4

.control
tran 1n 12u 0 1n
let iout = (i(vsensep) - i(vsensen)) / 2
write thd_edge.raw iout
.endc
.end
