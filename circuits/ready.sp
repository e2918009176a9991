.subckt ready vdd vss dp dn dpb dnb rst cal ckprev rdy

* xnor as one and-or-invert stage
xt1n same dp t1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xt2n t1 dnb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xt3n same dn t2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xt4n t2 dpb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xt1p t3 dp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xt2p t3 dnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xt3p same dn t3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xt4p same dpb t3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* 0.8 um gives about 30 ps into the ready gate's 5 fF of input;
* same = not (dp dnb + dn dpb), high for 00 and 11, so a metastable pair that sags
* together never reads as a decision; the latch's own complements dpb and dnb save the
* inverter that a pass-gate xnor needs, which cost 90 ps of ready delay

* calibration delay
xd1n d1 ckprev vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xd1p d1 ckprev vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xd2n d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xd2p d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xd3n d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xd3p d3 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xd4n d4 d3 vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xd4p d4 d3 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* long channels give about 0.1 ns a stage, so the fallback fires 0.4 ns after ckprev

* fallback nand
xf1n nf cal f1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xf2n f1 d4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xf1p nf cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xf2p nf d4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* near minimum, because it only acts in calibration, where 0.4 ns of delay is wanted

* ready gate, rdy = not (rst or (same and nf))
xg1n rdy same g1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xg2n g1 nf vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xg3n rdy rst vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u
xg1p g2 same vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xg2p g2 nf vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xg3p rdy rst g2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* the rising edge fires the next comparator through two series pmos, so they are wide
* enough to lift its 15 fF clock load in about 30 ps; the rst pulldown must beat a pmos
* stack that is still on, so it is wider than the other nmos
.ends
