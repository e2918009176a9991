.subckt capture vdd vss ck rst hold pdb ck1 ck2 ck3 ck4 ck5 ck6 dn1 dn2 dn3 dn4 dn5 dn6
+ dout0 dout1 dout2 dout3 dout4 dout5

* deadlines of comparators 1 to 4
* two delay cells put each deadline about 0.9 ns after its comparator's clock at
* slow_cold and 0.7 ns at typical, past a decision near zero and the ready that follows
* it; with one cell and a half a decision of 0.1 lsb at typical was flagged late and
* read as 1. comparator 5 needs none, because a late fifth decision leaves at most 1 lsb
* of error
xdla1 dla1 ck1 vdd vss sg13g2_dlygate4sd3_1
xdlb1 dead1 dla1 vdd vss sg13g2_dlygate4sd3_1
xdla2 dla2 ck2 vdd vss sg13g2_dlygate4sd3_1
xdlb2 dead2 dla2 vdd vss sg13g2_dlygate4sd3_1
xdla3 dla3 ck3 vdd vss sg13g2_dlygate4sd3_1
xdlb3 dead3 dla3 vdd vss sg13g2_dlygate4sd3_1
xdla4 dla4 ck4 vdd vss sg13g2_dlygate4sd3_1
xdlb4 dead4 dla4 vdd vss sg13g2_dlygate4sd3_1

* late flags
* a flag is set when the next clock has not risen by the deadline, that is when the
* comparator had not decided; hold clears them, since in calibration every decision is
* slow and each comparator's own decision must reach the register
xfr flagrstb rst hold vdd vss sg13g2_nor2_1
xnx1 next1b ck2 vdd vss sg13g2_inv_1
xnx2 next2b ck3 vdd vss sg13g2_inv_1
xnx3 next3b ck4 vdd vss sg13g2_inv_1
xnx4 next4b ck5 vdd vss sg13g2_inv_1
xfl1 late1 ontime1 dead1 next1b flagrstb vdd vss sg13g2_dfrbp_1
xfl2 late2 ontime2 dead2 next2b flagrstb vdd vss sg13g2_dfrbp_1
xfl3 late3 ontime3 dead3 next3b flagrstb vdd vss sg13g2_dfrbp_1
xfl4 late4 ontime4 dead4 next4b flagrstb vdd vss sg13g2_dfrbp_1

* no earlier comparator late
xkp3 keep3 ontime1 ontime2 vdd vss sg13g2_and2_1
xkp4 keep4 keep3 ontime3 vdd vss sg13g2_and2_1
xkp5 keep5b keep4 ontime4 vdd vss sg13g2_nand2_1

* captured bits
* a comparator reads its clock and not its 0 decision, so one still undecided reads 1
* and those it never fired read 0; a late one reads 1 and every bit after it 0
xb1 raw1 dn1 ck1 vdd vss sg13g2_nor2b_1
xb2 raw2 dn2 ck2 vdd vss sg13g2_nor2b_1
xb3 raw3 dn3 ck3 vdd vss sg13g2_nor2b_1
xb4 raw4 dn4 ck4 vdd vss sg13g2_nor2b_1
xq1 bit1 late1 raw1 vdd vss sg13g2_or2_1
xq2a bit2b late2 raw2 ontime1 vdd vss sg13g2_o21ai_1
xq2 bit2 bit2b vdd vss sg13g2_inv_1
xq3a bit3b late3 raw3 keep3 vdd vss sg13g2_o21ai_1
xq3 bit3 bit3b vdd vss sg13g2_inv_1
xq4a bit4b late4 raw4 keep4 vdd vss sg13g2_o21ai_1
xq4 bit4 bit4b vdd vss sg13g2_inv_1

* last two bits, one gate from the decision to the register
xc5 ck5b ck5 vdd vss sg13g2_inv_1
xc6 ck6b ck6 vdd vss sg13g2_inv_1
xq5 bit5 dn5 ck5b keep5b vdd vss sg13g2_nor3_1
xq6 bit6 dn6 ck6b keep5b vdd vss sg13g2_nor3_1

* code register
xr1 dout5 q5n ck bit1 pdb vdd vss sg13g2_dfrbp_1
xr2 dout4 q4n ck bit2 pdb vdd vss sg13g2_dfrbp_1
xr3 dout3 q3n ck bit3 pdb vdd vss sg13g2_dfrbp_1
xr4 dout2 q2n ck bit4 pdb vdd vss sg13g2_dfrbp_1
xr5 dout1 q1n ck bit5 pdb vdd vss sg13g2_dfrbp_1
xr6 dout0 q0n ck bit6 pdb vdd vss sg13g2_dfrbp_1
.ends
