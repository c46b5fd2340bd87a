* pole mirror, both halves
* The pair is degenerated with rppd at gm r of about 2. Its gm then follows 1/r like the nmos
* core of the bias, which keeps the real pole on the trim's 1/(r c) law over temperature, and
* the node nonlinearity and the c3 needed for the pole both shrink by about 1 + gm r.
.subckt pole_mirror sum_p sum_n out_p out_n vdd vss

* p half
XMDP sum_p sum_p sourced_p vdd sg13_lv_pmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ diode at 110 uA, gm/id 13 for a low vsg, l 1u for matching and flicker
XMOP out_p sum_p sourceo_p vdd sg13_lv_pmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ unity copy of the diode
XRDP vdd sourced_p vss rppd w=2u l=9u $ 1.2 kOhm, gm r about 1.7 at 110 uA
XROP vdd sourceo_p vss rppd w=2u l=9u $ equal to the diode's degeneration
CWDP sum_p vss 30f $ estimated wire load, summing node
CWSDP sourced_p vss 10f $ estimated wire load, diode source
CWSOP sourceo_p vss 10f $ estimated wire load, copy source
CWOP out_p vss 60f $ estimated wire load, output route

* n half
XMDN sum_n sum_n sourced_n vdd sg13_lv_pmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ diode at 110 uA, gm/id 13 for a low vsg, l 1u for matching and flicker
XMON out_n sum_n sourceo_n vdd sg13_lv_pmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ unity copy of the diode
XRDN vdd sourced_n vss rppd w=2u l=9u $ 1.2 kOhm, gm r about 1.7 at 110 uA
XRON vdd sourceo_n vss rppd w=2u l=9u $ equal to the diode's degeneration
CWDN sum_n vss 30f $ estimated wire load, summing node
CWSDN sourced_n vss 10f $ estimated wire load, diode source
CWSON sourceo_n vss 10f $ estimated wire load, copy source
CWON out_n vss 60f $ estimated wire load, output route

.ends pole_mirror
