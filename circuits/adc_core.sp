.subckt adc_core vdd vss vrefp vcm ibias vinp vinn clk pd cal hold
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35
+ dout0 dout1 dout2 dout3 dout4 dout5

* pd gate, first cell on clk
xpdg ckn clk pd vdd vss sg13g2_nor2_2
xpdi ck ckn vdd vss sg13g2_inv_4
xpdb pdb pd vdd vss sg13g2_inv_1
* pd holds the internal clock high, which is track with every comparator reset and both
* samplers open, and nothing behind this gate toggles while the bench clock runs

* delayed clock
xckd1 ckd ck vdd vss sg13g2_dlygate4sd3_1
xckd2 ckdn ckd vdd vss sg13g2_inv_1

* reset pulse
xrst1 rstn ck ckdn vdd vss sg13g2_nand2_2
xrst2 rst rstn vdd vss sg13g2_inv_8
* rst is high for the first 0.3 ns of track only, long enough to reset every comparator
* and so every dac bottom plate; it is already low when the conversion starts, so the
* first ready never waits for it

* first comparator clock
xck1d trkd trk vdd vss sg13g2_buf_2
xck1a ck1g ck trkd vdd vss sg13g2_nor2_2
xck1b ck1n ck1g vdd vss sg13g2_inv_2
xck1 ck1 ck1n vdd vss sg13g2_inv_4
* rises a buffer after trk has fallen, about 0.55 ns after the falling edge, because the
* sampler's gate takes that long to fall and a comparator fired earlier decides on a top
* plate that still follows the input; it falls with the clock

* track window
xtrk trk ckn ckdn vdd vss sg13g2_nor2_2
* track starts when rst ends, once the dac is at rest, so a sampler never boosts against
* a top plate that the dac is still pulling; it ends one gate after the pd gate

* sampler enable
xen1 ennb cal pd vdd vss sg13g2_or2_1
xen2 en ennb vdd vss sg13g2_inv_1

* samplers
xsp vdd vss trk en vinp topp sampler
xsn vdd vss trk en vinn topn sampler

* calibration gate driver
xcd vdd vss trk cal vcm boost caldrive

* dac
xhd holdd hold vdd vss sg13g2_buf_2
xdac vdd vrefp vss holdd topp topn dp1 dp2 dp3 dp4 dp5 dn1 dn2 dn3 dn4 dn5
+ dpb1 dpb2 dpb3 dpb4 dpb5 dnb1 dnb2 dnb3 dnb4 dnb5 dac

* bias
xbias vdd vss ibias pd nbias bias

* slices
xs1 vdd vss ck1 topp topn vcm boost nbias trim0 trim1 trim2 trim3 trim4 trim5 rst cal dp1 dn1 dpb1 dnb1 rdy1 slice
xs2 vdd vss ck2 topp topn vcm boost nbias trim6 trim7 trim8 trim9 trim10 trim11 rst cal dp2 dn2 dpb2 dnb2 ck3 slice
xs3 vdd vss ck3 topp topn vcm boost nbias trim12 trim13 trim14 trim15 trim16 trim17 rst cal dp3 dn3 dpb3 dnb3 ck4 slice
xs4 vdd vss ck4 topp topn vcm boost nbias trim18 trim19 trim20 trim21 trim22 trim23 rst cal dp4 dn4 dpb4 dnb4 ck5 slice
xs5 vdd vss ck5 topp topn vcm boost nbias trim24 trim25 trim26 trim27 trim28 trim29 rst cal dp5 dn5 dpb5 dnb5 ck6 slice
xs6 vdd vss ck6 topp topn vcm boost nbias trim30 trim31 trim32 trim33 trim34 trim35 rst cal dp6 dn6 dpb6 dnb6 done slice

* second comparator clock
xck2a rdy1n rdy1 vdd vss sg13g2_inv_2
xck2 ck2 rdy1n vdd vss sg13g2_inv_4
* two inverters, about 40 ps, give the 16 Cu step of bit 1 time to settle before
* comparator 2 integrates; the later steps are half as large or less and need none

* capture gates
xq1 b1 dn1 ck1 vdd vss sg13g2_nor2b_1
xq2 b2 dn2 ck2 vdd vss sg13g2_nor2b_1
xq3 b3 dn3 ck3 vdd vss sg13g2_nor2b_1
xq4 b4 dn4 ck4 vdd vss sg13g2_nor2b_1
xq5 b5 dn5 ck5 vdd vss sg13g2_nor2b_1
xq6 b6 dn6 ck6 vdd vss sg13g2_nor2b_1
* a bit is its clock and not its 0 decision, so a comparator still undecided at the
* capture reads 1 and the ones it never fired read 0

* code register
xr1 dout5 q5n ck b1 pdb vdd vss sg13g2_dfrbp_1
xr2 dout4 q4n ck b2 pdb vdd vss sg13g2_dfrbp_1
xr3 dout3 q3n ck b3 pdb vdd vss sg13g2_dfrbp_1
xr4 dout2 q2n ck b4 pdb vdd vss sg13g2_dfrbp_1
xr5 dout1 q1n ck b5 pdb vdd vss sg13g2_dfrbp_1
xr6 dout0 q0n ck b6 pdb vdd vss sg13g2_dfrbp_1

* on-macro decoupling
xdr vrefp vss cap_cmim w=30u l=30u m=6
xdc vcm vss cap_cmim w=30u l=30u m=2
* 8 pF on vrefp keeps its droop over one conversion near 1% (about 113 fC on the worst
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
cwtrk trk vss 10f
cwb boost vss 8f
* about 240 um of top-plate wire across six slices at 0.1 fF/um, and 40 to 100 um for
* each clock net
.ends
