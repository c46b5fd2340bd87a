constant-gm bias with the gate loads of both filter halves, from power-up

.include ../circuit/constant_gm_bias.spice
.option method=gear reltol=1e-4

vsupply vdd 0 pwl(0 0 10u {vdd})
vblock vdd bias_vdd 0
xdut vbp vbn vcg bias_vdd 0 constant_gm_bias

* biquad input stage, p half
vunit vdd unit_p 0
XPIU_p in_p vbp unit_p vdd sg13_lv_pmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XPI_p in_p vbp vdd vdd sg13_lv_pmos w=4.5u l=1u ng=1 m=5 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XPG_p gate_p vbp vdd vdd sg13_lv_pmos w=4.5u l=1u ng=1 m=6 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XM1_p in_p gate_p 0 0 sg13_lv_nmos w=12.8u l=1u ng=8 as=2.912p ad=2.432p ps=19.64u pd=15.84u
XM3_p gate_p vcg in_p 0 sg13_lv_nmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
C1_p in_p 0 15p
C2_p gate_p 0 16p

* biquad input stage, n half
XPI_n in_n vbp vdd vdd sg13_lv_pmos w=4.5u l=1u ng=1 m=6 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XPG_n gate_n vbp vdd vdd sg13_lv_pmos w=4.5u l=1u ng=1 m=6 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XM1_n in_n gate_n 0 0 sg13_lv_nmos w=12.8u l=1u ng=8 as=2.912p ad=2.432p ps=19.64u pd=15.84u
XM3_n gate_n vcg in_n 0 sg13_lv_nmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
C1_n in_n 0 15p
C2_n gate_n 0 16p

* summing mirror sinks, eight units a half into a pmos diode
vsink vdd sink_top 0
XPS_p sink_p sink_p sink_top vdd sg13_lv_pmos w=36u l=1u ng=8 as=8.19p ad=6.84p ps=48.64u pd=39.04u
XNS_p sink_p vbn 0 0 sg13_lv_nmos w=3.5u l=2u ng=1 m=8 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XPS_n sink_n sink_n vdd vdd sg13_lv_pmos w=36u l=1u ng=8 as=8.19p ad=6.84p ps=48.64u pd=39.04u
XNS_n sink_n vbn 0 0 sg13_lv_nmos w=3.5u l=2u ng=1 m=8 as=1.19p ad=1.19p ps=7.68u pd=7.68u

.control
save all @n.xdut.xmn1.nsg13_lv_nmos[gm] @n.xdut.xmn2.nsg13_lv_nmos[ids]
+ @n.xm1_p.nsg13_lv_nmos[vdss] @n.xm3_p.nsg13_lv_nmos[vdss]
+ @n.xm1_p.nsg13_lv_nmos[gm] @n.xm3_p.nsg13_lv_nmos[gm]
tran 10n 40u uic

* figures averaged over the last 5 us
let resistor = v(xdut.ns) / @n.xdut.xmn2.nsg13_lv_nmos[ids]
let gm_core_r = @n.xdut.xmn1.nsg13_lv_nmos[gm] * resistor
let m1_r = @n.xm1_p.nsg13_lv_nmos[gm] * resistor
let m3_r = @n.xm3_p.nsg13_lv_nmos[gm] * resistor
let m1_room = v(in_p) - @n.xm1_p.nsg13_lv_nmos[vdss]
let m3_room = v(gate_p) - v(in_p) - @n.xm3_p.nsg13_lv_nmos[vdss]
meas tran unit avg i(vunit) from=35u to=40u
meas tran sink avg i(vsink) from=35u to=40u
meas tran block avg i(vblock) from=35u to=40u
meas tran gm_r avg gm_core_r from=35u to=40u
meas tran m1_gm_r avg m1_r from=35u to=40u
meas tran m3_gm_r avg m3_r from=35u to=40u
meas tran v_hold avg v(xdut.hold) from=35u to=40u
meas tran vcg_v avg v(vcg) from=35u to=40u
meas tran in_v avg v(in_p) from=35u to=40u
meas tran m1_margin_v avg m1_room from=35u to=40u
meas tran m3_margin_v avg m3_room from=35u to=40u
let i_unit_ua = unit * 1e6
let i_sink_ua = sink * 1e6 / 8
let idd_ua = block * 1e6
print i_unit_ua i_sink_ua idd_ua gm_r v_hold vcg_v in_v m1_margin_v m3_margin_v
.endc

.end
