homodyne-pipe distortion of a 1 MHz full-scale tone
.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice

vdd vdd 0 {vdd}

* norton source
iin in_n in_p dc 0 sin(0 40u 1Meg)

.option method=gear reltol=1e-4

.control
tran 2n 12u 0 2n
let iout = (i(vsensep) - i(vsensen)) / 2
let ihalf = i(vsensep) * 1
write thd.raw iout ihalf
.endc
.end
