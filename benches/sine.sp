sine conversion and supply power, adc_core with trims at code 32
.include fixture.sp
.include ../circuits/slice.sp
.include ../circuits/adc_core.sp
.param vcm=0.7 fin=95e6 amplitude={0.6*10**(-0.5/20)}

* supplies and bench sources
vdd vdd 0 pwl(0 0 2n {vdd})
vbench vbench 0 pwl(0 0 2n {vdd})
xref vrefp vcm bench_references
xbias vbench ibiasm bench_bias
vib ibiasm ibias 0
xclk vbench clk bench_clock
xtie vbench lo hi bench_tie

* input, -0.5 dBFS at 95 MHz, 19 cycles in 40 samples at 200 MS/s
vsp inps 0 sin({vcm} {amplitude/2} {fin} 0 0 0)
vsn inns 0 sin({vcm} {-amplitude/2} {fin} 0 0 0)
rsp inps vinp 50
rsn inns vinn 50

xadc vdd 0 vrefp vcm ibias vinp vinn clk lo lo lo
+ lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi
+ d0 d1 d2 d3 d4 d5 adc_core

.tran 50p 208.5n uic
.control
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(vdd) v(vrefp) i(vdd) i(vib) i(v.xref.vref)
run

* power over the 40 converting periods
meas tran supply avg v(vdd) from=7.5n to=207.5n
meas tran reference avg v(vrefp) from=7.5n to=207.5n
meas tran ivdd avg i(vdd) from=7.5n to=207.5n
meas tran ivref avg i(v.xref.vref) from=7.5n to=207.5n
meas tran iibias avg i(vib) from=7.5n to=207.5n
let power_mw = (-ivdd*supply - ivref*reference + iibias*supply)*1e3
echo "power_mw = $&power_mw"

set wr_singlescale
set wr_vecnames
wrdata sine.txt v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
