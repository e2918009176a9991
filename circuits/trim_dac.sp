.subckt trim_dac vdd vss nbias ck c0 c1 c2 c3 c4 c5 xp xn

* code buffers
xinvert0n off0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xinvert0p off0 c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrestore0n on0 off0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrestore0p on0 off0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinvert1n off1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xinvert1p off1 c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrestore1n on1 off1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrestore1p on1 off1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinvert2n off2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xinvert2p off2 c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrestore2n on2 off2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrestore2p on2 off2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinvert3n off3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xinvert3p off3 c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrestore3n on3 off3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrestore3p on3 off3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* both polarities of a bit come from matched inverters, so that the two sides' selects
* see the same drive

* segment decoder
xsegment1na offs1 c4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsegment1nb offs1 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsegment1pa segment1p c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment1pb offs1 c5 segment1p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment2n offs2 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsegment2p offs2 c5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsegment3na offs3 c4 segment3n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment3nb segment3n c5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment3pa offs3 c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsegment3pb offs3 c5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrestores1n ons1 offs1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrestores1p ons1 offs1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrestores2n ons2 offs2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrestores2p ons2 offs2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrestores3n ons3 offs3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrestores3p ons3 offs3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* c4 and c5 switch three segments of sixteen units in thermometer code, so that no
* carry moves more than 31 units a side

* gate selects, xp side
xpassp0n nbias on0 gatep0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xpassp0p nbias off0 gatep0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xclearp0 gatep0 off0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xpassp1n nbias on1 gatep1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=2
xpassp1p nbias off1 gatep1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=2
xclearp1 gatep1 off1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=2
xpassp2n nbias on2 gatep2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=4
xpassp2p nbias off2 gatep2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=4
xclearp2 gatep2 off2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=4
xpassp3n nbias on3 gatep3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassp3p nbias off3 gatep3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearp3 gatep3 off3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassps1n nbias ons1 gateps1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xpassps1p nbias offs1 gateps1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xclearps1 gateps1 offs1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xpassps2n nbias ons2 gateps2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xpassps2p nbias offs2 gateps2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xclearps2 gateps2 offs2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xpassps3n nbias ons3 gateps3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xpassps3p nbias offs3 gateps3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xclearps3 gateps3 offs3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
* each group's gates are held at nbias or at vss by static switches scaled with the
* group, so every unit is the same and an unused one is fully off

* sinks, xp side
xsinkp_on drainp nbias vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
* one unit stays on at every code, so drainp never floats through reset at code 0
xsinkp0 drainp gatep0 vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsinkp1 drainp gatep1 vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u m=2
xsinkp2 drainp gatep2 vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u m=4
xsinkp3 drainp gatep3 vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u m=8
xsinkps1 drainp gateps1 vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u m=16
xsinkps2 drainp gateps2 vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u m=16
xsinkps3 drainp gateps3 vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u m=16
* units of 0.6 um, which the bias diode's 0.15 um units mirror at about 8 uA while the
* pair integrates; sources on vss so that no switch degenerates them
* 8 mV of threshold sigma a unit at gm/id near 8 is about 6 % of its current, so a
* carry, which moves 15 units off and 16 on a side, keeps a positive step to about four
* sigma; the clock switches, not the units, set most of the step over the corners
* a group's units always switch together, so one instance with m units stands for them;
* the kit scales its threshold draw by the square root of m, as for separate units

* gate selects, xn side
xpassn0n nbias off0 gaten0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xpassn0p nbias on0 gaten0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xclearn0 gaten0 on0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xpassn1n nbias off1 gaten1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=2
xpassn1p nbias on1 gaten1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=2
xclearn1 gaten1 on1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=2
xpassn2n nbias off2 gaten2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=4
xpassn2p nbias on2 gaten2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=4
xclearn2 gaten2 on2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=4
xpassn3n nbias off3 gaten3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassn3p nbias on3 gaten3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearn3 gaten3 on3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassns1n nbias offs1 gatens1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xpassns1p nbias ons1 gatens1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xclearns1 gatens1 ons1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xpassns2n nbias offs2 gatens2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xpassns2p nbias ons2 gatens2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xclearns2 gatens2 ons2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xpassns3n nbias offs3 gatens3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xpassns3p nbias ons3 gatens3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
xclearns3 gatens3 ons3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16

* sinks, xn side
xsinkn_on drainn nbias vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
* and drainn not at code 63
xsinkn0 drainn gaten0 vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsinkn1 drainn gaten1 vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u m=2
xsinkn2 drainn gaten2 vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u m=4
xsinkn3 drainn gaten3 vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u m=8
xsinkns1 drainn gatens1 vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u m=16
xsinkns2 drainn gatens2 vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u m=16
xsinkns3 drainn gatens3 vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u m=16

* clock switches
xclockp xp ck drainp vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xclockn xn ck drainn vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* the only trim devices on the integration nodes; narrower, they limit the units' current
* and the step no longer follows them; 0.3 um long to turn on early in the clock edge

* local decoupling
xdecouple nbias vss cap_cmim w=8u l=8u
* about 100 fF a slice beside the bias block's own
.ends
