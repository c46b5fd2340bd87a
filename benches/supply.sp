homodyne-pipe supply current from power-up
.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice

vdd vdd 0 pwl(0 0 1u {vdd})

* norton source
iin in_n in_p dc 0

.option method=gear reltol=1e-4

.control
tran 10n 30u 0 20n
meas tran idd_a avg i(vdd) from=29u to=30u
let idd_ma = -idd_a * 1e3
print idd_ma
.endc
.end
