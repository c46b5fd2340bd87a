constant-gm bias alone, the current of one vbn sink unit and one vbp source unit
.include ../circuit/constant_gm_bias.spice

.option method=gear reltol=1e-4

vsupply vdd 0 pwl(0 0 1u {vdd})
* the sense gates and enable sit on vdd, so the level servo rests and the bias runs
xbias vbp vbn vcg vlift vdd vdd vdd enable_bar vdd 0 constant_gm_bias

* copies of the sink and source units at mid supply
vsink sink_drain 0 0.6
xsink sink_drain vbn 0 0 sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
vsource source_drain 0 0.6
xsource source_drain vbp vdd vdd sg13_lv_pmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

.control
* from a supply ramp, so the start-up takes part
tran 10n 40u
meas tran sink_a avg i(vsink) from=35u to=40u
meas tran source_a avg i(vsource) from=35u to=40u
let sink_ua = abs(sink_a)*1e6
let source_ua = abs(source_a)*1e6
echo "sink_ua = $&sink_ua"
echo "source_ua = $&source_ua"
meas tran vcg_v avg v(vcg) from=35u to=40u
.endc
.end
