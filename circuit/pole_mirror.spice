* pole mirror, both halves
* the pair is degenerated with rppd at gm r of about 0.65. a larger gm r ties the pole more
* closely to 1/r, but its i r drop takes the headroom of m2 at slow, 125 c, and the summing
* node's impedance, into which m2's output conductance takes signal, grows with it.
.subckt pole_mirror sum_p sum_n out_p out_n enable vdd vss

* p half
XMdiode_p sum_p sum_p source_diode_p vdd sg13_lv_pmos w=108u l=1u ng=8 as=24.57p ad=20.52p ps=138.6u pd=111u $ 90 ua at gm/id 12, four two-finger units of the common-centroid group
XMoutput_p out_p sum_p source_output_p vdd sg13_lv_pmos w=108u l=1u ng=8 as=24.57p ad=20.52p ps=138.6u pd=111u $ unity copy of the diode
XRdiode_first_p vdd diode_joint_p vss rppd w=2u l=2.165u $ 0.63 kohm with its second piece, gm r about 0.65 at 90 ua
XRdiode_second_p diode_joint_p source_diode_p vss rppd w=2u l=2.165u $ each piece brings its own contacts, so two of 2.165 um match one body of 4.6 um
XRoutput_first_p vdd output_joint_p vss rppd w=2u l=2.165u $ equal to the diode's degeneration
XRoutput_second_p output_joint_p source_output_p vss rppd w=2u l=2.165u $ equal to the diode's degeneration
XMoff_sum_p sum_p enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds sum at vdd when off against m2's leakage at ff, 125 c, so the output pmos sees no vsg; 3 ff on the 18 pf of c3

* n half
XMdiode_n sum_n sum_n source_diode_n vdd sg13_lv_pmos w=108u l=1u ng=8 as=24.57p ad=20.52p ps=138.6u pd=111u $ 90 ua at gm/id 12, four two-finger units of the common-centroid group
XMoutput_n out_n sum_n source_output_n vdd sg13_lv_pmos w=108u l=1u ng=8 as=24.57p ad=20.52p ps=138.6u pd=111u $ unity copy of the diode
XRdiode_first_n vdd diode_joint_n vss rppd w=2u l=2.165u $ 0.63 kohm with its second piece, gm r about 0.65 at 90 ua
XRdiode_second_n diode_joint_n source_diode_n vss rppd w=2u l=2.165u $ each piece brings its own contacts, so two of 2.165 um match one body of 4.6 um
XRoutput_first_n vdd output_joint_n vss rppd w=2u l=2.165u $ equal to the diode's degeneration
XRoutput_second_n output_joint_n source_output_n vss rppd w=2u l=2.165u $ equal to the diode's degeneration
XMoff_sum_n sum_n enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xmoff_sum_p

.ends pole_mirror
