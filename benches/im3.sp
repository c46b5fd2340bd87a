homodyne-pipe third-order intermodulation of two blockers
.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice

vdd vdd 0 {vdd}

* norton sources: two blockers, then an in-band reference tone
iblk1 in_n in_p dc 0 sin(0 40u 15Meg)
iblk2 in_n in_p dc 0 sin(0 40u 28Meg)
iref in_n in_p dc 0 sin(0 0 2Meg)

.option method=gear reltol=1e-4

.control
tran 0.5n 12u 0 0.5n
let iout = (i(vsensep) - i(vsensen)) / 2
write im3.raw iout

* the reference tone alone needs no step fine enough for the blockers
alter @iblk1[sin] = [ 0 0 15Meg ]
alter @iblk2[sin] = [ 0 0 28Meg ]
alter @iref[sin] = [ 0 40u 2Meg ]
tran 2n 12u 0 2n
let iout = (i(vsensep) - i(vsensen)) / 2
write im3_reference.raw iout
.endc
.end
