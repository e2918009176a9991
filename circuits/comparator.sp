.subckt comparator vdd vss ck inp inn dp dn dpb dnb xp xn

* tail switch
xm0 tail ck vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
* minimum length so that its on-resistance, not the pair, sets how fast the common mode
* integrates; 6 um decides 0.5 LSB in about 200 ps at typical

* input pair
xm1 xp inp tail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm2 xn inn tail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* w l of 1.04 um2 gives 5.4 mV offset sigma for the pair (3.9 mV um per device), inside
* the 5.5 mV budget; minimum length and the area in width, because at the 0.7 V common
* mode the pair has little overdrive at slow_cold and its current sets the integration time

* cross-coupled latch
xm3 dpb dnb xp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm4 dnb dpb xn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm5 dpb dnb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm6 dnb dpb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
* half the input pair's width: the latch only needs to regenerate faster than the pair
* integrates, and its own mismatch is divided by the pair's gain

* reset to vdd
xm7 dpb ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xm8 dnb ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xm9 xp ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xm10 xn ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* the integration nodes are reset too, so that no decision leaves history on them;
* 0.8 um resets 30 fF well inside the track phase, while ck is low

* output buffers
xm11 dp dpb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm12 dp dpb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xm13 dn dnb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm14 dn dnb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
* small, to keep the latch nodes light; they drive one gate stage of the dac, the ready
* cell and the capture gate, about 8 fF
.ends
