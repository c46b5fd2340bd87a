* pole mirror, both halves
* the pair is degenerated with rppd at gm r of about 0.65. a larger gm r ties the pole more
* closely to 1/r, but its i r drop takes the headroom of m2 at slow, 125 c, and the summing
* node's impedance, into which m2's output conductance takes signal, grows with it.
.subckt pole_mirror sum_p sum_n out_p out_n enable vdd vss

* p half
XMdiode_p sum_p sum_p source_diode_p vdd sg13_lv_pmos w=108u l=1u ng=9 as=22.32p ad=22.32p ps=123.7u pd=123.7u $ 90 ua at gm/id 12, nine fingers of the bias replica
XMoutput_p out_p sum_p source_output_p vdd sg13_lv_pmos w=108u l=1u ng=9 as=22.32p ad=22.32p ps=123.7u pd=123.7u $ unity copy of the diode
XRdiode_p vdd source_diode_p vss rppd w=2u l=4.6u $ 0.6 kohm, gm r about 0.65 at 90 ua
XRoutput_p vdd source_output_p vss rppd w=2u l=4.6u $ equal to the diode's degeneration
Cwire_sum_p sum_p vss 30f $ estimated wire load, summing node
Cwire_source_diode_p source_diode_p vss 10f $ estimated wire load, diode source
Cwire_source_output_p source_output_p vss 10f $ estimated wire load, copy source
Cwire_out_p out_p vss 60f $ estimated wire load, output route
XMoff_sum_p sum_p enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ near minimum, 0.5 ff on the 18 pf of c3; holds sum at vdd when off so the output pmos sees no vsg

* n half
XMdiode_n sum_n sum_n source_diode_n vdd sg13_lv_pmos w=108u l=1u ng=9 as=22.32p ad=22.32p ps=123.7u pd=123.7u $ 90 ua at gm/id 12, nine fingers of the bias replica
XMoutput_n out_n sum_n source_output_n vdd sg13_lv_pmos w=108u l=1u ng=9 as=22.32p ad=22.32p ps=123.7u pd=123.7u $ unity copy of the diode
XRdiode_n vdd source_diode_n vss rppd w=2u l=4.6u $ 0.6 kohm, gm r about 0.65 at 90 ua
XRoutput_n vdd source_output_n vss rppd w=2u l=4.6u $ equal to the diode's degeneration
Cwire_sum_n sum_n vss 30f $ estimated wire load, summing node
Cwire_source_diode_n source_diode_n vss 10f $ estimated wire load, diode source
Cwire_source_output_n source_output_n vss 10f $ estimated wire load, copy source
Cwire_out_n out_n vss 60f $ estimated wire load, output route
XMoff_sum_n sum_n enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmoff_sum_p

.ends pole_mirror
