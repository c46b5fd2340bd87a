* current biquad, both halves
.subckt biquad in_p in_n gate_p gate_n lp_p lp_n vbp vbn vcg vlift vdd vss

* gate-side source bias
XMgate_bias vbp_gate vbp_gate vdd vdd sg13_lv_pmos w=27u l=1u ng=3 as=6.48p ad=6.48p ps=37.44u pd=37.44u $ three unit fingers on one vbn unit, a third of the unit density
XMgate_bias_sink vbp_gate vbn vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ one vbn unit
Cwire_vbp_gate vbp_gate vss 30f $ estimated wire load, runs to both halves

* p half
XM1_p in_p shift_p vss vss sg13_lv_nmos w=192u l=2u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u $ 190 ua, twice the width of gm/id 11 for a lower vdsat hot, l 2u for the m2 ratio
XM2_p lp_p shift_p vss vss sg13_lv_nmos w=96u l=2u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u $ twelve of m1's 24 fingers, dc current gain 0.5
XM3_p gate_p vcg source3_p vss sg13_lv_nmos w=52.8u l=0.5u ng=11 as=10.75p ad=10.75p ps=62.08u pd=62.08u $ 90 ua at 1.7 ua/um, the density of the vcg replica
XRdegeneration3_p source3_p in_p vss rppd w=2u l=2.62u $ 0.34 kohm, gm r about 0.6 halves gm3 and c1 with it
XMsource_in_p in_p vbp vdd vdd sg13_lv_pmos w=90u l=1u ng=10 as=19.8p ad=17.1p ps=112.4u pd=93.8u $ ten bias units, 100 ua so m1 keeps 190 ua
XMsource_gate_p gate_p vbp_gate vdd vdd sg13_lv_pmos w=225u l=1u ng=25 as=44.1p ad=44.1p ps=243.8u pd=243.8u $ 90 ua at a third of the unit density, low vdsat hot
XMfollower_p vdd gate_p follow_p vss sg13_lv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ weak inversion for a small shift at -40 c
XMfollower_sink_p follow_p vbn vss vss sg13_lv_nmos w=7u l=2u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u $ two vbn units, 20 ua keeps the follower pole above 40 mhz
XRshift_p follow_p shift_p vss rppd w=0.5u l=38.5u $ 20 kohm, about 0.1 v down to 0.3 v up at the servo's ends
XCbypass_p follow_p shift_p cap_cmim w=57.7u l=57.7u $ 5 pf against the gates of m1 and m2, so the loop sees about 0.6 of gm1 above 2 mhz
XMlift_p shift_p vlift vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ lift current of the level servo, up to about 25 ua
XMlower_p shift_p vbp vdd vdd sg13_lv_pmos w=4.5u l=2u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ about 5 ua standing, so the servo can also pull the gate node down

* n half
XM1_n in_n shift_n vss vss sg13_lv_nmos w=192u l=2u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u $ 190 ua, twice the width of gm/id 11 for a lower vdsat hot, l 2u for the m2 ratio
XM2_n lp_n shift_n vss vss sg13_lv_nmos w=96u l=2u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u $ twelve of m1's 24 fingers, dc current gain 0.5
XM3_n gate_n vcg source3_n vss sg13_lv_nmos w=52.8u l=0.5u ng=11 as=10.75p ad=10.75p ps=62.08u pd=62.08u $ 90 ua at 1.7 ua/um, the density of the vcg replica
XRdegeneration3_n source3_n in_n vss rppd w=2u l=2.62u $ 0.34 kohm, gm r about 0.6 halves gm3 and c1 with it
XMsource_in_n in_n vbp vdd vdd sg13_lv_pmos w=90u l=1u ng=10 as=19.8p ad=17.1p ps=112.4u pd=93.8u $ ten bias units, 100 ua so m1 keeps 190 ua
XMsource_gate_n gate_n vbp_gate vdd vdd sg13_lv_pmos w=225u l=1u ng=25 as=44.1p ad=44.1p ps=243.8u pd=243.8u $ 90 ua at a third of the unit density, low vdsat hot
XMfollower_n vdd gate_n follow_n vss sg13_lv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ weak inversion for a small shift at -40 c
XMfollower_sink_n follow_n vbn vss vss sg13_lv_nmos w=7u l=2u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u $ two vbn units, 20 ua keeps the follower pole above 40 mhz
XRshift_n follow_n shift_n vss rppd w=0.5u l=38.5u $ 20 kohm, about 0.1 v down to 0.3 v up at the servo's ends
XCbypass_n follow_n shift_n cap_cmim w=57.7u l=57.7u $ 5 pf against the gates of m1 and m2, so the loop sees about 0.6 of gm1 above 2 mhz
XMlift_n shift_n vlift vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ lift current of the level servo, up to about 25 ua
XMlower_n shift_n vbp vdd vdd sg13_lv_pmos w=4.5u l=2u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ about 5 ua standing, so the servo can also pull the gate node down

.ends biquad
