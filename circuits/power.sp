.subckt power vdd vss pd vrefp vddcore vrefcore awake awakeb

* power switches
xsleepb_n sleepb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsleepb_p sleepb pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* a long pmos, since it is the device that leaks with pd high
xsleep_n sleep sleepb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsleep_p sleep sleepb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.6p ad=1.4p ps=10.8u pd=7.6u
* the weak pull-down lets the switches' 15 pF of gate fall over 20 to 30 ns, so the
* core's inrush peaks at 8 to 25 mA; a 2 um pull-up was still charging the gate 50 ns
* after power-up
xswitch vddcore sleep vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=800
* thick oxide, since a thin-oxide switch wide enough leaked more than the blocks behind
* it; 8 mm gives 2.8 ohm at the slow corners and leaks 0.95 uA at fast_hot
xclamp vddcore sleep vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* floating, the switched supply rose to 0.14 V on the switch's leakage and lifted the
* dac's plate nmos gates as far
xrefswitch vrefcore sleep vrefp vrefp sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=120
* every plate rests on vrefcore in power-down, and the plate drivers drew 3 uA from
* vrefp at fast_hot; the gate at vdd, above vrefp, cuts the channel off, and 1.2 mm adds
* 3 ohm to the reference's own 10 ohm
xcore vss vddcore vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=200
* 40 pF of gate capacitance on the switched supply, whose rc with the switch, about
* 110 ps, spans the comparators' current peaks; thin oxide, because its gate leakage
* flows only while the supply is on

* power-on reset of the code register
xdown_p down vddcore vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdown_n down vddcore vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xdelay_p delay down vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xdelay_n delay down vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdelaycap delay vss cap_cmim w=7u l=7u
xawakeb_p awakeb delay vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xawakeb_n awakeb delay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xawake_p awake awakeb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xawake_n awake awakeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* small buffers for the six flops' resets and the six dout pull-downs
* the weak nmos puts the detector's threshold near half of vdd, and the long pmos then
* charges about 75 fF for 7 to 20 ns more, so that the register leaves reset once the
* switched supply has reached vdd
.ends
