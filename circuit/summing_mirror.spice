.subckt summing_mirror hp_p hp_n sum_p sum_n vbn vdd vss

* a common-gate nmos senses hp and drives the gates of the input pmos and its copy.
* hp stays class a with no class ab path. the input device carries 60 ua (39 ua at slow, -40 c),
* which holds a 20 ua peak at 20 mhz, and a 40 ua peak takes it to the edge of cut-off.
* the input pair has no source degeneration. at gm r of 0.5 it would cut the pair's noise at sum
* by a third, but it lifts |z_hp| at 30 mhz above 200 ohm at slow.

* positive half
XMinput_p drain_p mirror_p vdd vdd sg13_lv_pmos w=10.4u l=0.5u ng=13 as=2.096p ad=2.096p ps=16.44u pd=16.44u $ 13 units of 0.8u, gm/id 7.5 at 60 ua, l 0.5u keeps the gate load within the hp impedance target
XMcopy_p sum_p mirror_p vdd vdd sg13_lv_pmos w=1.6u l=0.5u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u $ 2 units of the input device, k = 2/13
XRdrain_p drain_p hp_p vss rppd w=0.5u l=4.5u $ about 2.5k at 60 ua lowers the input device's vsd toward the copy's, keeping the copy within 1.5% for sum at 0.35 to 0.75 v (3% low without it)
XMloop_p mirror_p loop_gate hp_p vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ gm/id 18 at 20 ua for loop gain, l 1u for output resistance
XMpullup_p mirror_p pbias vdd vdd sg13_lv_pmos w=3.2u l=0.5u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u $ 4 units at the input device's density, 20 ua loop current
XMsink_p hp_p vbn vss vss sg13_lv_nmos w=28u l=2u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u $ 8 vbn units, 80 ua for the input device and the loop

* negative half
XMinput_n drain_n mirror_n vdd vdd sg13_lv_pmos w=10.4u l=0.5u ng=13 as=2.096p ad=2.096p ps=16.44u pd=16.44u $ 13 units of 0.8u, gm/id 7.5 at 60 ua, l 0.5u keeps the gate load within the hp impedance target
XMcopy_n sum_n mirror_n vdd vdd sg13_lv_pmos w=1.6u l=0.5u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u $ 2 units of the input device, k = 2/13
XRdrain_n drain_n hp_n vss rppd w=0.5u l=4.5u $ about 2.5k at 60 ua lowers the input device's vsd toward the copy's, keeping the copy within 1.5% for sum at 0.35 to 0.75 v (3% low without it)
XMloop_n mirror_n loop_gate hp_n vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ gm/id 18 at 20 ua for loop gain, l 1u for output resistance
XMpullup_n mirror_n pbias vdd vdd sg13_lv_pmos w=3.2u l=0.5u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u $ 4 units at the input device's density, 20 ua loop current
XMsink_n hp_n vbn vss vss sg13_lv_nmos w=28u l=2u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u $ 8 vbn units, 80 ua for the input device and the loop

* loop gate reference
* a replica of one half sets hp. pbias sits one input-device vsg below vdd, as mirror does,
* and the replica source sits one resistor drop below pbias, which the loop device keeps as its vds.
XMdiode pbias pbias vdd vdd sg13_lv_pmos w=1.6u l=0.5u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u $ 2 units, 10 ua, about the input device's density
XRshift pbias replica_source vss rppd w=0.5u l=48u $ about 25k at 10 ua, 0.25 v of vds for the loop device at tt
XMsource loop_gate pbias vdd vdd sg13_lv_pmos w=1.6u l=0.5u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u $ 2 units, 10 ua into the replica
XMreplica loop_gate loop_gate replica_source vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ half of a loop device at its density and source level
XMreplica_sink replica_source vbn vss vss sg13_lv_nmos w=7u l=2u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u $ 2 vbn units for both replica legs
XCgate loop_gate vss cap_cmim w=26u l=26u $ 1 pf holds the common gate of both loop devices, bottom plate on vss
XCbias pbias vdd cap_cmim w=18u l=18u $ 0.5 pf keeps the pull-up gates on vdd

.ends summing_mirror
