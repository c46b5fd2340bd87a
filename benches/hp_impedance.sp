hp impedance and copy ratio of the summing mirror, hp loaded as in the filter
.include ../circuit/summing_mirror.spice
.include ../circuit/constant_gm_bias.spice
.include tap_fixture.spice

.option method=gear reltol=1e-4

.control
* supply current of record from a transient
tran 2n 1u
meas tran supply_a avg i(vblock) from=0.5u to=1u
let supply_ua = supply_a*1e6
echo "supply_ua = $&supply_ua"

* levels at rest
op
let hp_dc = v(hp_p)
let sum_dc = v(sum_p)
echo "hp_dc_v = $&hp_dc"
echo "sum_dc_v = $&sum_dc"
let offset = 0.45 - sum_dc
set offset_low = $&offset
let offset = 0.75 - sum_dc
set offset_high = $&offset
let shift = v(xdut.pbias) - v(xdut.replica_source)
echo "shift_v = $&shift"

* impedance and copy ratio with sum at rest
ac dec 40 1k 100meg
let z_p = mag(v(hp_p)/i(vhp_p))
let z_n = mag(v(hp_n)/i(vhp_n))
let copy_p = i(vsum_p)/i(vhp_p)
let copy_mag = mag(copy_p)
let copy_phase = 180/pi*ph(copy_p)
meas ac zmax_p max z_p from=1k to=30meg
meas ac zmax_n max z_n from=1k to=30meg
let hp_impedance = (zmax_p + zmax_n)/2 + abs(zmax_p - zmax_n)/2
echo "hp_impedance_ohm = $&hp_impedance"
meas ac copy_ratio find copy_mag at=1meg
meas ac copy_ratio_5mhz find copy_mag at=5meg
meas ac copy_phase_deg find copy_phase at=1meg
let copy_error_rest = 100*(copy_ratio*13 - 1)
echo "copy_error_rest_pct = $&copy_error_rest"
set error_rest = $&copy_error_rest

* copy ratio with sum at each end of its 0.45 V to 0.75 V window
alter vsum_p dc = $offset_low
alter vsum_n dc = $offset_low
ac dec 40 1k 100meg
let copy_mag = mag(i(vsum_p)/i(vhp_p))
meas ac copy_ratio_low find copy_mag at=1meg
let copy_error_low = 100*(copy_ratio_low*13 - 1)
echo "copy_error_low_pct = $&copy_error_low"
set error_low = $&copy_error_low

alter vsum_p dc = $offset_high
alter vsum_n dc = $offset_high
ac dec 40 1k 100meg
let copy_mag = mag(i(vsum_p)/i(vhp_p))
meas ac copy_ratio_high find copy_mag at=1meg
let copy_error_high = 100*(copy_ratio_high*13 - 1)
echo "copy_error_high_pct = $&copy_error_high"

* error of record, the largest of the three
let copy_error = $error_rest
if abs($error_low) > abs(copy_error)
  let copy_error = $error_low
end
if abs(copy_error_high) > abs(copy_error)
  let copy_error = copy_error_high
end
echo "copy_error_pct = $&copy_error"
.endc
.end
