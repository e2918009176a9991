.subckt dac vdd vrefp vss hold topp topn dp1 dp2 dp3 dp4 dp5 dn1 dn2 dn3 dn4 dn5
+ dpb1 dpb2 dpb3 dpb4 dpb5 dnb1 dnb2 dnb3 dnb4 dnb5 decided settled

* hold rails
xholdb_n holdb hold vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xholdb_p holdb hold vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xholdd_n holdd holdb vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xholdd_p holdd holdb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* hold drives only this inverter pair and about 4 um of hold devices, 20 fF, since the
* bare header on the pin left the core's rest gate 0.9 ns late at slow_cold; holdd's
* 6 um nmos pulls the 90 um header on as hold rises, and its pmos only releases it
xfooter quiet holdb vss vss sg13_lv_nmos w=60u l=0.13u ng=24 as=12.15p ad=11.4p ps=74.72u pd=69.12u
xfooter_hold quiet holdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xheader still holdd vdd vdd sg13_lv_pmos w=90u l=0.13u ng=36 as=17.85p ad=17.1p ps=109.3u pd=103.7u
xheader_hold still holdd vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* every first stage takes its ground from quiet and its supply from still, so hold
* gates all of them with no device in a switching stack; with hold high, quiet sits
* at vdd and still at vss, so a decision cannot move a first stage. only one bit
* switches at a time, so 60 um and 90 um serve all twenty stages

* bit 1, 16 cu a half
xn1_low_gate_n n1_low_gate dp1 quiet vss sg13_lv_nmos w=5.7u l=0.13u ng=3 as=1.368p ad=1.368p ps=9.04u pd=9.04u
xn1_low_gate_p n1_low_gate dp1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn1_low_gate_hold n1_low_gate holdb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xp1_high_gate_p p1_high_gate dpb1 still vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xp1_high_gate_n p1_high_gate dpb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_high_gate_hold p1_high_gate holdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_low_plate_n n1_low_plate n1_low_gate vss vss sg13_lv_nmos w=12u l=0.13u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u
xn1_low_plate_p n1_low_plate n1_low_gate vrefp vrefp sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
xp1_high_plate_n p1_high_plate p1_high_gate vss vss sg13_lv_nmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
xp1_high_plate_p p1_high_plate p1_high_gate vrefp vrefp sg13_lv_pmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
xn1_low_plate_cap topn n1_low_plate cap_cmim w=2.27u l=2.27u m=16
xp1_high_plate_cap topp p1_high_plate cap_cmim w=2.27u l=2.27u m=16
xp1_low_gate_n p1_low_gate dn1 quiet vss sg13_lv_nmos w=5.7u l=0.13u ng=3 as=1.368p ad=1.368p ps=9.04u pd=9.04u
xp1_low_gate_p p1_low_gate dn1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp1_low_gate_hold p1_low_gate holdb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xn1_high_gate_p n1_high_gate dnb1 still vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xn1_high_gate_n n1_high_gate dnb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1_high_gate_hold n1_high_gate holdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1_low_plate_n p1_low_plate p1_low_gate vss vss sg13_lv_nmos w=12u l=0.13u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u
xp1_low_plate_p p1_low_plate p1_low_gate vrefp vrefp sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
xn1_high_plate_n n1_high_plate n1_high_gate vss vss sg13_lv_nmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
xn1_high_plate_p n1_high_plate n1_high_gate vrefp vrefp sg13_lv_pmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
xp1_low_plate_cap topp p1_low_plate cap_cmim w=2.27u l=2.27u m=16
xn1_high_plate_cap topn n1_high_plate cap_cmim w=2.27u l=2.27u m=16
* the true output drives the low half, which rises through a pmos on vrefp, and the
* complement drives the high half, which falls through an nmos, each in two stages.
* the plate drivers grew 2.5 times with the 8.1 fF unit; the pmos has only 0.9 V of
* drive, hence 40 um against 15 um. the devices that hold these plates afterwards
* (12 um and 25 um) pull back the bounce of the later steps. the 1.5 um and 1 um
* restoring devices of the first stages, and the hold devices, bring the plates back
* in track; at 0.3 um the grown driver gates left the next sample 2 to 4 lsb off

