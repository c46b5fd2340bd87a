homodyne-pipe wake-up of a 1 MHz tone after enable rises
.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice
.param enable_fall = 0
.param enable_rise = 4u
.csparam rise = {enable_rise}

vdd vdd 0 pwl(0 0 1u {vdd})

* norton source, a 10 uA peak tone that runs throughout
iin in_n in_p dc 0 sin(0 10u 1Meg)

.option method=gear reltol=1e-4

.control
save i(vsensep) i(vsensen)
tran 10n 20u 3u 10n
let iout = (i(vsensep) - i(vsensen)) / 2

* amplitude over the one-period window that ends at each step, 0.05 us apart
let period = 1e-6
let step = 50e-9
meas tran top max iout from=18e-6 to=19e-6
meas tran bottom min iout from=18e-6 to=19e-6
let settled = (top - bottom) / 2
meas tran top max iout from=19e-6 to=20e-6
meas tran bottom min iout from=19e-6 to=20e-6
let settled_drift_db = 20 * log10((top - bottom) / 2 / settled)
let settled_ua = settled * 1e6
print settled_ua settled_drift_db

let window_end = rise + period
let last_bad = rise
let count = 0
while count < 400 and window_end < 18e-6
  let window_start = window_end - period
  meas tran top max iout from=$&window_start to=$&window_end
  meas tran bottom min iout from=$&window_start to=$&window_end
  let error_db = abs(20 * log10((top - bottom) / 2 / settled))
  if error_db > 0.1
    let last_bad = window_end
  end
  let window_end = window_end + step
  let count = count + 1
end
let wake_up_us = (last_bad + step - rise) * 1e6
print wake_up_us
.endc
.end
