.subckt dac vdd vrefp vss hold topp topn
+ dp1 dp2 dp3 dp4 dp5 dn1 dn2 dn3 dn4 dn5 dpb1 dpb2 dpb3 dpb4 dpb5 dnb1 dnb2 dnb3 dnb4 dnb5

* hold complement
xhbn holdb hold vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xhbp holdb hold vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
* hold is static through a conversion, so its inverter is small

* bit 1, 16 cu a half
xsp1n1 sp1 dpb1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xsp1n2 sp1 hold vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xsp1p1 sp1m dpb1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u
xsp1p2 sp1 hold sp1m vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u
xsbp1n1 sbp1 dp1 sbp1m vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xsbp1n2 sbp1m holdb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xsbp1p1 sbp1 dp1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xsbp1p2 sbp1 holdb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xbp1rn bp1r sp1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xbp1rp bp1r sp1 vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
xbn1gn bn1g sbp1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xbn1gp bn1g sbp1 vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
xsn1n1 sn1 dnb1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xsn1n2 sn1 hold vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xsn1p1 sn1m dnb1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u
xsn1p2 sn1 hold sn1m vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u
xsbn1n1 sbn1 dn1 sbn1m vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xsbn1n2 sbn1m holdb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xsbn1p1 sbn1 dn1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xsbn1p2 sbn1 holdb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xbn1rn bn1r sn1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xbn1rp bn1r sn1 vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
xbp1gn bp1g sbn1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xbp1gp bp1g sbn1 vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
xcp1r topp bp1r cap_cmim w=1.77u l=1.77u m=16
xcp1g topp bp1g cap_cmim w=1.77u l=1.77u m=16
xcn1r topn bn1r cap_cmim w=1.77u l=1.77u m=16
xcn1g topn bn1g cap_cmim w=1.77u l=1.77u m=16
* the latch's own falling output sets s one gate after the decision, and dp sets sb
* one gate after that, so both halves move before the next comparator has integrated;
* the final inverters run on vrefp but their gates swing to vdd, which turns the nmos
* hard on and the pmos off; 6 um and 12 um give about 15 ps into 80 fF

* bit 2, 8 cu a half
* from here on every driver and predriver halves with the capacitance it moves, down to
* the minimum at bits 4 and 5
xsp2n1 sp2 dpb2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsp2n2 sp2 hold vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsp2p1 sp2m dpb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xsp2p2 sp2 hold sp2m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xsbp2n1 sbp2 dp2 sbp2m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsbp2n2 sbp2m holdb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsbp2p1 sbp2 dp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsbp2p2 sbp2 holdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xbp2rn bp2r sp2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbp2rp bp2r sp2 vrefp vrefp sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbn2gn bn2g sbp2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbn2gp bn2g sbp2 vrefp vrefp sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsn2n1 sn2 dnb2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsn2n2 sn2 hold vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsn2p1 sn2m dnb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xsn2p2 sn2 hold sn2m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xsbn2n1 sbn2 dn2 sbn2m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsbn2n2 sbn2m holdb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsbn2p1 sbn2 dn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsbn2p2 sbn2 holdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xbn2rn bn2r sn2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbn2rp bn2r sn2 vrefp vrefp sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbp2gn bp2g sbn2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbp2gp bp2g sbn2 vrefp vrefp sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcp2r topp bp2r cap_cmim w=1.77u l=1.77u m=8
xcp2g topp bp2g cap_cmim w=1.77u l=1.77u m=8
xcn2r topn bn2r cap_cmim w=1.77u l=1.77u m=8
xcn2g topn bn2g cap_cmim w=1.77u l=1.77u m=8