* bit 2, 8 cu a half
xn2_low_gate_n n2_low_gate dp2 quiet vss sg13_lv_nmos w=7u l=0.13u ng=3 as=1.68p ad=1.68p ps=10.77u pd=10.77u
xn2_low_gate_p n2_low_gate dp2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn2_low_gate_hold n2_low_gate holdb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xp2_high_gate_p p2_high_gate dpb2 still vdd sg13_lv_pmos w=5.5u l=0.13u ng=3 as=1.32p ad=1.32p ps=8.773u pd=8.773u
xp2_high_gate_n p2_high_gate dpb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_high_gate_hold p2_high_gate holdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_low_plate_n n2_low_plate n2_low_gate vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xn2_low_plate_p n2_low_plate n2_low_gate vrefp vrefp sg13_lv_pmos w=32u l=0.13u ng=13 as=6.449p ad=6.449p ps=39.7u pd=39.7u
xp2_high_plate_n p2_high_plate p2_high_gate vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xp2_high_plate_p p2_high_plate p2_high_gate vrefp vrefp sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xn2_low_plate_cap topn n2_low_plate cap_cmim w=2.27u l=2.27u m=8
xp2_high_plate_cap topp p2_high_plate cap_cmim w=2.27u l=2.27u m=8
xp2_low_gate_n p2_low_gate dn2 quiet vss sg13_lv_nmos w=7u l=0.13u ng=3 as=1.68p ad=1.68p ps=10.77u pd=10.77u
xp2_low_gate_p p2_low_gate dn2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp2_low_gate_hold p2_low_gate holdb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xn2_high_gate_p n2_high_gate dnb2 still vdd sg13_lv_pmos w=5.5u l=0.13u ng=3 as=1.32p ad=1.32p ps=8.773u pd=8.773u
xn2_high_gate_n n2_high_gate dnb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2_high_gate_hold n2_high_gate holdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2_low_plate_n p2_low_plate p2_low_gate vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xp2_low_plate_p p2_low_plate p2_low_gate vrefp vrefp sg13_lv_pmos w=32u l=0.13u ng=13 as=6.449p ad=6.449p ps=39.7u pd=39.7u
xn2_high_plate_n n2_high_plate n2_high_gate vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xn2_high_plate_p n2_high_plate n2_high_gate vrefp vrefp sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xp2_low_plate_cap topp p2_low_plate cap_cmim w=2.27u l=2.27u m=8
xn2_high_plate_cap topn n2_high_plate cap_cmim w=2.27u l=2.27u m=8
* first stages and plate pmos larger than half of bit 1, because bit 2 settles in a
* 0.15 ns ready where bit 1 waits for its replica

* bit 3, 4 cu a half
xn3_low_gate_n n3_low_gate dp3 quiet vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xn3_low_gate_p n3_low_gate dp3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn3_low_gate_hold n3_low_gate holdb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp3_high_gate_p p3_high_gate dpb3 still vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xp3_high_gate_n p3_high_gate dpb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp3_high_gate_hold p3_high_gate holdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3_low_plate_n n3_low_plate n3_low_gate vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xn3_low_plate_p n3_low_plate n3_low_gate vrefp vrefp sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xp3_high_plate_n p3_high_plate p3_high_gate vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xp3_high_plate_p p3_high_plate p3_high_gate vrefp vrefp sg13_lv_pmos w=7.5u l=0.13u ng=3 as=1.8p ad=1.8p ps=11.44u pd=11.44u
xn3_low_plate_cap topn n3_low_plate cap_cmim w=2.27u l=2.27u m=4
xp3_high_plate_cap topp p3_high_plate cap_cmim w=2.27u l=2.27u m=4
xp3_low_gate_n p3_low_gate dn3 quiet vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xp3_low_gate_p p3_low_gate dn3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp3_low_gate_hold p3_low_gate holdb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn3_high_gate_p n3_high_gate dnb3 still vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xn3_high_gate_n n3_high_gate dnb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn3_high_gate_hold n3_high_gate holdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_low_plate_n p3_low_plate p3_low_gate vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xp3_low_plate_p p3_low_plate p3_low_gate vrefp vrefp sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xn3_high_plate_n n3_high_plate n3_high_gate vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xn3_high_plate_p n3_high_plate n3_high_gate vrefp vrefp sg13_lv_pmos w=7.5u l=0.13u ng=3 as=1.8p ad=1.8p ps=11.44u pd=11.44u
xp3_low_plate_cap topp p3_low_plate cap_cmim w=2.27u l=2.27u m=4
xn3_high_plate_cap topn n3_high_plate cap_cmim w=2.27u l=2.27u m=4
* the pmos stays wide, because at the fast corners vdd speeds the logic and not the
* drive from vrefp

