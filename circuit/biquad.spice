* current biquad, both halves
* The gate node holds C2 and the drain of m3; a source follower shifts it down to the gates
* of m1 and m2, so the node can sit high enough for m3 to stay saturated while m1 keeps its
* own drain voltage at the fast, hot corner, where vgs1 alone leaves no window for both.
* m1 and m2 are not degenerated: at slow, -40 C and 1.08 V the follower stack already uses
* the headroom below the gate source, and an i r drop in the sources would push it into triode.
.subckt biquad in_p in_n gate_p gate_n lp_p lp_n vbp vcg vdd vss

* p half
XM1P in_p shift_p vss vss sg13_lv_nmos w=19.2u l=1u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u $ 120 uA at gm/id 9.6, vdsat 0.25 v at 1.5x current hot, l 1u for matching to m2 and flicker
XM2P lp_p shift_p vss vss sg13_lv_nmos w=19.2u l=1u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u $ copy of m1, sets the unity dc gain
XM3P gate_p vcg in_p vss sg13_lv_nmos w=18u l=0.5u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u $ 60 uA at gm/id 15, low vdsat for the input-node window, 3u fingers as the vcg replica
XM4P vdd gate_p shift_p vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ follower at 15 uA, weak inversion for a small shift at -40 C
XR4P shift_p vss vss rppd w=0.5u l=59u $ follower load, about 15 uA at the tt vgs1 of 0.46 V
XMPIP in_p vbp vdd vdd sg13_lv_pmos w=27u l=1u ng=6 as=6.48p ad=5.13p ps=38.88u pd=29.28u $ six bias units, 60 uA into the input node
XMPGP gate_p vbp vdd vdd sg13_lv_pmos w=27u l=1u ng=6 as=6.48p ad=5.13p ps=38.88u pd=29.28u $ six bias units, 60 uA through m3

* n half
XM1N in_n shift_n vss vss sg13_lv_nmos w=19.2u l=1u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u $ 120 uA at gm/id 9.6, vdsat 0.25 v at 1.5x current hot, l 1u for matching to m2 and flicker
XM2N lp_n shift_n vss vss sg13_lv_nmos w=19.2u l=1u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u $ copy of m1, sets the unity dc gain
XM3N gate_n vcg in_n vss sg13_lv_nmos w=18u l=0.5u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u $ 60 uA at gm/id 15, low vdsat for the input-node window, 3u fingers as the vcg replica
XM4N vdd gate_n shift_n vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ follower at 15 uA, weak inversion for a small shift at -40 C
XR4N shift_n vss vss rppd w=0.5u l=59u $ follower load, about 15 uA at the tt vgs1 of 0.46 V
XMPIN in_n vbp vdd vdd sg13_lv_pmos w=27u l=1u ng=6 as=6.48p ad=5.13p ps=38.88u pd=29.28u $ six bias units, 60 uA into the input node
XMPGN gate_n vbp vdd vdd sg13_lv_pmos w=27u l=1u ng=6 as=6.48p ad=5.13p ps=38.88u pd=29.28u $ six bias units, 60 uA through m3

.ends biquad
