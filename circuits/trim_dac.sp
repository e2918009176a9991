.subckt trim_dac vdd vss nbias ck c0 c1 c2 c3 c4 c5 xp xn

* sinks on both sides
xsp0 xp nbias hp0 vss sg13_lv_nmos w=0.2u l=0.5u ng=1 as=0.06p ad=0.06p ps=1u pd=1u
xsn0 xn nbias hn0 vss sg13_lv_nmos w=0.2u l=0.5u ng=1 as=0.06p ad=0.06p ps=1u pd=1u
xsp1 xp nbias hp1 vss sg13_lv_nmos w=0.2u l=0.5u ng=1 as=0.06p ad=0.06p ps=1u pd=1u m=2
xsn1 xn nbias hn1 vss sg13_lv_nmos w=0.2u l=0.5u ng=1 as=0.06p ad=0.06p ps=1u pd=1u m=2
xsp2 xp nbias hp2 vss sg13_lv_nmos w=0.2u l=0.5u ng=1 as=0.06p ad=0.06p ps=1u pd=1u m=4
xsn2 xn nbias hn2 vss sg13_lv_nmos w=0.2u l=0.5u ng=1 as=0.06p ad=0.06p ps=1u pd=1u m=4
xsp3 xp nbias hp3 vss sg13_lv_nmos w=0.2u l=0.5u ng=1 as=0.06p ad=0.06p ps=1u pd=1u m=8
xsn3 xn nbias hn3 vss sg13_lv_nmos w=0.2u l=0.5u ng=1 as=0.06p ad=0.06p ps=1u pd=1u m=8
xsp4 xp nbias hp4 vss sg13_lv_nmos w=0.2u l=0.5u ng=1 as=0.06p ad=0.06p ps=1u pd=1u m=16
xsn4 xn nbias hn4 vss sg13_lv_nmos w=0.2u l=0.5u ng=1 as=0.06p ad=0.06p ps=1u pd=1u m=16
xsp5 xp nbias hp5 vss sg13_lv_nmos w=0.2u l=0.5u ng=1 as=0.06p ad=0.06p ps=1u pd=1u m=32
xsn5 xn nbias hn5 vss sg13_lv_nmos w=0.2u l=0.5u ng=1 as=0.06p ad=0.06p ps=1u pd=1u m=32
* every bit has a sink on xp and one on xn, so the load on the integration nodes is the
* same at every code; unit 0.2/0.5 um is 0.4 of the bias diode, 4 uA at 0.2 V of
* overdrive, so that a few tens of mV at its source do not switch it off

* code switches
xcp0 hp0 c0 g0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn0 hn0 b0 g0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcp1 hp1 c1 g1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn1 hn1 b1 g1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcp2 hp2 c2 g2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn2 hn2 b2 g2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcp3 hp3 c3 g3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xcn3 hn3 b3 g3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xcp4 hp4 c4 g4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xcn4 hn4 b4 g4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xcp5 hp5 c5 g5 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xcn5 hn5 b5 g5 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
* a set bit sinks its current from xp, which speeds that side, so code 63 reads as a
* large positive input and code 0 as a large negative one

* clock switches
xg0 g0 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xg1 g1 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xg2 g2 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xg3 g3 ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xg4 g4 ck vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xg5 g5 ck vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.96p ad=0.96p ps=7u pd=7u
* current flows only while the comparator is clocked; the switches are sized with the
* bit so that the sources' nodes fall within 20 ps of ck, before the pair has integrated

* code inverters
xi0n b0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi0p b0 c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xi1n b1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi1p b1 c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xi2n b2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi2p b2 c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xi3n b3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi3p b3 c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xi4n b4 c4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi4p b4 c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xi5n b5 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi5p b5 c5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* static codes, so minimum size

* local decoupling
xcb nbias vss cap_cmim w=10u l=10u
* 150 fF at each comparator holds nbias while its integration nodes fall through the
* sinks' overlap capacitance
.ends
