.subckt summing_mirror hp_p hp_n sum_p sum_n vbn enable enable_bar vdd vss

* a common-gate nmos senses hp and drives the gates of the input pmos and its copy.
* hp stays class a with no class ab path. the input device carries 62 ua at tt (30 ua at slow, -40 c).
* the branch currents follow vbn, so the loop gm and |z_hp| hold over temperature. the loop device's
* vds does not: it comes from a self-biased replica as a fixed share of vdd - vsg, because a
* constant-gm i r drop doubles from -40 c to 125 c and leaves the sink no headroom when hot.
* the input pair has no source degeneration, because the i r drop would come out of the loop device's vds.

* positive half
XMinput_p drain_p mirror_p vdd vdd sg13_lv_pmos w=31.2u l=0.5u ng=13 as=6.288p ad=6.288p ps=38.84u pd=38.84u $ 13 units of 2.4u, low vsg for the stack at slow, 125 c; l 0.5u keeps the gate load within the hp impedance target
XMcopy_p sum_p mirror_p vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ one unit, k = 1/13; the 2.4u unit gives the copy 1.2 um2 of gate for matching
XMdrain_p drain_p drain_p hp_p vss sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ diode, lifts the input's drain to 0.6 v to 0.77 v, near the middle of the sum window
XMloop_p mirror_p loop_gate hp_p vss sg13_lv_nmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ weak inversion at 21 ua for loop gain and a low vdsat when hot
XMpullup_p mirror_p pref vdd vdd sg13_lv_pmos w=9.6u l=0.5u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u $ 4 units on pref, twice the reference current
* an off tap still leaks through its input pair, so enable low holds the pair's gate at vdd
XMoff_mirror_p mirror_p enable vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 1 ff on the loop node beside the input pair's 16 um2 of gate
XMsink_p hp_p sink_gate vss vss sg13_lv_nmos w=168u l=2u ng=14 as=35.52p ad=31.92p ps=197.9u pd=173.3u $ 14 sink units, 83 ua; low density so that vdsat stays below 0.19 v at 125 c

* negative half
XMinput_n drain_n mirror_n vdd vdd sg13_lv_pmos w=31.2u l=0.5u ng=13 as=6.288p ad=6.288p ps=38.84u pd=38.84u $ 13 units of 2.4u, low vsg for the stack at slow, 125 c; l 0.5u keeps the gate load within the hp impedance target
XMcopy_n sum_n mirror_n vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ one unit, k = 1/13; the 2.4u unit gives the copy 1.2 um2 of gate for matching
XMdrain_n drain_n drain_n hp_n vss sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ diode, lifts the input's drain to 0.6 v to 0.77 v, near the middle of the sum window
XMloop_n mirror_n loop_gate hp_n vss sg13_lv_nmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ weak inversion at 21 ua for loop gain and a low vdsat when hot
XMpullup_n mirror_n pref vdd vdd sg13_lv_pmos w=9.6u l=0.5u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u $ 4 units on pref, twice the reference current
XMoff_mirror_n mirror_n enable vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmoff_mirror_p
XMsink_n hp_n sink_gate vss vss sg13_lv_nmos w=168u l=2u ng=14 as=35.52p ad=31.92p ps=197.9u pd=173.3u $ 14 sink units, 83 ua; low density so that vdsat stays below 0.19 v at 125 c

* current reference from vbn
XMreference_sink pref vbn vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ one vbn unit, 10 ua at tt
XMreference pref pref vdd vdd sg13_lv_pmos w=4.8u l=0.5u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u $ 2 units of the input device
XMsink_bias sink_gate pref vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ one unit, 5 ua into the sink diode
XMsink_diode sink_gate sink_gate vss vss sg13_lv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one sink unit
XMreference_cap vdd pref vdd vdd sg13_lv_pmos w=12u l=5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ about 0.5 pf, keeps the pull-up gates on vdd
XMsink_cap vss sink_gate vss vss sg13_lv_nmos w=12u l=5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ about 0.5 pf, the sink gate is shared by both halves

* loop gate reference
* the replica sets hp through the loop gate. pbias sits one vsg below vdd, as mirror does, and the
* replica source sits one resistor drop below it, which the loop device keeps as its vds. the leg current
* is (vdd - vsg)/(rshift + 2 rreplica), so the drop stays near half of vdd - vsg at every corner.
XMdiode pbias pbias vdd vdd sg13_lv_pmos w=4.8u l=0.5u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u $ 2 units, 7 ua at tt
XRshift pbias replica_source vss rppd w=0.5u l=93u $ 48k, 0.27 v at slow, -40 c and 0.35 v at tt
XMsource loop_gate pbias vdd vdd sg13_lv_pmos w=4.8u l=0.5u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u $ 2 units, the replica's current
XMreplica loop_gate loop_gate replica_source vss sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ half of a loop device at its density and source level
XRreplica replica_source replica_foot vss rppd w=0.5u l=48u $ 25k carries both replica legs; about half of rshift so hp takes the other half of vdd - vsg
* the replica legs are the only current fed from neither vbp nor vbn, so enable cuts them at the foot
XMreplica_switch replica_foot enable vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ about 150 ohm on, 2 mv against the 0.35 v replica drop
* with the legs cut the loop gate floats near 0.86 v, and the loop devices would pass the input pull-ups' current into the sinks' leakage
XMoff_loop_gate loop_gate enable_bar vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small beside the 1 pf on the loop gate
XMgate_cap vss loop_gate vss vss sg13_lv_nmos w=24u l=5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ about 1 pf, holds the common gate of both loop devices
XMbias_cap vdd pbias vdd vdd sg13_lv_pmos w=12u l=5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ about 0.5 pf, holds pbias to vdd

.ends summing_mirror
