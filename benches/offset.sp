residual offset after the trim search, read through the input with the dac held
.include fixture.sp
.include sequencer_cosim.sp
.include ../circuits/slice.sp
.include ../circuits/adc_core.sp
.param vcm=0.7 lsb=18.75m

* supplies and bench sources
vdd vdd 0 pwl(0 0 2n {vdd})
vbench vbench 0 pwl(0 0 2n {vdd})
xref vrefp vcm bench_references
xbias vbench ibias bench_bias
xclk vbench clk bench_clock
vpd pdsrc 0 pwl(0 {vdd} 10n {vdd} 10.03n 0)
xpd pd pdsrc vbench 0 sg13g2_buf_1

* input, at vcm through the search, then a ramp over +-0.25 LSB in 0.025 LSB steps
vsp inps 0 pwl(0 {vcm} 257.55n {vcm+0.0000*lsb} 257.58n {vcm-0.1250*lsb} 262.55n {vcm-0.1250*lsb} 262.58n {vcm-0.1125*lsb} 267.55n {vcm-0.1125*lsb} 267.58n {vcm-0.1000*lsb} 272.55n {vcm-0.1000*lsb} 272.58n {vcm-0.0875*lsb} 277.55n {vcm-0.0875*lsb} 277.58n {vcm-0.0750*lsb} 282.55n {vcm-0.0750*lsb} 282.58n {vcm-0.0625*lsb} 287.55n {vcm-0.0625*lsb} 287.58n {vcm-0.0500*lsb} 292.55n {vcm-0.0500*lsb} 292.58n {vcm-0.0375*lsb} 297.55n {vcm-0.0375*lsb} 297.58n {vcm-0.0250*lsb} 302.55n {vcm-0.0250*lsb} 302.58n {vcm-0.0125*lsb} 307.55n {vcm-0.0125*lsb} 307.58n {vcm+0.0000*lsb} 312.55n {vcm+0.0000*lsb} 312.58n {vcm+0.0125*lsb} 317.55n {vcm+0.0125*lsb} 317.58n {vcm+0.0250*lsb} 322.55n {vcm+0.0250*lsb} 322.58n {vcm+0.0375*lsb} 327.55n {vcm+0.0375*lsb} 327.58n {vcm+0.0500*lsb} 332.55n {vcm+0.0500*lsb} 332.58n {vcm+0.0625*lsb} 337.55n {vcm+0.0625*lsb} 337.58n {vcm+0.0750*lsb} 342.55n {vcm+0.0750*lsb} 342.58n {vcm+0.0875*lsb} 347.55n {vcm+0.0875*lsb} 347.58n {vcm+0.1000*lsb} 352.55n {vcm+0.1000*lsb} 352.58n {vcm+0.1125*lsb} 357.55n {vcm+0.1125*lsb} 357.58n {vcm+0.1250*lsb})
vsn inns 0 pwl(0 {vcm} 257.55n {vcm-0.0000*lsb} 257.58n {vcm+0.1250*lsb} 262.55n {vcm+0.1250*lsb} 262.58n {vcm+0.1125*lsb} 267.55n {vcm+0.1125*lsb} 267.58n {vcm+0.1000*lsb} 272.55n {vcm+0.1000*lsb} 272.58n {vcm+0.0875*lsb} 277.55n {vcm+0.0875*lsb} 277.58n {vcm+0.0750*lsb} 282.55n {vcm+0.0750*lsb} 282.58n {vcm+0.0625*lsb} 287.55n {vcm+0.0625*lsb} 287.58n {vcm+0.0500*lsb} 292.55n {vcm+0.0500*lsb} 292.58n {vcm+0.0375*lsb} 297.55n {vcm+0.0375*lsb} 297.58n {vcm+0.0250*lsb} 302.55n {vcm+0.0250*lsb} 302.58n {vcm+0.0125*lsb} 307.55n {vcm+0.0125*lsb} 307.58n {vcm-0.0000*lsb} 312.55n {vcm-0.0000*lsb} 312.58n {vcm-0.0125*lsb} 317.55n {vcm-0.0125*lsb} 317.58n {vcm-0.0250*lsb} 322.55n {vcm-0.0250*lsb} 322.58n {vcm-0.0375*lsb} 327.55n {vcm-0.0375*lsb} 327.58n {vcm-0.0500*lsb} 332.55n {vcm-0.0500*lsb} 332.58n {vcm-0.0625*lsb} 337.55n {vcm-0.0625*lsb} 337.58n {vcm-0.0750*lsb} 342.55n {vcm-0.0750*lsb} 342.58n {vcm-0.0875*lsb} 347.55n {vcm-0.0875*lsb} 347.58n {vcm-0.1000*lsb} 352.55n {vcm-0.1000*lsb} 352.58n {vcm-0.1125*lsb} 357.55n {vcm-0.1125*lsb} 357.58n {vcm-0.1250*lsb})
rsp inps vinp 50
rsn inns vinn 50

xseq vdd 0 clk pd d0 d1 d2 d3 d4 d5 cal seqhold valid
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 sequencer_cosim

xtie vbench lo hi bench_tie
* hold is tied high, so the dac stays at rest after the search too
xadc vdd 0 vrefp vcm ibias vinp vinn clk pd cal hi
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35
+ d0 d1 d2 d3 d4 d5 adc_core

.tran 50p 364n uic
.control
save v(clk) v(pd) v(valid) v(cal) v(inps) v(inns) v(xadc.dp1) v(xadc.dn1) v(xadc.dp2) v(xadc.dn2) v(xadc.dp3) v(xadc.dn3) v(xadc.dp4) v(xadc.dn4) v(xadc.dp5) v(xadc.dn5) v(xadc.dp6) v(xadc.dn6) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35)
run
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(clk) v(pd) v(valid) v(cal) v(inps) v(inns) v(xadc.dp1) v(xadc.dn1) v(xadc.dp2) v(xadc.dn2) v(xadc.dp3) v(xadc.dn3) v(xadc.dp4) v(xadc.dn4) v(xadc.dp5) v(xadc.dn5) v(xadc.dp6) v(xadc.dn6) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35)
.endc
.end
