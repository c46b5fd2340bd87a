homodyne-pipe output noise
.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice

vdd vdd 0 {vdd}

* norton source
iin in_n in_p dc 0 ac 1

* differential output current as a voltage, 1 V per A
hsensep half_p 0 vsensep 0.5
hsensen noise_out half_p vsensen -0.5

.control
noise v(noise_out) iin dec 40 100k 5Meg 1
setplot noise2
let noise_na = onoise_total * 1e9
print noise_na

* referred to the norton source, and the full-scale tone (40 uA peak) over it
let input_noise_na = inoise_total * 1e9
let dynamic_range_db = 20 * log10(40e-6 / sqrt(2) / inoise_total)
print input_noise_na dynamic_range_db

* each device's spectrum, for the listing by device
setplot noise1
write noise_spectra.raw
.endc
.end
