homodyne-pipe distortion against level, 1 MHz and 3.5 MHz
.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice

.param amplitude = 40u
.param tone = 1Meg

vdd vdd 0 {vdd}

* norton source
iin in_n in_p dc 0 sin(0 {amplitude} {tone})

.option method=gear reltol=1e-4

.control
foreach tone 1Meg 3.5Meg
  foreach level 10 20 30 40 50 60
    alterparam amplitude = {$level}u
    alterparam tone = $tone
    reset
    tran 1n 12u 0 1n
    let iout = (i(vsensep) - i(vsensen)) / 2
    write thd_{$tone}_{$level}.raw iout
  end
end
.endc
.end
