.subckt bias vdd vss ibias pd nbias

* power-down inverter
xi1n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi1p pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ibias path switch
xsw ibias pdb nbias vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* opens the pin in power-down so that the generator's mirror saturates against vdd and
* no current flows; 2 um drops under 20 mV at 10 uA

* mirror diode
xd nbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* ten trim units of 0.4/2 um; long for matching to the units and a low gm/ID near 10

* hold-down
xoff nbias pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* grounds nbias in power-down so that no trim source leaks

* decoupling
xc nbias vss cap_cmim w=8u l=8u
* about 100 fF against the kick through 378 trim-unit gate overlaps when the six
* comparators fire; with 10 uA it settles far inside 40 ns
.ends
