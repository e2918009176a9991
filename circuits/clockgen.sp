.subckt clockgen vdd vss clk pd cal openp openn lowc openc ck ckn blocked hold caltrack ck1 rst

* pd gate, the first cells on clk
xpd_pclk   series clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.4p ad=2.1p ps=16.2u pd=11.4u
xpd_ppd    ckn pd series vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.4p ad=2.1p ps=16.2u pd=11.4u
xpd_nclk   ckn clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpd_npd    ckn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* ckn is high in conversion and held low in power-down, so every clock behind it rests
* in track with rst asserted
xhold_p    hold clk vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=4.8p ad=4.2p ps=32.4u pd=22.8u
xhold_pen  hold conv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhold_nen  hold conv h1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.2p ad=2.8p ps=21.6u pd=15.2u
xhold_n    h1 clk vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.2p ad=2.8p ps=21.6u pd=15.2u
* hold is one gate from the pin, since the sample instant is its rising edge; 24 um
* lifts both samplers' lift capacitors and phase inverters, about 230 fF
* in power-down and calibration conv keeps hold high, and the clk device sits at the
* bottom of the stack so that no internal node toggles behind it

* mode enables
xcalb  calb cal vdd vss sg13g2_inv_1
xconv  conv pd cal vdd vss sg13g2_nor2_1
xcalpd calpd pd calb vdd vss sg13g2_or2_1

* code register clock
xck_p      ck ckn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.6p ad=1.4p ps=10.8u pd=7.6u
xck_n      ck ckn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* the six code flops' clocks and about 10 fF of wire; only the rising capture edge
* is timed

* release of ck1 after the capture
xckx_p ckx ckn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xckx_n ckx ckn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xd1 d1 ckx vdd vss sg13g2_inv_1
xd2 d2 d1 vdd vss sg13g2_inv_1
xrel_px blocked ckx vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.6p ad=1.4p ps=10.8u pd=7.6u
xrel_pd blocked d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrel_nx blocked ckx r1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrel_nd r1 d2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrel_pp early pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrel_pc blocked clk early vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* raises blocked one gate from the pin, since through ckx it came 250 ps after clk fell
* at slow_cold, later than the samplers' open signals; pd opens it in power-down
* blocked rises three gates after clk falls but falls only once d2 follows, so ck1 and
* rst move well after the code register has captured; ckx is a private copy of ck,
* whose flop load would slow the falling edge

* every switch open and the clock low
xgo_p1 go_n openp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xgo_p2 go_n openn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xgo_p3 go_n openc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xgo_p4 go_n blocked vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.6p ad=1.4p ps=10.8u pd=7.6u
xgo_n1 go_n openp g1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.2p ad=2.8p ps=21.6u pd=15.2u
xgo_n2 g1 openn g2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.2p ad=2.8p ps=21.6u pd=15.2u
xgo_n3 g2 openc g3 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.2p ad=2.8p ps=21.6u pd=15.2u
xgo_n4 g3 blocked vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.2p ad=2.8p ps=21.6u pd=15.2u
* the samplers' open signals arrive last, so they sit next to the output; only the
* release edge of blocked is timed on the pull-up

* ck1 and rst
xck1_p ck1 go_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.2p ad=2.8p ps=21.6u pd=15.2u
xck1_n ck1 go_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* comparator 1's clock, its capture gate and the next ready cell, about 40 fF
xrst   rst ck1 vdd vss sg13g2_inv_4

* calibration window, caltrack = ck and cal
xcaltrack caltrack ckn calpd vdd vss sg13g2_nor2_1
.ends clockgen
