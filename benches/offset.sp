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

* input, at vcm through the search and its longest case of 66 cycles, then a ramp
* over +-0.25 LSB in 0.025 LSB steps
vsp inps 0 pwl(0 {vcm} 347.55n {vcm+0.0000*lsb} 347.58n {vcm-0.1250*lsb} 352.55n {vcm-0.1250*lsb} 352.58n {vcm-0.1125*lsb} 357.55n {vcm-0.1125*lsb} 357.58n {vcm-0.1000*lsb} 362.55n {vcm-0.1000*lsb} 362.58n {vcm-0.0875*lsb} 367.55n {vcm-0.0875*lsb} 367.58n {vcm-0.0750*lsb} 372.55n {vcm-0.0750*lsb} 372.58n {vcm-0.0625*lsb} 377.55n {vcm-0.0625*lsb} 377.58n {vcm-0.0500*lsb} 382.55n {vcm-0.0500*lsb} 382.58n {vcm-0.0375*lsb} 387.55n {vcm-0.0375*lsb} 387.58n {vcm-0.0250*lsb} 392.55n {vcm-0.0250*lsb} 392.58n {vcm-0.0125*lsb} 397.55n {vcm-0.0125*lsb} 397.58n {vcm+0.0000*lsb} 402.55n {vcm+0.0000*lsb} 402.58n {vcm+0.0125*lsb} 407.55n {vcm+0.0125*lsb} 407.58n {vcm+0.0250*lsb} 412.55n {vcm+0.0250*lsb} 412.58n {vcm+0.0375*lsb} 417.55n {vcm+0.0375*lsb} 417.58n {vcm+0.0500*lsb} 422.55n {vcm+0.0500*lsb} 422.58n {vcm+0.0625*lsb} 427.55n {vcm+0.0625*lsb} 427.58n {vcm+0.0750*lsb} 432.55n {vcm+0.0750*lsb} 432.58n {vcm+0.0875*lsb} 437.55n {vcm+0.0875*lsb} 437.58n {vcm+0.1000*lsb} 442.55n {vcm+0.1000*lsb} 442.58n {vcm+0.1125*lsb} 447.55n {vcm+0.1125*lsb} 447.58n {vcm+0.1250*lsb})
vsn inns 0 pwl(0 {vcm} 347.55n {vcm-0.0000*lsb} 347.58n {vcm+0.1250*lsb} 352.55n {vcm+0.1250*lsb} 352.58n {vcm+0.1125*lsb} 357.55n {vcm+0.1125*lsb} 357.58n {vcm+0.1000*lsb} 362.55n {vcm+0.1000*lsb} 362.58n {vcm+0.0875*lsb} 367.55n {vcm+0.0875*lsb} 367.58n {vcm+0.0750*lsb} 372.55n {vcm+0.0750*lsb} 372.58n {vcm+0.0625*lsb} 377.55n {vcm+0.0625*lsb} 377.58n {vcm+0.0500*lsb} 382.55n {vcm+0.0500*lsb} 382.58n {vcm+0.0375*lsb} 387.55n {vcm+0.0375*lsb} 387.58n {vcm+0.0250*lsb} 392.55n {vcm+0.0250*lsb} 392.58n {vcm+0.0125*lsb} 397.55n {vcm+0.0125*lsb} 397.58n {vcm-0.0000*lsb} 402.55n {vcm-0.0000*lsb} 402.58n {vcm-0.0125*lsb} 407.55n {vcm-0.0125*lsb} 407.58n {vcm-0.0250*lsb} 412.55n {vcm-0.0250*lsb} 412.58n {vcm-0.0375*lsb} 417.55n {vcm-0.0375*lsb} 417.58n {vcm-0.0500*lsb} 422.55n {vcm-0.0500*lsb} 422.58n {vcm-0.0625*lsb} 427.55n {vcm-0.0625*lsb} 427.58n {vcm-0.0750*lsb} 432.55n {vcm-0.0750*lsb} 432.58n {vcm-0.0875*lsb} 437.55n {vcm-0.0875*lsb} 437.58n {vcm-0.1000*lsb} 442.55n {vcm-0.1000*lsb} 442.58n {vcm-0.1125*lsb} 447.55n {vcm-0.1125*lsb} 447.58n {vcm-0.1250*lsb})
rsp inps vinp 50
rsn inns vinn 50

xseq vdd 0 clk pd d0 d1 d2 d3 d4 d5 cal seqhold valid
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 sequencer_cosim

xtie vbench lo hi bench_tie
* hold is tied high, so the dac stays at rest after the search too
xadc vdd 0 vrefp vcm ibias vinp vinn clk pd cal hi
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35
+ d0 d1 d2 d3 d4 d5 adc_core

.tran 50p 454n uic
.control
save v(clk) v(pd) v(valid) v(cal) v(inps) v(inns) v(xadc.dp1) v(xadc.dn1) v(xadc.dp2) v(xadc.dn2) v(xadc.dp3) v(xadc.dn3) v(xadc.dp4) v(xadc.dn4) v(xadc.dp5) v(xadc.dn5) v(xadc.dp6) v(xadc.dn6) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35)
run
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(clk) v(pd) v(valid) v(cal) v(inps) v(inns) v(xadc.dp1) v(xadc.dn1) v(xadc.dp2) v(xadc.dn2) v(xadc.dp3) v(xadc.dn3) v(xadc.dp4) v(xadc.dn4) v(xadc.dp5) v(xadc.dn5) v(xadc.dp6) v(xadc.dn6) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35)
.endc
.end