* bit 3, 4 cu a half
xsp3n1 sp3 dpb3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsp3n2 sp3 hold vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsp3p1 sp3m dpb3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xsp3p2 sp3 hold sp3m vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xsbp3n1 sbp3 dp3 sbp3m vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsbp3n2 sbp3m holdb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsbp3p1 sbp3 dp3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsbp3p2 sbp3 holdb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xbp3rn bp3r sp3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbp3rp bp3r sp3 vrefp vrefp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbn3gn bn3g sbp3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbn3gp bn3g sbp3 vrefp vrefp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsn3n1 sn3 dnb3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsn3n2 sn3 hold vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsn3p1 sn3m dnb3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xsn3p2 sn3 hold sn3m vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xsbn3n1 sbn3 dn3 sbn3m vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsbn3n2 sbn3m holdb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsbn3p1 sbn3 dn3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsbn3p2 sbn3 holdb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xbn3rn bn3r sn3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbn3rp bn3r sn3 vrefp vrefp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbp3gn bp3g sbn3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbp3gp bp3g sbn3 vrefp vrefp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcp3r topp bp3r cap_cmim w=1.77u l=1.77u m=4
xcp3g topp bp3g cap_cmim w=1.77u l=1.77u m=4
xcn3r topn bn3r cap_cmim w=1.77u l=1.77u m=4
xcn3g topn bn3g cap_cmim w=1.77u l=1.77u m=4

* bit 4, 2 cu a half
xsp4n1 sp4 dpb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsp4n2 sp4 hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsp4p1 sp4m dpb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsp4p2 sp4 hold sp4m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsbp4n1 sbp4 dp4 sbp4m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsbp4n2 sbp4m holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsbp4p1 sbp4 dp4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsbp4p2 sbp4 holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbp4rn bp4r sp4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xbp4rp bp4r sp4 vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbn4gn bn4g sbp4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xbn4gp bn4g sbp4 vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsn4n1 sn4 dnb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsn4n2 sn4 hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsn4p1 sn4m dnb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsn4p2 sn4 hold sn4m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsbn4n1 sbn4 dn4 sbn4m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsbn4n2 sbn4m holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsbn4p1 sbn4 dn4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsbn4p2 sbn4 holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbn4rn bn4r sn4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xbn4rp bn4r sn4 vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbp4gn bp4g sbn4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xbp4gp bp4g sbn4 vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcp4r topp bp4r cap_cmim w=1.77u l=1.77u m=2
xcp4g topp bp4g cap_cmim w=1.77u l=1.77u m=2
xcn4r topn bn4r cap_cmim w=1.77u l=1.77u m=2
xcn4g topn bn4g cap_cmim w=1.77u l=1.77u m=2

* bit 5, 1 cu a half
xsp5n1 sp5 dpb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsp5n2 sp5 hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsp5p1 sp5m dpb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsp5p2 sp5 hold sp5m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsbp5n1 sbp5 dp5 sbp5m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsbp5n2 sbp5m holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsbp5p1 sbp5 dp5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsbp5p2 sbp5 holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbp5rn bp5r sp5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbp5rp bp5r sp5 vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xbn5gn bn5g sbp5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbn5gp bn5g sbp5 vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsn5n1 sn5 dnb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsn5n2 sn5 hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsn5p1 sn5m dnb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsn5p2 sn5 hold sn5m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsbn5n1 sbn5 dn5 sbn5m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsbn5n2 sbn5m holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsbn5p1 sbn5 dn5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsbn5p2 sbn5 holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbn5rn bn5r sn5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbn5rp bn5r sn5 vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xbp5gn bp5g sbn5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbp5gp bp5g sbn5 vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xcp5r topp bp5r cap_cmim w=1.77u l=1.77u m=1
xcp5g topp bp5g cap_cmim w=1.77u l=1.77u m=1
xcn5r topn bn5r cap_cmim w=1.77u l=1.77u m=1
xcn5g topn bn5g cap_cmim w=1.77u l=1.77u m=1

* fixed capacitor
xcpf topp vss cap_cmim w=1.77u l=1.77u m=10
xcnf topn vss cap_cmim w=1.77u l=1.77u m=10
* 10 cu; the other 24 cu of the 34 cu are the six comparator inputs, the shorting
* switches, the sampler and the top-plate wiring, so that ct is 96 cu
.ends
