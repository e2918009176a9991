.subckt comparator vdd vss ck inp inn dp dn dpb dnb xp xn

* tail
xtail tail ck vss vss sg13_lv_nmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
* wide, because the integration time ahead of the latch is most of the decision at 1 lsb;
* 16 um cost 10 ps at slow_cold and 12 um 25 ps, for about 15 fF more on ck than 7 um

* input pair
xinputp xp inp tail vss sg13_lv_nmos w=16u l=0.16u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
xinputn xn inn tail vss sg13_lv_nmos w=16u l=0.16u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
* 2.6 um2 a device for 3.4 mV of pair offset sigma; 0.16 um for a lower threshold at the
* 0.6 V the top plates sag to. 24 um was 25 ps faster at slow_cold, but six such gates
* added about 20 cu to the top plates and cut every dac step to 0.82 of its weight

* latch
xlatchnp latchp latchn xp vss sg13_lv_nmos w=4.7u l=0.25u ng=1 as=1.41p ad=1.41p ps=10u pd=10u
xlatchnn latchn latchp xn vss sg13_lv_nmos w=4.7u l=0.25u ng=1 as=1.41p ad=1.41p ps=10u pd=10u
xlatchpp latchp latchn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xlatchpn latchn latchp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
* nmos at 0.25 um from the length sweep with the slice's loads at slow_cold: 0.13 um
* leaves almost no overdrive at the metastable point and 0.3 um too little ft; the pmos
* at minimum length, and wide enough to hold the metastable level above the buffers'
* threshold at fast_hot, where the 20 um tail pulls both latch nodes down to 0.45 vdd

* reset
xresetp latchp ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xresetn latchn ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xequal latchp ck latchn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xresetxp xp ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xresetxn xn ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* both node pairs go back to vdd and the latch nodes are equalized; integration nodes
* left a threshold below vdd kept 15 mV of the last decision. the reset must end early in
* track, because the pair's drains kick the top plates as they rise, and a kick late in
* track stays in the next sample (0.6 um and 0.4 um took 0.36 ns at typical)

* output buffers
xbufferpn dp latchp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbufferpp dp latchp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xbuffernn dn latchn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuffernp dn latchn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* skewed toward the pmos so that dp rises while the latch is still leaving its metastable
* level; beside a 4 um latch pmos, 4.5 um lifted the losing output to 0.59 vdd at
* fast_hot, and here it peaks at 0.30 vdd. the latch nodes drive nothing else

* complements
xcomplementpn dpb dp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xcomplementpp dpb dp vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 as=0.748p ad=0.418p ps=5.76u pd=2.96u
xcomplementnn dnb dn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xcomplementnp dnb dn vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 as=0.748p ad=0.418p ps=5.76u pd=2.96u
* twice the nmos of an inv_2, because the ready cell's xnor holds decided low through dn
* until dpb falls, and the dac's first stage and the pass gates put about 10 fF on dpb;
* the pmos as an inv_2's, since dnb feeds decided through the ready cell's pass pmos
.ends
