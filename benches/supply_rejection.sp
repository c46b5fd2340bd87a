homodyne-pipe supply ripple at the outputs
.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice

* 1 V of ripple, so each figure is per volt
vdd vdd 0 dc {vdd} ac 1

* norton source
iin in_n in_p dc 0

.control
ac dec 20 10k 100Meg
let idiff = (i(vsensep) - i(vsensen)) / 2
let icommon = (i(vsensep) + i(vsensen)) / 2
meas ac common_1mhz find vm(icommon) at=1Meg
meas ac diff_1mhz find vm(idiff) at=1Meg
meas ac common_100khz find vm(icommon) at=100k
let common_ua_per_mv = common_1mhz * 1e3
let diff_ua_per_v = diff_1mhz * 1e6
let common_100khz_ua_per_mv = common_100khz * 1e3
print common_ua_per_mv diff_ua_per_v common_100khz_ua_per_mv
.endc
.end
