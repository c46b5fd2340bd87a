homodyne-pipe wanted tone and blocker from power-up
.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice

vdd vdd 0 pwl(0 0 1u {vdd})

* norton source
iin in_n in_p dc 0 sin(0 20u 1Meg)
iblk in_n in_p dc 0 sin(0 20u 20Meg)

.option method=gear reltol=1e-4

.control
tran 1n 16u 0 1n
let iout = (i(vsensep) - i(vsensen)) / 2
write tran.raw iout
.endc
.end
