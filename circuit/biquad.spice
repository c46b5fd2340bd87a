* current biquad, both halves
.subckt biquad in_p in_n gate_p gate_n lp_p lp_n vbp vbn vcg vlift enable_bar vdd vss

* gate-side source bias
XMgate_bias vbp_gate vbp_gate vdd vdd sg13_lv_pmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u $ four unit fingers on one vbn unit, a quarter of the unit density
XMgate_bias_sink vbp_gate vbn vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ one vbn unit

* p half
XM1_p in_p shift_p vss vss sg13_lv_nmos w=96u l=2u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u $ 190 ua at gm/id 11, l 2u and 192 um2 for the m2 ratio and a low vdsat hot
XM2_p lp_p shift_p vss vss sg13_lv_nmos w=48u l=2u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u $ six of m1's twelve fingers, dc current gain 0.5
XM3_p gate_p vcg source3_p vss sg13_lv_nmos w=67.2u l=0.5u ng=14 as=14.21p ad=12.77p ps=82.72u pd=72.52u $ 117 ua at 1.8 ua/um, the density of the vcg replica
XRdegeneration3_p source3_p in_p vss rppd w=2u l=3.62u $ 0.47 kohm, gm r about 1 halves gm3 and c1 with it
XMsource_in_p in_p vbp vdd vdd sg13_lv_pmos w=63u l=1u ng=7 as=13.32p ad=13.32p ps=74.96u pd=74.96u $ seven bias units, 70 ua into the input node
XMsource_gate_p gate_p vbp_gate vdd vdd sg13_lv_pmos w=324u l=1u ng=36 as=64.26p ad=61.56p ps=356.3u pd=337.7u $ 97 ua at a quarter of the unit density, a lower vdsat that leaves the stack room for m3's degeneration
XMsource_gate_start_p gate_p vbp vdd vdd sg13_lv_pmos w=18u l=1u ng=2 as=4.86p ad=3.42p ps=20.56u pd=18.76u $ two bias units, so the gate node comes up with vbp at power-up, before vbn and the servo
XMfollower_p vdd gate_p follow_p vss sg13_lv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ weak inversion for a small shift at -40 c
XMfollower_sink_p follow_p vbn vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ one vbn unit, with the lift about 17 ua, which keeps the follower pole near 35 mhz
XRshift_p follow_p shift_p vss rppd w=0.5u l=57.7u $ 30 kohm, so the lift that sets the gate level costs about 7 ua at tt
XCbypass_p follow_p shift_p cap_cmim w=73u l=73u $ 8 pf, carries the signal past the shift resistor and shorts its noise above 0.66 mhz
XMlift_p shift_p vlift vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ lift current of the level servo
* the bypass capacitor holds m1's and m2's gates at their working level once the follower is off,
* so enable_bar pulls them down
XMoff_shift_p shift_p enable_bar vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small beside the 290 um2 of m1 and m2 gate; empties the 8 pf in a few us

* n half
XM1_n in_n shift_n vss vss sg13_lv_nmos w=96u l=2u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u $ 190 ua at gm/id 11, l 2u and 192 um2 for the m2 ratio and a low vdsat hot
XM2_n lp_n shift_n vss vss sg13_lv_nmos w=48u l=2u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u $ six of m1's twelve fingers, dc current gain 0.5
XM3_n gate_n vcg source3_n vss sg13_lv_nmos w=67.2u l=0.5u ng=14 as=14.21p ad=12.77p ps=82.72u pd=72.52u $ 117 ua at 1.8 ua/um, the density of the vcg replica
XRdegeneration3_n source3_n in_n vss rppd w=2u l=3.62u $ 0.47 kohm, gm r about 1 halves gm3 and c1 with it
XMsource_in_n in_n vbp vdd vdd sg13_lv_pmos w=63u l=1u ng=7 as=13.32p ad=13.32p ps=74.96u pd=74.96u $ seven bias units, 70 ua into the input node
XMsource_gate_n gate_n vbp_gate vdd vdd sg13_lv_pmos w=324u l=1u ng=36 as=64.26p ad=61.56p ps=356.3u pd=337.7u $ 97 ua at a quarter of the unit density, a lower vdsat that leaves the stack room for m3's degeneration
XMsource_gate_start_n gate_n vbp vdd vdd sg13_lv_pmos w=18u l=1u ng=2 as=4.86p ad=3.42p ps=20.56u pd=18.76u $ two bias units, so the gate node comes up with vbp at power-up, before vbn and the servo
XMfollower_n vdd gate_n follow_n vss sg13_lv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ weak inversion for a small shift at -40 c
XMfollower_sink_n follow_n vbn vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ one vbn unit, with the lift about 17 ua, which keeps the follower pole near 35 mhz
XRshift_n follow_n shift_n vss rppd w=0.5u l=57.7u $ 30 kohm, so the lift that sets the gate level costs about 7 ua at tt
XCbypass_n follow_n shift_n cap_cmim w=73u l=73u $ 8 pf, carries the signal past the shift resistor and shorts its noise above 0.66 mhz
XMlift_n shift_n vlift vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ lift current of the level servo
XMoff_shift_n shift_n enable_bar vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xmoff_shift_p

.ends biquad
