homodyne-pipe small-signal response
.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice

vdd vdd 0 {vdd}

* norton source
iin in_n in_p dc 0 ac 1

.control
ac dec 40 10k 200Meg
let iout = (i(vsensep) - i(vsensen)) / 2
write ac.raw iout
.endc
.end
