.subckt trim_dac vdd vss nbias ck c0 c1 c2 c3 c4 c5 xp xn

* gated sources
xs0 s0 nbias g0 vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u m=1
xs1 s1 nbias g1 vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u m=2
xs2 s2 nbias g2 vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u m=4
xs3 s3 nbias g3 vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u m=8
xs4 s4 nbias g4 vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u m=16
xs5 s5 nbias g5 vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u m=32
* unit of 0.4/2 um, a tenth of the bias diode, so 1 uA a unit; long so that the step
* tracks ibias and not the drain voltage of the integration node

* clock switches
xg0 g0 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xg1 g1 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xg2 g2 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xg3 g3 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xg4 g4 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xg5 g5 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* in the sources' source leg, where they see no kick from xp and xn; current flows only
* while the comparator is clocked, and one 0.3 um device passes even the 32 uA bit

* steering
xp0 xp c0 s0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xn0 xn b0 s0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xp1 xp c1 s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xn1 xn b1 s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xp2 xp c2 s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xn2 xn b2 s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xp3 xp c3 s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xn3 xn b3 s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xp4 xp c4 s4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xn4 xn b4 s4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xp5 xp c5 s5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xn5 xn b5 s5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* a set bit sinks its current from xp, which speeds that side, so code 63 reads as a
* large positive input and code 0 as a large negative one; one small device a side per
* bit keeps the load on the integration nodes near 4 fF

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
.ends
