comparator decision delay
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../circuits/comparator.sp
.temp 27
.param supply=1.2
.param input=0.5
.param lsb=18.75m
.param common=0.7
.options method=gear reltol=1e-4

vdd vdd 0 {supply}
vss vss 0 0

* clock through a kit inverter
* ck rests low and rises about 0.1 ns in
vclock clock_bar vss pulse({supply} 0 0.1n 30p 30p 5n 10n)
xclock ck clock_bar vdd vss sg13g2_inv_1

* inputs on the dac top plate load
* the 1 Mohm feeds leave each input floating on its 480 fF during the decision, as a sampled top plate is
* 17.84 um square gives 480 fF at 1.5 fF/um2 plus 40 aF/um of edge
vinp source_p vss {common + input*lsb/2}
vinn source_n vss {common - input*lsb/2}
rinp source_p inp 1meg
rinn source_n inn 1meg
xcapp inp vss cap_cmim w=17.84u l=17.84u
xcapn inn vss cap_cmim w=17.84u l=17.84u

* device under test
xcomparator vdd vss ck inp inn dp dn dpb dnb xp xn comparator

* next stage
* three inverter inputs a side stand for the dac driver, ready cell and capture gate, about 8 fF
xloadp1 load_p1 dp vdd vss sg13g2_inv_1
xloadp2 load_p2 dp vdd vss sg13g2_inv_1
xloadp3 load_p3 dp vdd vss sg13g2_inv_1
xloadn1 load_n1 dn vdd vss sg13g2_inv_1
xloadn2 load_n2 dn vdd vss sg13g2_inv_1
xloadn3 load_n3 dn vdd vss sg13g2_inv_1

.tran 1p 2.1n

.control
save v(ck) v(dp) v(dn)
run
wrdata delay.dat v(ck) v(dp) v(dn)
.endc

.end
