.subckt bias vdd vss ibias pd nbias

* power-down inverter
xpdbn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xpdbp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ibias path switch
xpathn ibias pdb reference vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpathp ibias pd reference vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* a transmission gate, since an nmos alone passed 3 uA at slow_cold with its source at
* the diode's 0.55 V; a wider gate slowed the start by its charge on the reference node

* reference diode
xreference reference reference vss vss sg13_lv_nmos w=1.2u l=0.8u ng=1 as=0.36p ad=0.36p ps=3u pd=3u m=2
xcopy mirror reference vss vss sg13_lv_nmos w=1.2u l=0.8u ng=1 as=0.36p ad=0.36p ps=3u pd=3u m=2
* the pin's node carries about 50 fF and settles in about 3 ns; wider than the trim
* units so that the pin rests lower, and long for the copy's drain, which sits 0.1 to
* 0.4 V off the diode's

* pmos mirror
xmirror mirror mirror vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmain nbias mirror vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
* small gates, so that the copy pulls the mirror node from vdd in a few nanoseconds

* output diode
xdiode nbias nbias vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=5
* five 0.15/0.4 um units at 10 uA, 2 uA each; the trim dac's 0.63 um units mirror about
* 8 uA from them

* start-up boost
xboost boostdrain mirror vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u m=5
xboostswitch boostdrain early_n nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xboostdiode boostsink nbias vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=25
xboostground nbias early boostsink vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* while early is high the mirror gives six times 10 uA into six times the diode, so the
* unit current holds while the trim dacs' gates and decoupling charge six times faster;
* both switches sit in drains, where their drop moves no current
* the boost shares the main leg's mirror, so nbias barely steps when it stops; nbias's
* own time constant is 13 ns at typical and near 30 ns at fast_hot, too slow to absorb
* a boost fed from a mirror of its own

* start-up timer
xtimer timer mirror vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xtimerclear timer pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xtimercap timer vss cap_cmim w=7u l=7u
xtimed timed timer vdd vss sg13g2_inv_1
xearlyn early_n timed vdd vss sg13g2_inv_1
xearly early early_n vdd vss sg13g2_inv_1
* a fifth of the mirror's current charges about 75 fF to the inverter's threshold in
* 18 to 28 ns; the current comes from ibias, so the time holds over corners, and the
* leg stops drawing once the timer node reaches vdd
* the boost's pmos leg stops a stage before its diode, since a diode that let go first
* left the pmos leg pumping and overshot nbias by 3 %

* power-down clamps
xclampreference reference pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xclampmirror mirror pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xclampnbias nbias pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* nbias grounded so that no trim source leaks, and both mirrors held off
.ends
