homodyne-pipe output compliance against a held output voltage
.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice

vdd vdd 0 {vdd}

* fixture as in the other benches, trim and enable pins and source resistance
erail0 rail0 0 vdd 0 {trim_b0}
erail1 rail1 0 vdd 0 {trim_b1}
erail2 rail2 0 vdd 0 {trim_b2}
rtrim0 rail0 trim0 1k
rtrim1 rail1 trim1 1k
rtrim2 rail2 trim2 1k
erail_enable rail_enable 0 vdd 0 1
renable rail_enable enable 1k
XRS in_p in_n 0 rppd w=0.5u l=77u

* each output into its 2 kohm rppd load and, once rhold is made small, onto the hold source
vsensep out_p load_p 0
vsensen out_n load_n 0
XRLP load_p 0 0 rppd w=2u l=15.4u
XRLN load_n 0 0 rppd w=2u l=15.4u
rholdp load_p hold_p 1e12
rholdn load_n hold_n 1e12
vholdp hold_p 0 0
vholdn hold_n 0 0

xdut in_p in_n out_p out_n trim0 trim1 trim2 enable vdd 0 homodyne_pipe

* norton source
iin in_n in_p dc 0 ac 1

.option method=gear reltol=1e-4

* The gain is small-signal at 10 kHz, inside the passband and far below any pole. The highest held
* voltage within the 0.1 dB bound is found by bisection between 0.2 V and 1.0 V to under 1 mV, since
* the error only grows as the copy nears its knee. Each ac run starts a new plot, so the loop keeps
* its state in shell variables.
.control
ac lin 1 10k 10k
let loaded = db((i(vsensep) - i(vsensen)) / 2)
set reference = "$&loaded"
echo "loaded_gain_db = $reference"

alter rholdp = 1m
alter rholdn = 1m
set low = 0.2
set high = 1.0
repeat 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vholdp dc = $middle
  alter vholdn dc = $middle
  ac lin 1 10k 10k
  let error = abs(db((i(vsensep) - i(vsensen)) / 2) - $reference)
  if error > 0.1
    set high = $middle
  else
    set low = $middle
  end
  destroy
end
let compliance = ($low + $high) / 2
echo "compliance_v = $&compliance"
.endc
.end