* bit 4, 2 cu a half
xn4_low_gate_n n4_low_gate dp4 quiet vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xn4_low_gate_p n4_low_gate dp4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn4_low_gate_hold n4_low_gate holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp4_high_gate_p p4_high_gate dpb4 still vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp4_high_gate_n p4_high_gate dpb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp4_high_gate_hold p4_high_gate holdd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn4_low_plate_n n4_low_plate n4_low_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn4_low_plate_p n4_low_plate n4_low_gate vrefp vrefp sg13_lv_pmos w=7u l=0.13u ng=3 as=1.68p ad=1.68p ps=10.77u pd=10.77u
xp4_high_plate_n p4_high_plate p4_high_gate vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xp4_high_plate_p p4_high_plate p4_high_gate vrefp vrefp sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xn4_low_plate_cap topn n4_low_plate cap_cmim w=2.27u l=2.27u m=2
xp4_high_plate_cap topp p4_high_plate cap_cmim w=2.27u l=2.27u m=2
xp4_low_gate_n p4_low_gate dn4 quiet vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xp4_low_gate_p p4_low_gate dn4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp4_low_gate_hold p4_low_gate holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn4_high_gate_p n4_high_gate dnb4 still vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xn4_high_gate_n n4_high_gate dnb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn4_high_gate_hold n4_high_gate holdd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp4_low_plate_n p4_low_plate p4_low_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4_low_plate_p p4_low_plate p4_low_gate vrefp vrefp sg13_lv_pmos w=7u l=0.13u ng=3 as=1.68p ad=1.68p ps=10.77u pd=10.77u
xn4_high_plate_n n4_high_plate n4_high_gate vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xn4_high_plate_p n4_high_plate n4_high_gate vrefp vrefp sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xp4_low_plate_cap topp p4_low_plate cap_cmim w=2.27u l=2.27u m=2
xn4_high_plate_cap topn n4_high_plate cap_cmim w=2.27u l=2.27u m=2

* bit 5, 1 cu a half
xn5_low_gate_n n5_low_gate dp5 quiet vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xn5_low_gate_p n5_low_gate dp5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn5_low_gate_hold n5_low_gate holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp5_high_gate_p p5_high_gate dpb5 still vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xp5_high_gate_n p5_high_gate dpb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp5_high_gate_hold p5_high_gate holdd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn5_low_plate_n n5_low_plate n5_low_gate vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn5_low_plate_p n5_low_plate n5_low_gate vrefp vrefp sg13_lv_pmos w=3.6u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xp5_high_plate_n p5_high_plate p5_high_gate vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp5_high_plate_p p5_high_plate p5_high_gate vrefp vrefp sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn5_low_plate_cap topn n5_low_plate cap_cmim w=2.27u l=2.27u m=1
xp5_high_plate_cap topp p5_high_plate cap_cmim w=2.27u l=2.27u m=1
xp5_low_gate_n p5_low_gate dn5 quiet vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp5_low_gate_p p5_low_gate dn5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp5_low_gate_hold p5_low_gate holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn5_high_gate_p n5_high_gate dnb5 still vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xn5_high_gate_n n5_high_gate dnb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn5_high_gate_hold n5_high_gate holdd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp5_low_plate_n p5_low_plate p5_low_gate vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp5_low_plate_p p5_low_plate p5_low_gate vrefp vrefp sg13_lv_pmos w=3.6u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xn5_high_plate_n n5_high_plate n5_high_gate vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn5_high_plate_p n5_high_plate n5_high_gate vrefp vrefp sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp5_low_plate_cap topp p5_low_plate cap_cmim w=2.27u l=2.27u m=1
xn5_high_plate_cap topn n5_high_plate cap_cmim w=2.27u l=2.27u m=1
* one cu reaches 0.1 lsb in about two time constants, so the first stages shrink

* bit 1 replica
xreplica_gate_n replica_gate decided vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xreplica_gate_p replica_gate decided vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsettled_p settled replica_gate vrefp vrefp sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xsettled_n settled replica_gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* decided comes from the first ready cell, and settled rises through the same kind of
* pmos on vrefp as a low half, so the clock of comparator 2 follows the slow half at
* every corner: 5 um into the ready cell's 8 um gate. at the fast corners the ready
* cell's own path, not the replica, now sets the clock of comparator 2

* no fixed capacitor
* ct is 96 cu of 8.1 fF with 62 cu in the bits, and the other 34 cu are the six
* comparator inputs, the slices' kick compensation (six times 16 fF), the shorting
* switches, the samplers and the top-plate wiring. the unit is 2.27 um square because
* of that compensation, and at 1.82 um the steps would fall to 0.85 of their weights
.ends
