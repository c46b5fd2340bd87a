.subckt constant_gm_bias vbp vbn vcg vlift gate_p gate_n enable enable_bar vdd vss

* core mirror
XMmirror vn vbp vdd vdd sg13_lv_pmos w=36u l=4u ng=4 as=8.28p ad=6.84p ps=48.4u pd=37.52u $ reference unit, so vbp copies the core current
XMmirror_diode vbp vbp vdd vdd sg13_lv_pmos w=36u l=4u ng=4 as=8.28p ad=6.84p ps=48.4u pd=37.52u $ reference unit diode, 1.1 ua/um keeps the vdsat of every pmos source low

* beta multiplier
XMcore_diode vn vn vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ four 2u fingers at l 4u, 32 um2 so the core current holds under mismatch
XMcore_wide nd vn ns vss sg13_lv_nmos w=32u l=4u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ sixteen fingers of xmcore_diode, ratio 4
XRcore ns vss vss rppd w=1u l=32.5u $ 8.9 kohm for 10 ua at tt

* the dibl of xmcore_wide moved the current by 8% across the supply range, so its drain is cascoded.
* nd follows an i r drop that rises with temperature, which keeps gm r of the core flat.
XMcore_cascode vbp cascode_gate nd vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2u fingers at 2.3 ua/um, nd one vgs below the cascode gate
XMcascode_source cascode_gate vbp vdd vdd sg13_lv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ a reference unit at twice the length, about 5 ua
XMcascode_diode cascode_gate cascode_gate cascode_hold vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1.7 ua/um at 5 ua
XRcascode_a cascode_hold cascode_hold1 vss rppd w=1u l=79u $ 0.30 v at tt with the other two
XRcascode_b cascode_hold1 cascode_hold2 vss rppd w=1u l=79u $ as xrcascode_a
XRcascode_c cascode_hold2 vss vss rppd w=1u l=79u $ as xrcascode_a

* vcg replica
* the replica's source copies the summing node (a ninth of a pole diode and its degeneration),
* so m1's drain follows m2's over supply, process and temperature.
XMvcg_source vcg_raw vbp vdd vdd sg13_lv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ a reference unit at twice the length, about 5 ua
XMvcg_replica vcg_raw vcg_raw replica_source vss sg13_lv_nmos w=2.8u l=0.5u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ m3 at its 1.8 ua/um, bulk at vss for the same body effect
XRreplica replica_source hold vss rppd w=0.5u l=21.7u $ 24 times the degeneration of m3 at 1/24 of its current, the same drop
XMhold_pole hold hold pole_source vdd sg13_lv_pmos w=2.1u l=1u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u $ 2.9 times the pole diode density, so in sits about 0.11 v below sum and m3 keeps its room
XRhold_pole vdd pole_source vss rppd w=0.5u l=20.8u $ eighteen times the pole degeneration
XMhold_sink hold vbn vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ one vbn unit, 10 ua less the 5 ua of xmvcg_replica leaves 5 ua in the pole replica

* vcg filter
XRvcg_a vcg_raw vcg_mid vss rppd w=0.5u l=97u $ 100 kohm with xrvcg_b, gate load only so no dc drop
XRvcg_b vcg_mid vcg vss rppd w=0.5u l=97u $ as xrvcg_a
* the capacitors are pmos with the gate on vss and the well on vcg. an nmos gate on vcg leaks up
* to 0.6 na/um2 when hot and would pull vcg 50 mv below the replica through the 100 kohm; the
* pmos leaks a fifth of that, and vcg sits up to 18 mv low hot at 1.32 v.
XMvcg_cap_a vcg vss vcg vcg sg13_lv_pmos w=40u l=11u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 5.3 pf at tt (5.0 to 5.6 pf), vcg 0.40 v or more beyond vth; with xmvcg_cap_b a 147 khz pole
XMvcg_cap_b vcg vss vcg vcg sg13_lv_pmos w=40u l=11u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ as xmvcg_cap_a

* vbn leg
XMvbn_source vbn_raw vbp vdd vdd sg13_lv_pmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ reference unit
XMvbn_diode vbn_raw vbn_raw vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ reference unit of the sinks, 2.9 ua/um

