.subckt sampler vdd vss hold vin vout open

* hold phases
xtrack_n   track hold vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.6p ad=1.4p ps=10.8u pd=7.6u
xtrack_p   track hold vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.2p ad=2.8p ps=21.6u pd=15.2u
xlate_n    late track vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.6p ad=1.4p ps=10.8u pd=7.6u
xlate_p    late track vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.2p ad=2.8p ps=21.6u pd=15.2u
* late drives the discharge stack and the bottom-plate ground, one stage behind the kick

* bootstrap capacitor
xboot top bottom cap_cmim w=30u l=30u
* about 1.35 pF against about 150 fF on the gate node, including the kick capacitor;
* 870 fF left a boost of only 0.77 V over a 1.0 V input at slow_cold

* charge in hold
xcharge    vdd gate top top sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbottom    bottom late vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.6p ad=1.4p ps=10.8u pd=7.6u
* the bottom plate is grounded with the discharge stack; xdrop already ties the gate to
* it, so the input device is off by then

* boost in track
xpass      gate link top top sg13_lv_pmos w=20u l=0.13u ng=4 as=4p ad=3.5p ps=25.6u pd=17.2u
* four fingers of 5 um, since a wider pmos finger models wrongly; 10 um left the gate
* 0.2 ns late at slow_cold, because link only falls to about 0.5 V at first
xinput     vin gate bottom vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.2p ad=2.8p ps=21.6u pd=15.2u
* the bottom plate hangs on vin through this device, so it is wide enough that the
* plate follows the input as closely as the switch's own load
xstart_p   start track vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xstart     start track bottom vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.6p ad=1.4p ps=10.8u pd=7.6u
xguard     link vdd start vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.6p ad=1.4p ps=10.8u pd=7.6u
* both 8 um, so link reaches ground before the gate node has to follow the top plate
xfollow    link gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* weak, or it drains the lift at hold; at 2 um the settling gained 0.2 ns at slow_cold
* but the sampled SFDR fell from 49.5 to 45 dB at typical

* release at hold
xlift hold link cap_cmim w=7u l=7u
* about 75 fF, lifts link so that xpass turns off before the kick
xkick gate track cap_cmim w=7u l=7u
* about 75 fF, takes the gate down by about 0.5 vdd as track falls; the switch is off
* one stage after hold, before the stack starts, so xupper never sees more than vdd
xrelease   link gate top top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xdrop      gate link bottom vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.6p ad=1.4p ps=10.8u pd=7.6u

* gate discharge
xupper     gate vdd upper vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.2p ad=2.8p ps=21.6u pd=15.2u
xdischarge upper late vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.2p ad=2.8p ps=21.6u pd=15.2u
xfill_u    upper hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* holds upper at vdd in track, so xupper sees at most the boosted gate less vdd

* open detector
xsense     gate vdd copy vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpreset    copy hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* copy follows the gate below vdd less a threshold
xopen_p    open copy vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.2p ad=1.05p ps=8.4u pd=5.7u
xopen_n    open copy vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* skewed low, open rises once the gate is well below every input plus the switch
* threshold

* switch
xswitch    vin gate vout vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.8p ad=4.8p ps=28u pd=28u
* four fingers of 6 um; 36 um with a 36 um boot capacitor gained only 8 ps at typical
* on the 96 cu plate of 8.1 fF, while the sampled sfdr fell from 49.1 to 47.1 db
.ends sampler
