.subckt caldrive vdd vss track drop blocked vcm boost low open

* enable
xidle_n  idle track vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xidle_p  idle track vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlate1_n late1 idle vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xlate1_p late1 idle vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlate2_n late late1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlate2_p late late1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* bootstrap capacitor
xcb top bottom cap_cmim w=14u l=14u
* about 300 fF against about 130 fF on boost, a lift near 0.7 vdd above vcm

* precharge
* the bottom plate stays grounded for two stages into track, while the precharged top
* shares its charge with boost; released at once it was dragged 0.25 V below ground
xct top boost vdd top sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcb0 bottom late vss vss sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* boost path
xtb boost gp top top sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xin bottom boost vcm vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* lifts the bottom plate to vcm within a track at slow corners
xgk gp track bottom vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xgd gp boost bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xgu gp track vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* discharge, from the clock edge and while idle
* drop is the internal clock's hold phase, one gate from the pin; the cascode at vdd keeps
* both devices within vdd of a boost that tops out near vcm plus 0.7 vdd
xpd2 boost vdd pm vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.4p ad=2.1p ps=16.2u pd=11.4u
xpd1 pm drop vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.4p ad=2.1p ps=16.2u pd=11.4u
* 12 um, since 6 um took boost to 0.3 V only 150 ps after drop at slow_cold
xpd0 pm idle vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* open detector
* the same 4 um pass device as the sampler's, as 1 um lagged boost by about 100 ps
xsense boost vdd copy vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpreset copy idle vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xlow_p low copy vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlow_n low copy vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xopen_p open copy vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.2p ad=1.05p ps=8.4u pd=5.7u
xopen_n open copy vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 6 um, so that open rises within the start budget on ck1's nand input at slow_cold
* open is high whenever boost is down; the clock generator gates it with its own
* release, so the blocked port is left without a device here
.ends caldrive
