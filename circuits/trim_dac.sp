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
* both polarities of a bit come from matched inverters, so that the two sides' selects
* see the same drive

* segment decoder
xsegment1na offt1 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsegment1nb offt1 c4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsegment1nc offt1 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsegment1pa segment1a c3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xsegment1pb segment1b c4 segment1a vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xsegment1pc offt1 c5 segment1b vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xsegment2na offt2 c4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsegment2nb offt2 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsegment2pa segment2a c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment2pb offt2 c5 segment2a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment3na offt3 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsegment3nb offt3 c4 segment3n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment3nc segment3n c3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment3pa segment3p c5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment3pb offt3 c4 segment3p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment3pc offt3 c3 segment3p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment4n offt4 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsegment4p offt4 c5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsegment5na segment5n c5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment5nb offt5 c4 segment5n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment5nc offt5 c3 segment5n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment5pa offt5 c5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsegment5pb segment5p c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment5pc offt5 c3 segment5p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment6na offt6 c4 segment6n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment6nb segment6n c5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsegment6pa offt6 c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsegment6pb offt6 c5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsegment7na offt7 c3 segment7a vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xsegment7nb segment7a c4 segment7b vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xsegment7nc segment7b c5 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xsegment7pa offt7 c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsegment7pb offt7 c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsegment7pc offt7 c5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrestoret1n ont1 offt1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrestoret1p ont1 offt1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrestoret2n ont2 offt2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrestoret2p ont2 offt2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrestoret3n ont3 offt3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrestoret3p ont3 offt3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrestoret4n ont4 offt4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrestoret4p ont4 offt4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrestoret5n ont5 offt5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrestoret5p ont5 offt5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrestoret6n ont6 offt6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrestoret6p ont6 offt6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrestoret7n ont7 offt7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrestoret7p ont7 offt7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* c3 to c5 switch seven segments of eight units in thermometer code, so that a carry
* moves at most 15 units a side and the step stays positive under mismatch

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
xpasspt1n nbias ont1 gatept1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpasspt1p nbias offt1 gatept1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearpt1 gatept1 offt1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpasspt2n nbias ont2 gatept2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpasspt2p nbias offt2 gatept2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearpt2 gatept2 offt2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpasspt3n nbias ont3 gatept3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpasspt3p nbias offt3 gatept3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearpt3 gatept3 offt3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpasspt4n nbias ont4 gatept4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpasspt4p nbias offt4 gatept4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearpt4 gatept4 offt4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpasspt5n nbias ont5 gatept5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpasspt5p nbias offt5 gatept5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearpt5 gatept5 offt5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpasspt6n nbias ont6 gatept6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpasspt6p nbias offt6 gatept6 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearpt6 gatept6 offt6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpasspt7n nbias ont7 gatept7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpasspt7p nbias offt7 gatept7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearpt7 gatept7 offt7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
* each block's gates are held at nbias or at vss by static switches scaled with the
* block, so every unit is the same and an unused one is fully off

* sinks, xp side
xsinkp0 drainp gatep0 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u
xsinkp1 drainp gatep1 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=2
xsinkp2 drainp gatep2 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=4
xsinkpt1 drainp gatept1 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=8
xsinkpt2 drainp gatept2 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=8
xsinkpt3 drainp gatept3 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=8
xsinkpt4 drainp gatept4 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=8
xsinkpt5 drainp gatept5 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=8
xsinkpt6 drainp gatept6 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=8
xsinkpt7 drainp gatept7 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=8
* units of 0.63 um, which a bias diode of 0.15 um units mirrors at about 8 uA; they
* conduct only while the pair integrates, and the step spans 0.065 to 0.11 lsb over the
* corners with a 16 um input pair (0.7 um gave 0.123 lsb at fast_cold); sources on vss
* so that no switch degenerates them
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
xpassnt1n nbias offt1 gatent1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassnt1p nbias ont1 gatent1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearnt1 gatent1 ont1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassnt2n nbias offt2 gatent2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassnt2p nbias ont2 gatent2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearnt2 gatent2 ont2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassnt3n nbias offt3 gatent3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassnt3p nbias ont3 gatent3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearnt3 gatent3 ont3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassnt4n nbias offt4 gatent4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassnt4p nbias ont4 gatent4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearnt4 gatent4 ont4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassnt5n nbias offt5 gatent5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassnt5p nbias ont5 gatent5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearnt5 gatent5 ont5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassnt6n nbias offt6 gatent6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassnt6p nbias ont6 gatent6 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearnt6 gatent6 ont6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassnt7n nbias offt7 gatent7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xpassnt7p nbias ont7 gatent7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
xclearnt7 gatent7 ont7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
* each block's gates are held at nbias or at vss by static switches scaled with the
* block, so every unit is the same and an unused one is fully off

* sinks, xn side
xsinkn0 drainn gaten0 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u
xsinkn1 drainn gaten1 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=2
xsinkn2 drainn gaten2 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=4
xsinknt1 drainn gatent1 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=8
xsinknt2 drainn gatent2 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=8
xsinknt3 drainn gatent3 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=8
xsinknt4 drainn gatent4 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=8
xsinknt5 drainn gatent5 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=8
xsinknt6 drainn gatent6 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=8
xsinknt7 drainn gatent7 vss vss sg13_lv_nmos w=0.63u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.86u pd=1.86u m=8
* units of 0.63 um, which a bias diode of 0.15 um units mirrors at about 8 uA; they
* conduct only while the pair integrates, and the step spans 0.065 to 0.11 lsb over the
* corners with a 16 um input pair (0.7 um gave 0.123 lsb at fast_cold); sources on vss
* so that no switch degenerates them
* a group's units always switch together, so one instance with m units stands for them;
* the kit scales its threshold draw by the square root of m, as for separate units

* clock switches
xclockp xp ck drainp vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xclockn xn ck drainn vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* the only trim devices on the integration nodes; narrower, they limit the units' current
* and the step no longer follows them; 0.3 um long to turn on early in the clock edge

* local decoupling
xdecouple nbias vss cap_cmim w=8u l=8u
* about 100 fF a slice beside the bias block's own
.ends
