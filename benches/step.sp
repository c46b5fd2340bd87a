homodyne-pipe differential current step from power-up
.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice

vdd vdd 0 pwl(0 0 1u {vdd})

* norton source, a 20 uA step with a 1 ns edge once the bias and the level servo have settled
iin in_n in_p dc 0 pwl(0 0 20u 0 20.001u 20u)

.option method=gear reltol=1e-4

.control
save i(vsensep) i(vsensen)
tran 1n 24u 0 1n
let iout = (i(vsensep) - i(vsensen)) / 2
write step.raw iout
.endc
.end
