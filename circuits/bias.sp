.subckt bias vdd vss ibias pd nbias

* power-down inverter
xi1n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi1p pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ibias path switch
xsw ibias pdb nbias vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* opens the pin in power-down so that the generator's mirror saturates against vdd and
* no current flows; 2 um drops under 20 mV at 10 uA

* mirror diode
xd nbias nbias vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* two and a half trim units of 0.2/0.5 um, so a unit carries 4 uA; the same length as
* the units and about 0.2 V of overdrive

* hold-down
xoff nbias pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* grounds nbias in power-down so that no trim source leaks

* decoupling
xc nbias vss cap_cmim w=18u l=18u
* about 0.5 pF against the kick through the trim sinks' overlaps when the six comparators'
* integration nodes fall; settling within the sequencer's 40 ns bias wait is not shown
* yet at slow_hot
.ends
