.subckt caldrive vdd vss trk cal vcm boost

* enable
xe1n enb trk e1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xe2n e1 cal vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xe1p enb trk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xe2p enb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xe3n en enb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xe3p en enb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
* small, as en and enb drive only the switch gates below; boost timing follows trk

* bootstrap capacitor
xcb top bottom cap_cmim w=10.9u l=10.9u
* 180 fF against about 60 fF of switch gates and junctions on boost, for a lift of
* about 0.75 vdd above vcm; the full vdd would put 1.6 V across a shorting switch
* whose top plate the last conversion left at 0.3 V

* precharge
xct top boost vdd top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcb0 bottom enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* charges the capacitor to vdd in every idle phase, 1 um is ample for 3.5 ns

* boost path
xtb boost gp top top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xin bottom boost vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xgk gp en bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xgd gp boost bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xgu gp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* gp follows the bottom plate once boosted, through two nmos that both pull it there,
* so the top pmos never sees more than vdd from gate to source

* discharge
xpd2 boost vdd pm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpd1 pm enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* cascoded by a gate at vdd, so neither device sees the boosted level across it
.ends