* vbn filter
XRvbn_a vbn_raw vbn_mid vss rppd w=0.5u l=97u $ 100 kohm with xrvbn_b, gate load only so no dc drop
XRvbn_b vbn_mid vbn vss rppd w=0.5u l=97u $ as xrvbn_a
XMvbn_cap_a vss vbn vss vss sg13_lv_nmos w=50u l=10u ng=5 as=11p ad=11p ps=62.2u pd=62.2u $ 5.3 pf at tt (5.15 to 5.7 pf), vbn 0.15 v or more beyond vth; with xmvbn_cap_b a 147 khz pole
XMvbn_cap_b vss vbn vss vss sg13_lv_nmos w=50u l=10u ng=5 as=11p ad=11p ps=62.2u pd=62.2u $ as xmvbn_cap_a

* vbp decoupling
XMvbp_cap vdd vbp vdd vdd sg13_lv_pmos w=20u l=11u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 2.4 pf to vdd (2.3 to 2.5 pf), so supply steps keep the source-gate voltage; vbp 0.11 v or more beyond vth

* start-up
XMstart_pullup_a sense1 enable_bar vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, two in series for about 0.3 ua, opened by enable_bar
XMstart_pullup_b sense vss sense1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmstart_pullup_a
XMstart_sense sense vn sense2 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of xmcore_diode, far stronger than the pull-up once the core runs
XMstart_vcg sense2 vcg_raw vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, so the start-up holds until vcg is well up even at 125 c
XMstart_kick vbp sense vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls vbp down from the zero-current state

* gate-node level servo
* the sense pair turns on once the gate nodes average about 0.34 v below vdd, and raises the
* lift current. its source resistor makes that level rise with temperature along with the
* vdsat of the gate-side source.
XRsense vdd sense_source vss rppd w=0.5u l=148u $ 77 kohm, 0.08 v at 1 ua
XMsense_p sense_drain gate_p sense_source vdd sg13_lv_pmos w=72u l=0.5u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u $ eight bias-unit fingers at 0.5 ua, deep weak inversion
XMsense_n sense_drain gate_n sense_source vdd sg13_lv_pmos w=72u l=0.5u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u $ as xmsense_p
* the sense pair reaches vlift through an nmos on vcg. while the gate nodes charge at power-up the
* pair would pump vlift far above its working level (up to 0.9 v), hold m1 off and wait about 5 us
* for the 1 ua reference; the nmos blocks it until vcg is up and caps vlift at vcg less a vgs.
XMsense_cascode vlift vcg sense_drain vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=13.36u pd=6.76u $ 0.49 v or more above the highest working vlift, triode at 1 ua
XMservo_reference vlift vbn vss vss sg13_lv_nmos w=0.7u l=4u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ about 1 ua, long so it stays a weak sink
* the servo capacitor is an nmos on vss. a pmos to vdd lifts vlift and the lift sinks with the
* supply ramp, which delays the bias start-up, and mim would take the filter past the kit's mim area.
XMservo_cap_a vss vlift vss vss sg13_lv_nmos w=50u l=10u ng=5 as=11p ad=11p ps=62.2u pd=62.2u $ about 5 pf where the servo works; servo crossover well below the biquad and the bypass doublet
XMservo_cap_b vss vlift vss vss sg13_lv_nmos w=50u l=10u ng=5 as=11p ad=11p ps=62.2u pd=62.2u $ as xmservo_cap_a

* power-down
XMenable_pmos enable_bar enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos, drives ten small gates in the bias, the biquad and the tap
XMenable_nmos enable_bar enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum-length inverter, static while the pin is at a rail
XMoff_vbp vbp enable vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties the 2.4 pf on vbp in about 0.1 us; l 0.5u keeps its leakage well below the 10 ua diode current
XMoff_vbn vbn enable_bar vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmoff_vbp, on the 10.6 pf after the filter
XMoff_vcg vcg enable_bar vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmoff_vbn; m3 off and the servo's cascode blocked
XMoff_vlift vlift enable_bar vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties the servo capacitor so that every wake-up starts from the same vlift
XMoff_gate_p gate_p enable_bar vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small on the 40 pf gate node; holds the follower off
XMoff_gate_n gate_n enable_bar vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmoff_gate_p
XMoff_sense sense enable_bar vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the kick off against the vbp pull-up

.ends constant_gm_bias
