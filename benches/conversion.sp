conversion time and codes, adc_core with trims at code 32
.include fixture.sp
.include ../circuits/slice.sp
.include ../circuits/adc_core.sp
.param vcm=0.7 lsb=18.75m

* supplies and bench sources
vdd vdd 0 pwl(0 0 2n {vdd})
vbench vbench 0 pwl(0 0 2n {vdd})
xref vrefp vcm bench_references
xbias vbench ibias bench_bias
xclk vbench clk bench_clock
xtie vbench lo hi bench_tie

* input, held for each conversion and stepped during track
vsp inps 0 pwl(0 {vcm} 2.55n {vcm+0*lsb/2} 2.58n {vcm+0*lsb/2} 7.55n {vcm+0*lsb/2} 7.58n {vcm+0.1*lsb/2} 12.55n {vcm+0.1*lsb/2} 12.58n {vcm-0.1*lsb/2} 17.55n {vcm-0.1*lsb/2} 17.58n {vcm+16.1*lsb/2} 22.55n {vcm+16.1*lsb/2} 22.58n {vcm+15.9*lsb/2} 27.55n {vcm+15.9*lsb/2} 27.58n {vcm+8.1*lsb/2} 32.55n {vcm+8.1*lsb/2} 32.58n {vcm+7.9*lsb/2} 37.55n {vcm+7.9*lsb/2} 37.58n {vcm+4.1*lsb/2} 42.55n {vcm+4.1*lsb/2} 42.58n {vcm+3.9*lsb/2} 47.55n {vcm+3.9*lsb/2} 47.58n {vcm+2.1*lsb/2} 52.55n {vcm+2.1*lsb/2} 52.58n {vcm+1.9*lsb/2} 57.55n {vcm+1.9*lsb/2} 57.58n {vcm+1.1*lsb/2} 62.55n {vcm+1.1*lsb/2} 62.58n {vcm+0.9*lsb/2} 67.55n {vcm+0.9*lsb/2} 67.58n {vcm-31.5*lsb/2} 72.55n {vcm-31.5*lsb/2} 72.58n {vcm+31.5*lsb/2})
vsn inns 0 pwl(0 {vcm} 2.55n {vcm-0*lsb/2} 2.58n {vcm-0*lsb/2} 7.55n {vcm-0*lsb/2} 7.58n {vcm-0.1*lsb/2} 12.55n {vcm-0.1*lsb/2} 12.58n {vcm+0.1*lsb/2} 17.55n {vcm+0.1*lsb/2} 17.58n {vcm-16.1*lsb/2} 22.55n {vcm-16.1*lsb/2} 22.58n {vcm-15.9*lsb/2} 27.55n {vcm-15.9*lsb/2} 27.58n {vcm-8.1*lsb/2} 32.55n {vcm-8.1*lsb/2} 32.58n {vcm-7.9*lsb/2} 37.55n {vcm-7.9*lsb/2} 37.58n {vcm-4.1*lsb/2} 42.55n {vcm-4.1*lsb/2} 42.58n {vcm-3.9*lsb/2} 47.55n {vcm-3.9*lsb/2} 47.58n {vcm-2.1*lsb/2} 52.55n {vcm-2.1*lsb/2} 52.58n {vcm-1.9*lsb/2} 57.55n {vcm-1.9*lsb/2} 57.58n {vcm-1.1*lsb/2} 62.55n {vcm-1.1*lsb/2} 62.58n {vcm-0.9*lsb/2} 67.55n {vcm-0.9*lsb/2} 67.58n {vcm+31.5*lsb/2} 72.55n {vcm+31.5*lsb/2} 72.58n {vcm-31.5*lsb/2})
rsp inps vinp 50
rsn inns vinn 50

xadc vdd 0 vrefp vcm ibias vinp vinn clk lo lo lo
+ lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi
+ d0 d1 d2 d3 d4 d5 adc_core

.tran 50p 78.5n uic
.control
save v(clk) v(inps) v(inns) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(xadc.dp1) v(xadc.dn1) v(xadc.dp2) v(xadc.dn2) v(xadc.dp3) v(xadc.dn3) v(xadc.dp4) v(xadc.dn4) v(xadc.dp5) v(xadc.dn5) v(xadc.dp6) v(xadc.dn6)
run
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(clk) v(inps) v(inns) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(xadc.dp1) v(xadc.dn1) v(xadc.dp2) v(xadc.dn2) v(xadc.dp3) v(xadc.dn3) v(xadc.dp4) v(xadc.dn4) v(xadc.dp5) v(xadc.dn5) v(xadc.dp6) v(xadc.dn6)
.endc
.end
