.subckt adc_core vdd vss vrefp vcm ibias vinp vinn clk pd cal hold
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35
+ dout0 dout1 dout2 dout3 dout4 dout5

* power switches and the code register's power-on reset
xpower vdd vss pd vrefp vddcore vrefcore awake awakeb power

* dout isolation
xisolate0 dout0 awakeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xisolate1 dout1 awakeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xisolate2 dout2 awakeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xisolate3 dout3 awakeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xisolate4 dout4 awakeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xisolate5 dout5 awakeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* while the switched supply passes the threshold the flops' outputs sit between the
* rails whatever their reset (0.29 V at slow_cold), so these hold dout low until then;
* a pull-down adds no gate to the register's timed path, and at 0.5 um it holds dout
* against a flop whose supply is still below the threshold

* clock, reset and first comparator clock
xclock vddcore vss clk pd cal openp openn lowc openc ck ckn blocked shold caltrack ck1 rst clockgen

* samplers
xsp vddcore vss shold vinp topp openp sampler
xsn vddcore vss shold vinn topn openn sampler

* calibration gate driver
xcd vddcore vss caltrack ckn blocked vcm boost lowc openc caldrive

* dac
xhd holdd hold vddcore vss sg13g2_buf_4
xrest rest hold shold vddcore vss sg13g2_nand2b_2
xdac vddcore vrefcore vss rest topp topn dp1 dp2 dp3 dp4 dp5 dn1 dn2 dn3 dn4 dn5
+ dpb1 dpb2 dpb3 dpb4 dpb5 dnb1 dnb2 dnb3 dnb4 dnb5 decided1 settled dac
* the dac rests while the samplers track as well as in calibration, because the
* comparators reset 0.4 ns into track and the top plates must not see their bits then;
* the hold input carries about 20 fF, the dac's own hold buffer

* bias
xbias vdd vss ibias pd nbias bias

* slices
xs1 vddcore vss ck1 topp topn vcm boost nbias trim0 trim1 trim2 trim3 trim4 trim5 rst holdd settled
+ dp1 dn1 dpb1 dnb1 ck2 decided1 slice
xs2 vddcore vss ck2 topp topn vcm boost nbias trim6 trim7 trim8 trim9 trim10 trim11 rst holdd vddcore
+ dp2 dn2 dpb2 dnb2 ck3 decided2 slice
xs3 vddcore vss ck3 topp topn vcm boost nbias trim12 trim13 trim14 trim15 trim16 trim17 rst holdd vddcore
+ dp3 dn3 dpb3 dnb3 ck4 decided3 slice
xs4 vddcore vss ck4 topp topn vcm boost nbias trim18 trim19 trim20 trim21 trim22 trim23 rst holdd vddcore
+ dp4 dn4 dpb4 dnb4 ck5 decided4 slice
xs5 vddcore vss ck5 topp topn vcm boost nbias trim24 trim25 trim26 trim27 trim28 trim29 rst holdd vddcore
+ dp5 dn5 dpb5 dnb5 ck6 decided5 slice
xs6 vddcore vss ck6 topp topn vcm boost nbias trim30 trim31 trim32 trim33 trim34 trim35 rst holdd vddcore
+ dp6 dn6 dpb6 dnb6 done decided6 slice

* code register with the comparators' deadlines
xcapture vddcore vss ck rst holdd awake ck1 ck2 ck3 ck4 ck5 ck6 dn1 dn2 dn3 dn4 dn5 dn6
+ dout0 dout1 dout2 dout3 dout4 dout5 capture

* on-macro decoupling
xdr vrefcore vss cap_cmim w=30u l=30u m=6
xdc vcm vss cap_cmim w=30u l=30u m=2
* 8 pF behind the reference switch keeps its droop over one conversion near 1% (about 113 fC on the worst
* code path), and 2.7 pF on vcm takes the shorting switches' charge in calibration

* estimated wire loads
cwtp topp vss 25f
cwtn topn vss 25f
cwck1 ck1 vss 6f
cwck2 ck2 vss 6f
cwck3 ck3 vss 6f
cwck4 ck4 vss 6f
cwck5 ck5 vss 6f
cwck6 ck6 vss 6f
cwrst rst vss 15f
cwck ck vss 10f
cwhold shold vss 10f
cwb boost vss 8f
cwdp1 dp1 vss 3f
cwdp2 dp2 vss 3f
cwdp3 dp3 vss 3f
cwdp4 dp4 vss 3f
cwdp5 dp5 vss 3f
cwdn1 dn1 vss 3f
cwdn2 dn2 vss 3f
cwdn3 dn3 vss 3f
cwdn4 dn4 vss 3f
cwdn5 dn5 vss 3f
cwdpb1 dpb1 vss 3f
cwdpb2 dpb2 vss 3f
cwdpb3 dpb3 vss 3f
cwdpb4 dpb4 vss 3f
cwdpb5 dpb5 vss 3f
cwdnb1 dnb1 vss 3f
cwdnb2 dnb2 vss 3f
cwdnb3 dnb3 vss 3f
cwdnb4 dnb4 vss 3f
cwdnb5 dnb5 vss 3f
cwdn6 dn6 vss 3f
* about 240 um of top-plate wire across six slices at 0.1 fF/um, and 40 to 100 um for
* each clock net
* about 30 um from each comparator's outputs to its bit's first stages, which sit at the
* slice's edge facing the array, and from comparator 6 to the code register; 80 um of
* wire on these four nets cost about 0.2 ns at slow_cold
.ends
